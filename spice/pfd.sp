* Phase-frequency detector
.subckt pfd ref fb rst up upb dn dnb inwin vdd vss

* up flip-flop master, set while ref is low
XMPU1 ua1 ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series set stack
XMPU2 ua rsti ua1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series set stack
XMNU1 ua rsti vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear, overrides the keeper
XMPU3 uab ua vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper sense inverter
XMNU3 uab ua vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
XMPU4 ua uab vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMNU4 ua uab uk1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMNU17 uk1 ref vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gated off while the set stack is on

* up flip-flop slave, set on the ref rising edge
XMNU5 uqb ref un1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high set stack
XMNU6 un1 ua un2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high set stack
XMNU7 un2 rstib vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high set stack
XMPU5 uqb rstib vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear, overrides the keeper
XMPU6 uq uqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives reset gate and output stage
XMNU8 uq uqb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives reset gate and output stage
XMPU7 uqb uq vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMNU9 uqb uq vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel

* up outputs, the two pump switch gates are low together around each edge
XMPU8 ud1 uq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overlap delay
XMNU10 ud1 uq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ overlap delay
XMPU9 ud2 ud1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overlap delay
XMNU11 ud2 ud1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overlap delay
XMPU10 un3 uq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor series pull-up, 3 um times the up switch's turn-off to the dn switch's
XMPU11 upb ud2 un3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor series pull-up, matches XMPU10
XMNU12 upb uq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down
XMNU13 upb ud2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down
XMPU12 ux uq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMPU13 ux ud2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMNU14 ux uq un4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMNU15 un4 ud2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMPU14 up ux vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pump switch gate
XMNU16 up ux vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the pump switch gate

* dn flip-flop master, set while fb is low
XMPD1 da1 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series set stack
XMPD2 da rsti da1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series set stack
XMND1 da rsti vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear, overrides the keeper
XMPD3 dab da vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper sense inverter
XMND3 dab da vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
XMPD4 da dab vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMND4 da dab dk1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMND17 dk1 fb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gated off while the set stack is on

* dn flip-flop slave, set on the fb rising edge
XMND5 dqb fb dn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high set stack
XMND6 dn1 da dn2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high set stack
XMND7 dn2 rstib vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high set stack
XMPD5 dqb rstib vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear, overrides the keeper
XMPD6 dq dqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives reset gate and output stage
XMND8 dq dqb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives reset gate and output stage
XMPD7 dqb dq vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMND9 dqb dq vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel

* dn outputs, the two pump switch gates are high together around each edge
* The dummy gate dnb passes two inverters after its NAND, so the dummy stays on until the dn switch is on, as in the
* up pump, and the two pumps conduct for the same time. Driven by the NAND alone, the dn switch turned on as its
* dummy turned off, took its channel charge from out, and conducted about 50 ps longer than the up switch.
XMPD8 dd1 dq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overlap delay
XMND10 dd1 dq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ overlap delay
XMPD9 dd2 dd1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overlap delay
XMND11 dd2 dd1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overlap delay
XMPD10 dy1 dq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
XMPD11 dy1 dd2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
XMND12 dy1 dq dn3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand stack
XMND13 dn3 dd2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand stack
XMPD15 dy2 dy1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matching delay, sized as the overlap delay's second stage
XMND18 dy2 dy1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matching delay, sized as the overlap delay's second stage
XMPD16 dnb dy2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the dummy switch gate, as XMPD14 drives the dn switch
XMND19 dnb dy2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-down, 1 um times the dummy's turn-off to the up pump's
XMPD12 dn4 dq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor series pull-up
XMPD13 dx dd2 dn4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor series pull-up
XMND14 dx dq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
XMND15 dx dd2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
XMPD14 dn dx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pump switch gate
XMND16 dn dx vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the pump switch gate

* clear both flip-flops once both are set, or while rst is high
XMPR1 rp1 uq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ aoi pull-up
XMPR2 rp1 dq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ aoi pull-up
XMPR3 rstib rst rp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ aoi pull-up, series
XMNR1 rstib uq rn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi stack
XMNR2 rn1 dq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi stack
XMNR3 rstib rst vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ external reset
XMPR4 rsti rstib vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both master clears
XMNR4 rsti rstib vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both master clears

* sample input, up or dn high
XMPW1 busy uqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMPW2 busy dqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMNW1 busy uqb wn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMNW2 wn1 dqb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack

* delay ref by about 1 ns
XMPA1 ra ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the RC delay
XMNA1 ra ref vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the RC delay
XRA1 ra rc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ RC delay, about 18 kOhm
XCA1 rc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ RC delay, about 50 fF
XMPA2 rb rc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge
XMNA2 rb rc vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
XMPA3 rckb rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sample clock, inverted
XMNA3 rckb rb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sample clock, inverted
XMPA4 rck rckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sample clock
XMNA4 rck rckb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sample clock

* delay fb by about 1 ns
XMPB1 fa fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the RC delay
XMNB1 fa fb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the RC delay
XRB1 fa fc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ RC delay, about 18 kOhm
XCB1 fc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ RC delay, about 50 fF
XMPB2 fbd fc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge
XMNB2 fbd fc vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
XMPB3 fckb fbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sample clock, inverted
XMNB3 fckb fbd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sample clock, inverted
XMPB4 fck fckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sample clock
XMNB4 fck fckb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sample clock

* sample after ref, master
XMNS1 rm1 rckb busy vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
XMPS1 rm1 rck busy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
XMPS2 rm2 rm1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XMNS2 rm2 rm1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch inverter
XMPS3 rm3 rm2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNS3 rm3 rm2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNS4 rm1 rck rm3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock high
XMPS4 rm1 rckb rm3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock high

* sample after ref, slave
XMNS5 rs1 rck rm2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
XMPS5 rs1 rckb rm2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
XMPS6 rq rs1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XMNS6 rq rs1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch inverter
XMPS7 rs3 rq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNS7 rs3 rq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNS8 rs1 rckb rs3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock low
XMPS8 rs1 rck rs3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock low

* sample after fb, master
XMNT1 fm1 fckb busy vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
XMPT1 fm1 fck busy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
XMPT2 fm2 fm1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XMNT2 fm2 fm1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch inverter
XMPT3 fm3 fm2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNT3 fm3 fm2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNT4 fm1 fck fm3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock high
XMPT4 fm1 fckb fm3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock high

* sample after fb, slave
XMNT5 fs1 fck fm2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
XMPT5 fs1 fckb fm2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
XMPT6 fq fs1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XMNT6 fq fs1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch inverter
XMPT7 fs3 fq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNT7 fs3 fq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
XMNT8 fs1 fckb fs3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock low
XMPT8 fs1 fck fs3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while clock low

* in window when neither sample saw a pulse and reset is released
XMPW3 wp1 rq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high nor stack
XMPW4 wp2 fq wp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high nor stack
XMPW5 inwin rst wp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high nor stack
XMNW3 inwin rq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down
XMNW4 inwin fq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down
XMNW5 inwin rst vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down

* wire loads
Cua ua vss 1f $ wire-load estimate
Cda da vss 1f $ wire-load estimate
Cuq uq vss 2f $ wire-load estimate
Cdq dq vss 2f $ wire-load estimate
Crp1 rp1 vss 1f $ wire-load estimate
Crsti rsti vss 5f $ wire-load estimate, runs to both flip-flops
Crstib rstib vss 5f $ wire-load estimate, runs to both flip-flops
Cbusy busy vss 3f $ wire-load estimate, runs to both samplers
Crck rck vss 2f $ wire-load estimate
Cfck fck vss 2f $ wire-load estimate
.ends pfd
