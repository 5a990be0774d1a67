* Quadrature phase interpolator
.subckt quad_interp a b vqp vqn en nb out vdd vss

* enable complement
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* copy of the ring's sink current
* nb sits too high for a tail under the steering pair at a vdd/2 common mode, so the copy is
* mirrored onto a wide, low-overdrive tail instead.
XMC pc nb cs vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same length as the ring's sinks, 0.03 of their master
XMCS cs en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, wide for a small drop
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
XMPT nt pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XMPC, so the tail's gate line settles within a few ns of the ring's start
XMNT nt nt vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the tail holds its current as the control moves its drain, and wide for a low overdrive
XMT t nt vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMNT, about 14 uA at 1200 MHz at tt

* steering pair, more current on b as vqp rises
XMQA pda vqn t vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overdrive about 0.2 V, so the steering completes within about 0.3 V and the tail keeps its headroom
XMQB pdb vqp t vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMQA

* offset each master by a tenth of the tail
* Near the b end the phase follows 1/Ia, so the exponential tail of the pair's steering would keep
* moving it far beyond 0.4 V of control. XMBA and XMBB supply a fixed part of each side's current,
* so a side's drive reaches exactly zero once its share falls below that part.
XMBA pda pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a tenth of XMPC's current, long for a small current from the minimum width
XMBB pdb pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMBA

* pull-up masters, and copies onto the pull-down masters
XMPDA pda pda vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the driver's source and the charge on its drain stay small
XMPDB pdb pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPDA
XMPCA nda pda vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1 with XMPDA
XMPCB ndb pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPCA
XMNDA nda nda vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as XMPDA
XMNDB ndb ndb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNDA

* keep a small pull-down on a
* b's pull-down acts only while a and b are both high, about 35 degrees with the ring's duty, which is
* too short for b alone to pull the node down at 1200 MHz. The node then starts its next rise part way
* up, and the phase falls back at the b end. A fixed twentieth of the drive on a's pull-down alone starts
* the fall at a's edge. a's pull-up, which the rising edge of out follows, keeps no fixed part.
XMFA nda pc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XMBA, about a twentieth of XMPC's current

* bias off when disabled
XMOC pc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, minimum size
XMOT nt enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only, minimum size
XMOPA pda en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, minimum size
XMOPB pdb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, minimum size
XMONA nda enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only, minimum size
XMONB ndb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only, minimum size

* driver on a
XMSA ua pda vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 18x XMPDA, about 250 uA with all the current on a
XMPA x a ua vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switch, small for a light shared node, wide enough that the source sets the edge
XMNA x a da vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, as XMPA
XMKA da nda vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 18x XMNDA, as XMSA

* driver on b, which moves the node only in the direction that a has already taken
* A free pull-up on b would fight a's pull-down whenever b carries more current than a, and hold the
* node until b's own edge, so the phase would stop moving over that half of the control. XMGP and XMGN
* open b's paths only once a has switched, so the two drivers never fight. b's edge must then finish
* its ramp before a's next edge, within the overlap of a's and b's high (or low) times.
XMSB ub pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as XMSA
XMGP ug a ub vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ opens b's pull-up once a is low, as XMPA
XMPB x b ug vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPA
XMNB x b dg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNA
XMGN dg a db vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens b's pull-down once a is high, as XMNA
XMKB db ndb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ as XMKA

* dummy gates on b, so that a and b carry the same load
XMDP vdd b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of XMGP's gate
XMDN vss b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMGN's gate

* park the shared node low, so out rests low
XMNX x enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that nothing else drives

* output buffer, skewed for the rising edge of out
XMO1P o1 x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small for a light shared node
XMO1N o1 x vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ strong against XMO1P, so o1 falls early on the rising ramp
XMO2P out o1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the splitter copy's input and its pass gate
XMO2N out o1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weaker than XMO2P, the falling edge is not timed

* wire loads
CWX x vss 2f $ wire-load estimate, the drivers' shared node
CWO1 o1 vss 1f $ wire-load estimate
CWOUT out vss 3f $ wire-load estimate, to the splitter
CWNB nb vss 3f $ wire-load estimate, from the ring's bias line
CWT t vss 0.5f $ wire-load estimate
CWPC pc vss 0.5f $ wire-load estimate
CWNT nt vss 0.5f $ wire-load estimate
.ends quad_interp
