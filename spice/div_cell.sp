* TSPC 2/3 divider cell
.subckt div_cell cin modin p cout modout vdd vss

* state flop, a goes high when a and m.p were both low
XPA1 pa1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, wide so xa rises within half a period
XPA2 pa2 m pa1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ swallow term
XPA3 pa2 p pa1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ swallow term
XPA4 xa cin pa2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to xa keeps the stack precharged
XNA1 xa a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a resets xa as soon as it rises
XNA2 xa m na1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swallow term
XNA3 na1 p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ program bit, static
XPA5 ya cin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XNA4 ya xa na2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ data next to ya avoids charge sharing
XNA5 na2 cin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate
XPA6 a ya vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output pull-up
XNA6 a ya na3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-down
XNA7 na3 cin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocked foot
XPA7 ya a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half keeper for slow clocks, long so xa still pulls ya down
XPA8 a ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a high through a slow low phase, where the clocked foot leaks
XPA9 xan xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter for the xa keeper
XNA11 xan xa vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNA9 xa xan ka vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a low xa through a slow high phase, long and weak
XNA10 ka cin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the clock is low

* divided clock out
XPB1 ab a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ also drives the m stage
XNB1 ab a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up width for equal edges
XPB2 cout ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the next cell clock, about 15 fF
XNB2 cout ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half the pull-up width

* mode flop, m goes high when a and modin were both high
XPM1 pm1 ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ xm must rise within the low half period
XPM2 xm cin pm1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock next to xm
XNM1 xm ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falls any time, not critical
XPM3 ym cin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XNM2 ym xm nm1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three-high stack
XNM3 nm1 modin nm2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ modin settles while xm is low
XNM4 nm2 cin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ evaluate
XPM4 m ym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output pull-up
XNM5 m ym nm3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-down
XNM6 nm3 cin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocked foot
XPM5 ym m vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half keeper for slow clocks, long so xm still pulls ym down
XPM6 m mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds m high through a slow low phase, where the clocked foot leaks
XPM7 xmn xm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter for the xm keeper
XNM10 xmn xm vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNM8 xm xmn km vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a low xm through a slow high phase, long and weak
XNM9 km cin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the clock is low

* mode out
XPC1 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the load on m low
XNC1 mb m vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPC2 modout mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives fb, about 15 fF, on the first cell
XNC2 modout mb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up width

* wire loads
Cxa xa vss 0.5f $ wire-load estimate, local net
Cya ya vss 0.5f $ wire-load estimate, local net
Ca a vss 0.5f $ wire-load estimate, local net
Cab ab vss 0.5f $ wire-load estimate, local net
Cxm xm vss 0.5f $ wire-load estimate, local net
Cym ym vss 0.5f $ wire-load estimate, local net
Cm m vss 0.5f $ wire-load estimate, local net
Cmb mb vss 0.5f $ wire-load estimate, local net
Ccout cout vss 2f $ wire-load estimate, route to the next cell
Cmodout modout vss 2f $ wire-load estimate, route back to the previous cell
.ends div_cell
