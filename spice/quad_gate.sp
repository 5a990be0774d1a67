* Quadrature input gate
.subckt quad_gate in quad_en out vdd vss

* enable complement
XMEP enb quad_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMEN enb quad_en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* pass the ring edge while enabled
* A bare transmission gate, because with the mode off the ring then sees only the pass devices'
* junctions and overlaps, and with it on the edge reaches the interpolator with no inverter delay.
XMTN in quad_en out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.7 kOhm with XMTP into the interpolator's input, no wider because its junctions toggle with the mode off
XMTP in enb out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the high level that XMTN cannot

* hold out low while disabled
XMK out enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pass devices are off when it acts

* wire loads
CWIN in vss 1.5f $ wire-load estimate, gate placed beside the core's buffer
CWOUT out vss 3f $ wire-load estimate, to the interpolator
.ends quad_gate
