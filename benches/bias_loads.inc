* Bias output loads

* load on a bias output that a bench leaves unused
.subckt bias_load in vss
XMD in in vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands in for the diode input of a consumer block
.ends bias_load
