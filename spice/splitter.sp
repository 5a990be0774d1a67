* Complementary clock splitter
.subckt splitter in ckp ckn vdd vss

* invert on one side, pass on the other with about the same delay
XMAP a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges
XMAN a in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output inverter and latch
XMTN in vdd b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ always-on pass gate, sized for equal delay to a
XMTP in vss b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ always-on pass gate, sized for equal delay to a

* weak latch pulls a and b into antiphase
XMKAP b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, weaker than the drivers
XMKAN b a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, weaker than the drivers
XMKBP a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, weaker than the drivers
XMKBN a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, weaker than the drivers

* output drivers
XMCP ckp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ divider and integrator, about 25 fF
XMCN ckp a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2:1 for equal edges
XMDP ckn b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMCP
XMDN ckn b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMCN

* output latch trims the residual skew
XMLAP ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ a fifth of the drivers
XMLAN ckn ckp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ a fifth of the drivers
XMLBP ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ a fifth of the drivers
XMLBN ckp ckn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ a fifth of the drivers

* wire loads
CWA a vss 2f $ wire-load estimate
CWB b vss 2f $ wire-load estimate
CWP ckp vss 8f $ wire-load estimate, route to the divider and DCC
CWN ckn vss 8f $ wire-load estimate, route to the DCC
.ends splitter
