* DCC 4-bit adjust DAC
.subckt dcc_dac code3 code2 code1 code0 ibias iout vdd vss

* mirror the bias into the amplifier tail
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ port diode, 10 uA
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the port diode, 2.5 uA tail

* divide vdd in half
XRT vdd vhalf vss sky130_fd_pr__res_high_po w=0.35 l=199 $ about 200 kOhm, keeps the divider near 4.5 uA
XRB vhalf vss vss sky130_fd_pr__res_high_po w=0.35 l=199 $ matched to XRT
XCH vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the tap against kickback

* hold half vdd across six segments of the pump's XRD
* The unit current is a fixed fraction of vdd over XRD, which keeps the duty step of a code the same at every corner and temperature.
* A constant-gm unit gave 0.53% a code at ss and -40 C against 0.93% at ss_hot_low.
XRR1 vdd r1 vss sky130_fd_pr__res_high_po w=0.69 l=36 $ one XRD segment, about 17 kOhm
XRR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=36 $ one XRD segment
XRR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=36 $ one XRD segment
XRR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=36 $ one XRD segment
XRR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=36 $ one XRD segment
XRR6 r5 sref vss sky130_fd_pr__res_high_po w=0.69 l=36 $ one XRD segment, 8.5 uA through the six at tt
XNA1 da sref tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense input
XNA2 gv vhalf tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference input
XPA1 da da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XPA2 gv da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XCG gv vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, dominant pole of the V/R loop
XNV1 sref gv sv1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass device
XNV2 pref gv sv2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XNV1 into the unit reference
XRV1 sv1 vss vss sky130_fd_pr__res_high_po w=0.35 l=12 $ degeneration, about 12 kOhm, 0.1 V
XRV2 sv2 vss vss sky130_fd_pr__res_high_po w=0.35 l=12 $ matched to XRV1
XPR0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=14 ad=4.06 as=4.06 pd=32.06 ps=32.06 nf=7 $ 7 x 2 um units, a unit carries 1/7 of the reference, 1.2 uA at tt

* binary unit sources, repeated for matching
XU0a n0 pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching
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
CWS sref vss 5f $ wire-load estimate
CWG gv vss 5f $ wire-load estimate
CWH vhalf vss 5f $ wire-load estimate
CWA da vss 2f $ wire-load estimate
.ends dcc_dac
