* DCC 4-bit adjust DAC
.subckt dcc_dac code3 code2 code1 code0 ibias iout vdd vss

* bias mirrors
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ port diode, 10 uA
XNM pref ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.3x, 3 uA into the two reference units
XPR0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2 $ 2 x 2 um units, reference unit, two in parallel set 1.5 uA a unit

* binary unit sources, repeated for matching
XU0a n0 pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 1.5 uA, long for matching
XU1 n1 pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2 $ 2 x 2 um units, unit
XU2 n2 pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 nf=4 $ 4 x 2 um units, unit
XU3 n3 pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 ad=4.64 as=4.64 pd=36.64 ps=36.64 nf=8 $ 8 x 2 um units, unit

* steering switches, both gated by the bit itself
XSO0 iout code0 n0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is high
XSD0 vss code0 n0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vss when the bit is low, keeps the unit saturated
XSO1 iout code1 n1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is high
XSD1 vss code1 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vss when the bit is low, keeps the unit saturated
XSO2 iout code2 n2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is high
XSD2 vss code2 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vss when the bit is low, keeps the unit saturated
XSO3 iout code3 n3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is high
XSD3 vss code3 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vss when the bit is low, keeps the unit saturated

* wire loads
CWO iout vss 5f $ wire-load estimate
CWR pref vss 5f $ wire-load estimate
.ends dcc_dac
