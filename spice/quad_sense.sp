* Quadrature phase sensor and integrating pump
.subckt quad_sense i q en ibias vqp vqn vdd vss

* enable inverter
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* edge path from i
* The NAND stops every node behind the pin from toggling while en is low. The NOR turns the
* rising edge into a pulse on a single device, so that sb never sees a stack node whose charge
* depends on the level of i. The delayed input drives the top of the NOR's pull-up, so that its
* middle node is precharged while i is low. In the other order that node floated, and the set
* edge moved with the duty of i by about 0.4 degrees for 5% at 1200 MHz.
XIAP ix i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the pin load small
XIBP ix en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XIAN ix i ia vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, as strong as one in a plain inverter
XIBN ia en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XIAN
XI1P id1 ix vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ window delay, minimum inverter
XI1N id1 ix vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XI2P id2 id1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ window delay, minimum inverter
XI2N id2 id1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XI3P iz id2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ window delay, minimum inverter
XI3N iz id2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XIPA ipm iz vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ precharges ipm while i is low
XIPB ip ix ipm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ timed, drives the set device's gate
XINA ip ix vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the pulse off while i is low
XINB ip iz vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ends the pulse, as XINA
XIS sb ip vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ several times XKRP, so the latch flips within the window

* edge path from q, a copy of the path from i
XQAP qx q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XIAP
XQBP qx en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XIBP
XQAN qx q qa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XIAN
XQBN qa en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XIAN
XQ1P qd1 qx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XI1P
XQ1N qd1 qx vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XI1N
XQ2P qd2 qd1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XI2P
XQ2N qd2 qd1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XI2N
XQ3P qz qd2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XI3P
XQ3N qz qd2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XI3N
XQPA qpm qz vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ matched to XIPA
XQPB qp qx qpm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ matched to XIPB
XQNA qp qx vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XINA
XQNB qp qz vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XINA
XQS rb qp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XIS

* set/reset latch
XKSP rb sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ strong, because rb and lc must settle in the 208 ps from set to reset at 90 degrees
XKSN rb sb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ half of XKSP
XKRP sb rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ matched to XKSP
XKRN sb rb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matched to XKSN

* park the latch reset while en is low, with matched dummies on the other node
XFRN rb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds rb low while en is low
XFSN sb vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XFRN, always off
XFSP sb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds sb high while en is low
XFRP rb vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XFSP, always off

* latch outputs
* la is high from set to reset and lc from reset to set, both by a primary and a secondary
* latch delay, so la - lc = vdd*(2*phase/period - 1) whatever those delays are.
XLAP la sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ under 1 kOhm on, drives two branches
XLAN la sb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 kOhm on
XLCP lc rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XLAP
XLCN lc rb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XLAN

* rail drivers
* Each rail branch starts at a device of twice the length of the clock drivers, because each
* clock driver feeds two branches. With en low they follow the parked latch, so that no branch
* carries current.
XDHP rh enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the on resistance of XLAP, on with en high
XDHN rh enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the on resistance of XLAN
XDL1 rl1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDHN, always on
XDL2P rl2 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XDHP
XDL2N rl2 en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDHN, on with en high
XDL3P rl3 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XDHP
XDL3N rl3 en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDHN, on with en high

* phase sums
* sp averages la, la, vdd and vss, and sn averages lc, lc, vss and vss, through eight equal
* branches, so sp - sn = vdd*(phase/period - 1/4) with no resistor ratio in it. Each branch is a
* short-tailed pair of equal resistors with a small capacitor between them, so that the second
* resistor and the sense pair see only the average.
XRSA la ja vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 300 kOhm, narrow for little terminal capacitance
XRLA ja sp vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XCJA ja vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF
XRSD la jd vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRLD jd sp vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XCJD jd vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to XCJA
XRSH rh jh vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRLH jh sp vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRSL1 rl1 jl1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRLL1 jl1 sp vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRSB lc jb vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRLB jb sn vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XCJB jb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to XCJA
XRSC lc jc vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRLC jc sn vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XCJC jc vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to XCJA
XRSL2 rl2 jl2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRLL2 jl2 sn vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRSL3 rl3 jl3 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA
XRLL3 jl3 sn vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matched to XRSA

* midpoint divider, always on
XRD1 vdd d3 vss sky130_fd_pr__res_high_po w=0.35 l=513 $ about 500 kOhm, 2 MOhm in all keeps it within the off budget
XRD2 d3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matched to XRD1
XRD3 vmid d1 vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matched to XRD1
XRD4 d1 vss vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matched to XRD1
XCMD vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the midpoint against the switches

