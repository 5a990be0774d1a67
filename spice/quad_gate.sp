* Quadrature input gate
.subckt quad_gate in quad_en out vdd vss

* enable complement
XMEP enb quad_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMEN enb quad_en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* pass the ring edge while enabled
* A transmission gate rather than a nand or nor, because with the mode off the ring then sees only the
* pass devices' junctions and overlaps, and the inverter behind them can be sized for equal edges
* without adding capacitance that toggles.
XMTN in quad_en y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kOhm with XMTP, small against the inverter's input
XMTP in enb y vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the high level that XMTN cannot

* hold y low while disabled, so out rests high
XMK y enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pass devices are off when it acts

* inverter drives the interpolator input
* Both edges are timed: the interpolator's drivers on b act only while a and b agree, so an edge of a
* that came late against b's would narrow that overlap.
XMPO out y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 11 fF of interpolator input and wire
XMNO out y vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ half the pull-up width for equal edges

* wire loads
CWIN in vss 1.5f $ wire-load estimate, gate placed beside the core's buffer
CWY y vss 0.5f $ wire-load estimate
CWOUT out vss 3f $ wire-load estimate, to the interpolator
.ends quad_gate
