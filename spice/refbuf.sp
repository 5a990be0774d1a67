* Reference buffer
.subckt refbuf in out vdd vss

* square the input
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small input load on the 50 ohm line
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ lvt pull-down, trip point near vdd/2
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the PFD and the delay line
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced with XMP2

* wire loads
Cmid mid vss 2f $ wire-load estimate
Cout out vss 5f $ wire-load estimate
.ends refbuf