* bias mirrors
* ibias passes a switch before its diode, so with en low the source's mirror has no path and
* delivers nothing, whether or not it is still switched on.
XSBS ibias en ng vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, a few mV at 10 uA
XNB ng ng vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input diode, its width sets every current below and so the pump rate
XNT tail ng vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of ibias, the pump current, shared so that its mismatch is common to both sides
XNC1 ca ng vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail
XNC2 cb ng vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail
XNC3 cc ng vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail
XNC4 cd ng vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth, common-mode sense tail

* sense pair
* Each source has its own resistor to the shared tail. At about 22 kOhm against the pair's 1/gm of
* 15 kOhm it cuts the small-signal rate to 0.4 of the bare pair's, while the full tail still steers
* to one side beyond about 50 degrees of error, so the slew from a rail is kept. It drops 55 mV.
XMP vqp sp dsp vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, large area for matching
XMN vqn sn dsn vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMP
XRSP dsp tail vss sky130_fd_pr__res_high_po w=0.35 l=22 $ about 22 kOhm of degeneration
XRSN dsn tail vss sky130_fd_pr__res_high_po w=0.35 l=22 $ matched to XRSP

* loads
XPL1 vqp pb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, strong inversion and 32 um2 for current matching, whose error the degenerated pair refers to its input 2.5 times larger
XPL2 vqn pb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XPL1
XPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feedback diode, half the tail when balanced

* common-mode sense against the midpoint
XC1 vdd vqp ca vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vqp side
XC2 pb vmid cb vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side feeds the diode
XRC1 ca cb vss sky130_fd_pr__res_high_po w=0.35 l=482 $ about 470 kOhm, linear to +-0.6 V
XC3 vdd vqn cc vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vqn side
XC4 pb vmid cd vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side feeds the diode
XRC2 cc cd vss sky130_fd_pr__res_high_po w=0.35 l=482 $ matched to XRC1

* anti-windup clamp
* A diode each way holds |vqp - vqn| near 0.8 V (7 uA at every corner), so the control never winds
* past the interpolator's range of about 0.4 V each way by more than the loop slews back quickly.
* At the 0.2 V or so of a settled control it leaks under 0.1 nA, 0.002 degrees of offset.
XKA vqp vqp vqn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 7 uA at 0.8 V, 1.5 nA at 0.4 V (tt)
XKB vqn vqn vqp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XKA, other way

* integrating capacitors
XCP1 vqp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of 2.5 pF
XCP2 vqp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of 2.5 pF
XCN1 vqn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matched to XCP1
XCN2 vqn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matched to XCP2

* disable switches
XSBN ng enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the mirrors off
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
CWID1 id1 vss 0.5f $ wire-load estimate
CWQD1 qd1 vss 0.5f $ wire-load estimate
CWID2 id2 vss 0.5f $ wire-load estimate
CWQD2 qd2 vss 0.5f $ wire-load estimate
CWIZ iz vss 1f $ wire-load estimate
CWQZ qz vss 1f $ wire-load estimate
CWIP ip vss 1f $ wire-load estimate
CWQP qp vss 1f $ wire-load estimate
CWSB sb vss 2f $ wire-load estimate
CWRB rb vss 2f $ wire-load estimate
CWLA la vss 2f $ wire-load estimate
CWLC lc vss 2f $ wire-load estimate
CWRH rh vss 1f $ wire-load estimate
CWRL1 rl1 vss 1f $ wire-load estimate
CWRL2 rl2 vss 1f $ wire-load estimate
CWRL3 rl3 vss 1f $ wire-load estimate
CWJA ja vss 2f $ wire-load estimate
CWJD jd vss 2f $ wire-load estimate
CWJB jb vss 2f $ wire-load estimate
CWJC jc vss 2f $ wire-load estimate
CWSP sp vss 3f $ wire-load estimate
CWSN sn vss 3f $ wire-load estimate
CWVMID vmid vss 3f $ wire-load estimate
CWENB enb vss 2f $ wire-load estimate
CWNG ng vss 2f $ wire-load estimate
CWTAIL tail vss 2f $ wire-load estimate
CWDSP dsp vss 1f $ wire-load estimate
CWDSN dsn vss 1f $ wire-load estimate
CWPB pb vss 2f $ wire-load estimate
CWVQP vqp vss 10f $ wire-load estimate, route to the interpolator
CWVQN vqn vss 10f $ wire-load estimate, route to the interpolator
CWB ibias vss 5f $ wire-load estimate
.ends quad_sense
