* DCC duty-sense charge pump
.subckt dcc_pump out dacp dacn en pd ibias vcp vcn vdd vss

* bias input, opened in power-down with the mirror gates grounded
XSB ibias pdb nb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops about 4 mV at 10 uA
XNPD nb pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries no current

* bias mirrors
* The mirrors are 2 um long, since the tails' mismatch drives a current through XRD that offsets the sensed duty.
XNB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ port diode, 10 uA, wide for low Vdsat in the tails
XNTP dacp nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x, 20 uA split tail
XNTN dacn nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x, 20 uA split tail
XNC1 ca nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x, common-mode sense split tail
XNC2 cb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x, common-mode sense split tail
XNC3 cc nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x, common-mode sense split tail
XNC4 cd nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x, common-mode sense split tail

* vdd/2 reference
XRT vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=90 $ about 40 kOhm, divider top
XRB vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=90 $ matched divider bottom
XCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the reference against kickback

* sense filter
XRS out s vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kOhm, with XCS and the wiring of s a 6 ns average of the pin, short enough to damp the duty loop
XCS s vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* degenerated sense pair
* Adjust currents enter at the sources, so half of each lands across XRD and offsets the sensed duty.
XMP vcp s dacp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ duty above 50% pulls vcp down, wide so the tail keeps headroom with s at 0.65 V
XMN vcn vcm dacn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMP
XRD dacp dacn vss sky130_fd_pr__res_high_po w=0.69 l=36 $ about 17 kOhm, sets the gain and the adjust step

* loads
XPL1 vcp pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=18 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 1.12x of XPD, offsets the lower Vds of the tails, long for matching
XPL2 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=18 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matched to XPL1
XPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feedback diode, 20 uA when balanced

* common-mode sense, degenerated to stay linear over the full vcp - vcn swing
XC1 vdd vcp ca vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcp side
XC2 pb vcm cb vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference side feeds the diode
XRC1 ca cb vss sky130_fd_pr__res_high_po w=0.69 l=52 $ about 25 kOhm, linear to +-0.25 V
XC3 vdd vcn cc vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcn side
XC4 pb vcm cd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference side feeds the diode
XRC2 cc cd vss sky130_fd_pr__res_high_po w=0.69 l=52 $ matched to XRC1

* integrating capacitors
XCP1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF, the MIM generator stops at 30 um a side
XCP2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
XCP3 vcp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
XCP4 vcp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
XCN1 vcn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF, matched to XCP1
XCN2 vcn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
XCN3 vcn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
XCN4 vcn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF

* disable switches
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XIN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XSN1 vcp enb vcn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts vcp to vcn when en is low
XSP1 vcp en vcn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement of XSN1
XSN2 vcp enb vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties vcp to the reference when en is low
XSP2 vcp en vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement of XSN2
XSN3 vcn enb vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties vcn to the reference when en is low
XSP3 vcn en vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement of XSN3

* switched divider on only with en low and pd low
XPN1 swp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum NOR of en and pd
XPN2 sw pd swp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum NOR of en and pd
XNN1 sw en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NOR of en and pd
XNN2 sw pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NOR of en and pd
XPI2 swb sw vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter, drives only the static gate of XSP4
XNI2 swb sw vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XPI3 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XNI3 pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* stiff reference while disabled
* The 40 kOhm divider alone takes about 200 ns to pull the two 5 pF capacitors to vdd/2,
* and the pump's own current imbalance then holds them 40 mV above it. In power-down the
* pump carries no current, so the 40 kOhm divider alone holds vcm and the switched one is open.
XSP4 upper swb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 times XSN4, so both switches drop about 60 mV and the pair divides evenly
XRTS upper vcm vss sky130_fd_pr__res_high_po w=0.69 l=3 $ about 2.5 kOhm with its bar ends, 0.34 mA and 13 ns against 10 pF while en is low
XRBS vcm lower vss sky130_fd_pr__res_high_po w=0.69 l=3 $ matched to XRTS
XSN4 lower sw vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full gate drive keeps its share of the divider small

.ends dcc_pump
