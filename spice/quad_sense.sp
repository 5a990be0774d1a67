* Quadrature phase sensor and integrating pump
.subckt quad_sense i q en ibias vqp vqn vdd vss

* enable inverter
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* edge path from i
* The NAND stops every node behind the pin from toggling while en is low.
XIAP ix i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the pin load small
XIBP ix en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XIAN ix i ia vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ timed, twice minimum for delay matching
XIBN ia en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XIAN
XIYP iy ix vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slow rise, holds the pull-up window open
XIYN iy ix vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XIWP iw iy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XIWN iw iy vss vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, holds the pull-down window open

* edge path from q, a copy of the path from i
XQAP qx q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XIAP
XQBP qx en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XIBP
XQAN qx q qa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XIAN
XQBN qa en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XIBN
XQYP qy qx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XIYP
XQYN qy qx vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XIYN
XQWP qw qy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XIWP
XQWN qw qy vss vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XIWN

* set/reset latch
* An edge of i pulls sb down while iy has risen and iw has not yet fallen, and the cross-coupled
* pair then raises rb. An edge of q does the same to rb. The two halves are mirror images, so set
* and reset see the same delays, and only rising edges act.
XSN1 sb iy sn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ timed, pulls sb down at set
XSN2 sn1 iw vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ window, series with XSN1
XRN1 rb qy rn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XSN1
XRN2 rn1 qw vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XSN2

* cross-coupled pair
XKSP rb sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ raises rb after set, a third of the stack's strength
XKSN rb sb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XKRP sb rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XKSP
XKRN sb rb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XKSN

* park set while en is low, with matched dummies on the other node
XFSN sb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds sb low while en is low
XFRN rb vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XFSN, always off
XFRP rb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds rb high while en is low
XFSP sb vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XFRP, always off

* latch output buffers
* la is high from i to q and lc is its complement. Averaging both cancels the latch's own
* set and reset delays.
XLAP la sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ about 1 kOhm on, small against the 300 kOhm branch
XLAN la sb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 1 kOhm on
XLCP lc rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ matched to XLAP
XLCN lc rb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to XLAN

* reference divider, always on
XRD1 vdd r3 vss sky130_fd_pr__res_high_po w=0.35 l=513 $ about 500 kOhm, 2 MOhm in all keeps it within the off budget
XRD2 r3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matched to XRD1
XRD3 vmid r1 vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matched to XRD1
XRD4 r1 vss vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matched to XRD1, r1 is the vdd/4 reference
XCMD vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the midpoint against the switches

* sense averages
* sp = (la + r3)/2 and sn = (lc + r1)/2, so sn - sp = vdd/4 - vdd*phase/period.
* A short resistor takes the square wave and the long matched one carries only its average,
* because the long resistor's own capacitance would cost about 0.2 mW if it were switched.
* The branches draw equal and opposite currents from r3 and r1, which see the divider as
* 250 kOhm each, so XRTP and XRTN make up the rest of 300 kOhm.
XRFP la fa vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ about 47 kOhm, short for little switched capacitance
XRAP fa sp vss sky130_fd_pr__res_high_po w=0.69 l=546 $ about 252 kOhm, long for matching
XRTP r3 sp vss sky130_fd_pr__res_high_po w=0.69 l=107.4 $ about 50 kOhm, plus the divider's 250 kOhm
XRFN lc fc vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ matched to XRFP
XRAN fc sn vss sky130_fd_pr__res_high_po w=0.69 l=546 $ matched to XRAP
XRTN r1 sn vss sky130_fd_pr__res_high_po w=0.69 l=107.4 $ matched to XRTP

* bias mirrors
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ port diode, 10 uA
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half, 5 uA, sets the slew with the 2.5 pF capacitors
XNC1 ca ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail
XNC2 cb ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail
XNC3 cc ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail
XNC4 cd ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail

* sense pair
* Not degenerated: in weak inversion its linear range is about 20 degrees, so a mismatch of the
* load currents refers to the input as that mismatch times 36 mV only.
XMP vqp sp tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large area for 1.4 mV of threshold mismatch
XMN vqn sn tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMP

* loads
XPL1 vqp pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long and narrow, strong inversion for current matching
XPL2 vqn pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XPL1
XPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback diode, 2.5 uA when balanced

* common-mode sense against the midpoint
XC1 vdd vqp ca vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vqp side
XC2 pb vmid cb vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side feeds the diode
XRC1 ca cb vss sky130_fd_pr__res_high_po w=0.35 l=482 $ about 470 kOhm, linear to +-0.6 V
XC3 vdd vqn cc vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vqn side
XC4 pb vmid cd vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side feeds the diode
XRC2 cc cd vss sky130_fd_pr__res_high_po w=0.35 l=482 $ matched to XRC1

* integrating capacitors
XCP1 vqp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of 2.5 pF
XCP2 vqp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of 2.5 pF
XCN1 vqn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matched to XCP1
XCN2 vqn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matched to XCP2

* disable switches
XSBN ibias enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the mirrors off, ibias is already off at its source
XSBP pb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the loads off
XSN4 vqp enb vqn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts vqp to vqn when en is low
XSP4 vqp en vqn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of XSN4
XSN5 vqp enb vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ties vqp to the midpoint when en is low
XSP5 vqp en vmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ complement of XSN5
XSN6 vqn enb vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ties vqn to the midpoint when en is low
XSP6 vqn en vmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ complement of XSN6

* wire loads
CWIX ix vss 1f $ wire-load estimate
CWQX qx vss 1f $ wire-load estimate
CWIY iy vss 1f $ wire-load estimate
CWQY qy vss 1f $ wire-load estimate
CWIW iw vss 0.5f $ wire-load estimate
CWQW qw vss 0.5f $ wire-load estimate
CWSB sb vss 1f $ wire-load estimate
CWRB rb vss 1f $ wire-load estimate
CWLA la vss 1f $ wire-load estimate
CWLC lc vss 1f $ wire-load estimate
CWFA fa vss 2f $ wire-load estimate
CWFC fc vss 2f $ wire-load estimate
CWSP sp vss 3f $ wire-load estimate
CWSN sn vss 3f $ wire-load estimate
CWR3 r3 vss 2f $ wire-load estimate
CWR1 r1 vss 2f $ wire-load estimate
CWMD vmid vss 3f $ wire-load estimate
CWEB enb vss 2f $ wire-load estimate
CWT tail vss 2f $ wire-load estimate
CWPB pb vss 2f $ wire-load estimate
CWQP vqp vss 10f $ wire-load estimate, route to the interpolator
CWQN vqn vss 10f $ wire-load estimate, route to the interpolator
CWB ibias vss 5f $ wire-load estimate
.ends quad_sense
