* DCC output buffer
.subckt out_buffer inp inn en out vdd vss

* enable
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* local bias, switched off with en low
XSR rtop enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops about 20 mV at 50 uA
XRB rtop nb vss sky130_fd_pr__res_high_po w=0.69 l=52 $ about 23 kOhm, 50 uA
XNB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode
XNT tail nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x, 200 uA tail

* input pair with diode loads
XN1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low Vgs at the high input common mode
XN2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XN1
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, keeps d1 high enough for XN1
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode

* push-pull output of the converter
XP3 x d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x mirror for slew
XP4 m d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x mirror
XN4 m m vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode
XN3 x m vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x of XN4

* parking with en low: mirror gates off, x and so out low
XPD1 d1 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, holds XP1 and XP3 off
XPD2 d2 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, holds XP2 and XP4 off
XNDB nb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the tail off
XNDM m enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds XN3 off
XNDX x enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, parks x and out low against no drive

* tapered chain
XI1P y1 x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ taper 1
XI1N y1 x vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper 1
XI2P y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper 3
XI2N y2 y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 3
XI3P y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=34 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ taper 3
XI3N y3 y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ taper 3
XI4P out y3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=110 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ taper 3, P/N 3 so the rise matches the fall into the 0.5 pF spine
XI4N out y3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ taper 3

* wire loads
CWE enb vss 2f $ wire-load estimate
CWX x vss 3f $ wire-load estimate
CW1 y1 vss 3f $ wire-load estimate
CW2 y2 vss 5f $ wire-load estimate
CW3 y3 vss 15f $ wire-load estimate
.ends out_buffer
