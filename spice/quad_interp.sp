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
XMT t nt vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMNT, about 13 uA at 1200 MHz at tt

* steering pair, more current on b as vqp rises
XMQA pda vqn t vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overdrive about 0.2 V, so the tail keeps its headroom at a vdd/2 common mode
XMQB pdb vqp t vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMQA

* pull-up masters, and copies onto the pull-down masters
XMPDA pda pda vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so that the drivers' mirror ratio stays high
XMPDB pdb pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPDA
XMPCA nda pda vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1 with XMPDA
XMPCB ndb pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPCA
XMNDA nda nda vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as XMPDA
XMNDB ndb ndb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNDA

* bias off when disabled
XMOC pc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, minimum size
XMOT nt enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only, minimum size
XMOPA pda en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, minimum size
XMOPB pdb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, minimum size
XMONA nda enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only, minimum size
XMONB ndb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only, minimum size

* driver on a
XMSA ua pda vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 86x XMPDA, so that the untimed rise keeps pace with the timed fall
XMPA x a ua vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide enough that the source sets the untimed rise
XMNA x a da vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, wide enough that the sink sets the timed fall
XMKA da nda vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 38x XMNDA, sets the timed fall

* driver on b
* b's pull-down waits for a high. b's pull-up is free, so that at the b end the untimed rise follows
* b's falling edge as the timed fall follows its rising edge, and the duty of out stays near the
* ring's. A gated pull-up would leave the rise on a alone at the b end, and the Q duty loop's
* correction of the shorter duty would then pull outq's edge back by half as much as the control
* moved it. In between, the free pull-up pulls against a's pull-down until b rises, which slows the
* fall further as the current moves to b, so the phase stays monotonic, but the duty dips on the way
* (to about 36% at 600 MHz).
XMSB ub pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as XMSA
XMPB x b ub vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPA
XMNB x b dg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMNA
XMGN dg a db vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ opens b's pull-down once a is high, as XMNA
XMKB db ndb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMKA

* dummy gate on b, so that a and b carry the same load
XMDN vss b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMGN's gate

* park the shared node high, so out rests low
XMPX x en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that nothing else drives

* output inverter, skewed for the rising edge of out
XMOP out x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the splitter copy's input and its pass gate
XMON out x vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak against XMOP, so out rises early on the falling ramp

* wire loads
CWX x vss 2f $ wire-load estimate, the drivers' shared node
CWOUT out vss 3f $ wire-load estimate, to the splitter
CWNB nb vss 3f $ wire-load estimate, from the ring's bias line
CWT t vss 0.5f $ wire-load estimate
CWPC pc vss 0.5f $ wire-load estimate
CWNT nt vss 0.5f $ wire-load estimate
.ends quad_interp
