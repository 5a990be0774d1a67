* Ring oscillator bias: floor current, control V-to-I and starving masters
.subckt vco_bias vctrl en iref pb nb vdd vss

* enable complement
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, minimum size
XMEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size

* floor current from iref through a low-pass
XMR iref iref vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ port diode, 10 uA, long for matching
XRF iref fl vss sky130_fd_pr__res_high_po w=0.35 l=1990 $ 2 MOhm, pole near 12 kHz with XCF, far below the loop bandwidth
XCF fl vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58 $ 6.8 pF, large so that the noise of XRF stays small above the pole
XMF pf fl vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=54 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ 27x, floor about 300 uA at tt, which with the V-to-I's gain sets each band's fine range near 1.5

* bypass the filter after enable
* XCF charges from the 10 uA of iref alone, so XMBY shorts XRF while en is low and for about 2 us after en rises.
* When XMBY opens, its charge moves fl by about 0.04 mV.
XRT en td vss sky130_fd_pr__res_high_po w=0.35 l=2500 $ 2.5 MOhm, sets the bypass time with XCT
XCT td vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF
XMTR td enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restarts the timer, minimum size
XMTP fast td vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the crowbar current on the slow ramp
XMTN fast td vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the crowbar current on the slow ramp
XMBY iref fast fl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for the least charge on fl

* control V-to-I
XMV vd vctrl vdeg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ short for a small load on vctrl, wide so vgs stays near vth up to about 600 uA
XRD vdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=6.5 $ about 1.8 kOhm degeneration, sets Kvco near 540 MHz/V at the 1200 MHz band at tt
* keep the V-to-I's diode biased
* While en is low XMSW leaves XMPV without current, and pv then rose toward vdd and took tens of ns to
* slew back on the few uA that XMV carries at vlo. The bleed's copy adds about 5 uA to the floor.
XMBL pv fl vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the port diode, about 5 uA at tt, off with iref in power-down
XMSW pv en vd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, about 20 mV drop at the top of the range

* mirrors to the starving bias lines
* The floor and the V-to-I have their own PMOS diodes and sum at ps. The drain of XMF then carries the
* floor alone and keeps its voltage when en rises. On a shared diode the V-to-I current stepped that drain
* by 33 mV, which coupled 0.09 mV into fl through the gate-drain capacitance of XMF, and fl took 100 ns
* to recover through the port diode, about 200 ppm of frequency at the start.
* The copies drain into ps, about 0.8 V above ground, while their diodes sit one vsg below vdd. At
* minimum length the floor's copy then ran at up to 2.2 times the floor (ff, 1.89 V, 125 C), and the
* ring followed the supply and temperature through it.
* XMSW switches only the V-to-I, so the floor keeps XMPF on while en is low.
* In power-down iref is off and neither diode carries current.
XMPF pf pf vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=440 ad=127.6 as=127.6 pd=880.6 ps=880.6 $ floor diode, long so that its copy holds within 3% although ps sits far below pf, wide for XMF's headroom at ss and -40 C
XMPSF ps pf vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=440 ad=127.6 as=127.6 pd=880.6 ps=880.6 $ 1:1 with XMPF
XMPV pv pv vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=120 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ twice the minimum length holds the copy within 7% at the top of the range, and no longer, to keep pv light
XMPS ps pv vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=120 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 1:1 with XMPV
XMNS ps en nb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ wide, because its drop lowers the current of both masters
XMND nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ a third of a ring sink, so its noise reaches the ring at a gain of three

* hold nb against ring kickback
XCNB nb vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, pole near 560 MHz

* tie off the unused pb port
* The core's PMOS switches run from vdd and leave pb unconnected. The port is tied to vdd here
* so that it never floats and the core keeps its ports.
Rpb pb vdd 1 $ metal tie, no device

* shut the bias off when disabled
XMON nb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-down only, minimum size

* wire loads
CWNB nb vss 2f $ wire-load estimate, to the core's edge
CWFL fl vss 2f $ wire-load estimate
CWTD td vss 1f $ wire-load estimate
.ends vco_bias
