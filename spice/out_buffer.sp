* DCC output buffer
.subckt out_buffer inp inn en out vdd vss

* enable
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* local bias, switched off with en low
XSR rtop enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops about 30 mV at 16 uA
XRB rtop nb vss sky130_fd_pr__res_high_po w=0.69 l=140 $ about 70 kOhm, 16 uA
XNB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode
XNT tail nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x, about 80 uA tail

* input pair with diode loads
XN1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough for low Vgs at the high input common mode, small to load the integrator lightly
XN2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XN1
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, keeps d1 high enough for XN1
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode

* push-pull output of the converter
XP3 x d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x mirror, no smaller, because mismatch here moves the duty that the loop must correct
XP4 m d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x mirror
XN4 m m vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ diode, sets the fall of x against XP3's rise
XN3 x m vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1x of XN4

* parking with en low: mirror gates off, x and so out low
XPD1 d1 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, holds XP1 and XP3 off
XPD2 d2 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, holds XP2 and XP4 off
XNDB nb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the tail off
XNDM m enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds XN3 off
XNDX x enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, parks x and out low against no drive

* tapered chain
* The drains of the last three stages are given the area and perimeter of 2, 4 and 8 fingers
* with shared drains, as they will be drawn, because single-finger values overstate the load.
XI1P y1 x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ taper 1
XI1N y1 x vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper 1
XI2P y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=1.45 as=2.9 pd=10.58 ps=20.58 $ taper 3
XI2N y2 y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ taper 3
XI3P y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=27 ad=3.915 as=7.83 pd=28.16 ps=54.58 $ taper 2.6
XI3N y3 y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9.5 ad=1.378 as=2.755 pd=10.66 ps=19.58 $ taper 2.6
XI4P out y3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=82 ad=11.89 as=23.78 pd=84.32 ps=164.6 $ taper 3, the smallest for 65 ps edges into 0.5 pF at ss_hot_low, P/N 3 so the rise matches the fall
XI4N out y3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=27 ad=3.915 as=7.83 pd=29.32 ps=54.58 $ taper 3

* wire loads
CWE enb vss 2f $ wire-load estimate
CWX x vss 3f $ wire-load estimate
CW1 y1 vss 3f $ wire-load estimate
CW2 y2 vss 5f $ wire-load estimate
CW3 y3 vss 15f $ wire-load estimate
.ends out_buffer
