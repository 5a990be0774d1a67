* Ring core in the form of an extracted netlist: renumbered fingers, unlabelled nets renamed
.subckt vco_core pb nb band3 band2 band1 band0 en out tap1 tap2 vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X1 a_212_n96# pb vdd vdd sky130_fd_pr__pfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.2
X2 vdd pb a_212_n96# vdd sky130_fd_pr__pfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.2
X3 n1 n3 a_212_n96# vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X4 a_212_n96# n3 n1 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X5 a_218_n640# n3 n1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X6 vss nb a_218_n640# vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X7 a_218_n640# nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X8 n1 a_40_n900# vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=0.15
X10 a_1130_n96# pb vdd vdd sky130_fd_pr__pfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.2
X11 a_1130_n96# pb vdd vdd sky130_fd_pr__pfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.2
X12 n2 n1 a_1130_n96# vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X13 n2 n1 a_1130_n96# vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X14 n2 n1 a_1136_n640# vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X15 a_1136_n640# nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X16 vss nb a_1136_n640# vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X17 vdd en n2 vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X18 a_2048_n96# pb vdd vdd sky130_fd_pr__pfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.2
X19 vdd pb a_2048_n96# vdd sky130_fd_pr__pfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.2
X20 n3 n2 a_2048_n96# vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X21 a_2048_n96# n2 n3 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X22 n3 n2 a_2054_n640# vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=2.5 l=0.3
X23 a_2054_n640# n2 n3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=2.5 l=0.3
X24 vss nb a_2054_n640# vss sky130_fd_pr__nfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.5
X25 n3 a_40_n900# vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X26 a_40_n900# en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X27 a_40_n900# en vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X28 n1 a_300_1400# sky130_fd_pr__cap_mim_m3_1 l=2.2 w=2.2
X29 a_300_1400# a_310_1800# vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=0.15
X30 a_300_1400# a_310_1800# n1 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X31 a_310_1800# band0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X32 a_310_1800# band0 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X33 tap1 n1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X34 tap1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X35 tap2 n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X36 tap2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X37 out n3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X38 out n3 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 n1 vss 4.81f
C1 n2 vss 4.77f
C2 n3 vss 4.92f
C3 a_212_n96# vss 1.3f
C4 pb vdd 2.1f
.ends vco_core
