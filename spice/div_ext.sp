* Divider range extension gate
.subckt div_ext modin ext modout vdd vss

* nor of the last cell's mode and ext
XP1 n1 ext vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x n width
XP2 nor modin n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XN1 nor modin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow path
XN2 nor ext vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin

* output inverter
XP3 modout nor vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one mode input
XN3 modout nor vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cnor nor vss 0.3f $ wire-load estimate, local net
Cout modout vss 1f $ wire-load estimate, route to cell 3
.ends div_ext
