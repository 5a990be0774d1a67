* DCC differential integrator
.subckt dcc_integrator inp inn outp outn vcp vcn ibias vdd vss

* bias mirrors
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ port diode, 10 uA
XMB2 pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA into the load reference
XMB3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load reference diode

* clocked pair and tail
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15x, 150 uA tail
XMI1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, min length for speed
XMI2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, min length for speed

* degenerated offset pair
XMS1 sop ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x, 40 uA split tail
XMS2 son ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x, 40 uA split tail
XMO1 outn vcp sop vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vcp above vcn pulls outn, duty rises
XMO2 outp vcn son vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMO1
XRD sop son vss sky130_fd_pr__res_high_po w=0.69 l=12 $ degeneration, about 5 kOhm

* current-source loads
XML1 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x of the reference, about 150 uA, 20% over half the sinks so the upper clamps hold the common mode
XML2 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XML1

* swing clamps
XMC1 outp outp outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ differential clamp
XMC2 outn outn outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ differential clamp
XMH1 outp outp hp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ upper clamp, two diodes to vss
XMH2 hp hp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ upper clamp
XMH3 outn outn hn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ upper clamp, two diodes to vss
XMH4 hn hn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ upper clamp

.ends dcc_integrator
