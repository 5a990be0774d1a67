* bias, references and preset ladder
.subckt bias_cgm pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi
+ quad_en ibq_int1 ibq_int2 ibq_pump ibq_sense vdd vss

* power-down inverter
XMPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min length logic
XMNI pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min length logic

* beta-multiplier core
XMNC1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for mirror match
XMNC2 vbp nb sr vss sky130_fd_pr__nfet_01v8_lvt L=2 W=32 ad=9.28 as=9.28 pd=66.32 ps=66.32 nf=4 $ 4 x 8 um units, K = 4 against MNC1
XRC sr vss vss sky130_fd_pr__res_high_po w=0.69 l=14.6 $ sets 10 uA at tt
XMPC3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for headroom, pfet vt near 1 V, long for matching
XMPC4 nb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3

* start-up
* The kick on sn is precharged in pd and acts on release.
* The diode stack removes the zero-current dc solution and is off once the core runs.
XMPK1 sn pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge only
XMNK1 vbp sn sx vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp low to kick the core
XMNK2 sx pdb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the kick during pd
XMNK3 sn nb vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges sn once the core runs
XMNK4 vbp vbp st1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode stack, off once vbp - nb < 0.2 V
XMNK5 st1 st1 st2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second diode of the stack
XMNK6 st2 pdb nb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the stack in pd
XCS sn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds the kick for tens of us

* power-down clamps
XMNP1 nb pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMPP1 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMNP2 gvr pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMPP2 vbr pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp

* constant-gm outputs
XMPO_ib_int1 ib_int1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMPO_ib_int2 ib_int2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMPO_ib_pump ib_pump vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMPO_ib_dacp ib_dacp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMPO_ib_dacn ib_dacn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3

* quadrature path outputs, switched off with the mode
* Each switch sits at the mirror's drain, where it costs the mirror no headroom, and its off state
* leaves the consumer's diode with no current at all.
XMQI quad_enb quad_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min length logic
XMQN quad_enb quad_en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min length logic
XMPO_ibq_int1 xq1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMSQ_ibq_int1 ibq_int1 quad_enb xq1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, a few mV at 10 uA
XMPO_ibq_int2 xq2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMSQ_ibq_int2 ibq_int2 quad_enb xq2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMSQ_ibq_int1
XMPO_ibq_pump xq3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMSQ_ibq_pump ibq_pump quad_enb xq3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMSQ_ibq_int1
XMPO_ibq_sense xq4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPC3
XMSQ_ibq_sense ibq_sense quad_enb xq4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMSQ_ibq_int1

* ladder, tap at half vdd
XMPL ltop pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cuts the ladder in pd, 0.1% of its resistance
XRL1 ltop rl1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ unit 100k
XRL2 rl1 vref vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ unit 100k
XRL3 vref rl3 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ unit 100k
XRL4 rl3 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ unit 100k
XCL vref vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ absorbs pair kickback

* V/R reference, half vdd across RREF
XRREF vdd sref vss sky130_fd_pr__res_high_po w=0.35 l=88.4 $ 90k for 10 uA at tt
XMNT0 tr nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA tail
XMNR1 dr1 sref tr vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense input
XMNR2 gvr vref tr vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference input
XMPR1 dr1 dr1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMPR2 gvr dr1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XCR gvr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ dominant pole of the V/R loop
XMNV1 sref gvr sv1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass device
XMNV2 vbr gvr sv2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of MNV1
XRV1 sv1 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ degeneration, lowers loop gain
XRV2 sv2 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ matches XRV1
XMPV0 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for headroom, long for matching
XMPV1 iref_vco vbr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPV0
XMPV2 iref_cp vbr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches MPV0

* Every follower compares a divided copy of its output with the half-vdd tap on an nfet pair.
* The pfet threshold near 1 V leaves no headroom for a pfet pair at vlo or for diode loads over an nfet pair at vhi.

* vhi follower, strong pull-up, feedback 2/3
XMNTU tu nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=64 ad=18.56 as=18.56 pd=132.6 ps=132.6 nf=8 $ 8 x 8 um units, 10 uA unit from the core
XMNU1 du1 vref tu vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference side, 1/5 of the tail
XMNU2 vhi fhi tu vss sky130_fd_pr__nfet_01v8_lvt L=1 W=64 ad=18.56 as=18.56 pd=130.3 ps=130.3 nf=4 $ 4 x 16 um units, 4x MNU1 balances the 4x mirror
XMPU3 du1 du1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror input
XMPU4 vhi du1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=78 ad=22.62 as=22.62 pd=158.3 ps=158.3 nf=4 $ 4 x 19.5 um units, 4x gain, widened to offset its low vsd
XRFU1 vhi fu1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFU2 fu1 fhi vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFU3 fhi fu3 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFU4 fu3 fu4 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFU5 fu4 fu5 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFU6 fu5 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XCFU1 vhi fhi sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8 $ 1.15 pF, with XCFU2 matches the divider ratio
XCFU2 fhi vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF, trimmed in the preset bench against the gate cap of MNU2
XCU vhi vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ compensation with the switch open

* vlo follower, strong pull-down, feedback node a third of the way from vlo to vdd
XMNTD td nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=40 ad=11.6 as=11.6 pd=82.9 ps=82.9 nf=5 $ 5 x 8 um units, 10 uA unit from the core
XMND1 dd1 vref td vss sky130_fd_pr__nfet_01v8_lvt L=1 W=64 ad=18.56 as=18.56 pd=130.3 ps=130.3 nf=4 $ 4 x 16 um units, 4x MND2 balances the 4x sink mirror
XMND2 dd2 flo td vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feedback side
XMPD3 dd1 dd1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=2 $ 2 x 16 um units, mirror input
XMPD4 vlo dd1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 ad=9.28 as=9.28 pd=65.16 ps=65.16 nf=2 $ 2 x 16 um units, unity pull-up
XMPD5 dd2 dd2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror input
XMPD6 nd dd2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folds to the sink mirror
XMND7 nd nd vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink mirror input
XMND8 vlo nd vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8.6 ad=2.494 as=2.494 pd=19.52 ps=19.52 nf=4 $ 4 x 2.15 um units, 4x gain, widened to offset its low vds
XRFD1 vdd fd1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFD2 fd1 fd2 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFD3 fd2 fd3 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFD4 fd3 flo vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFD5 flo fd5 vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XRFD6 fd5 vlo vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ feedback divider
XCFD1 vlo flo sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, with XCFD2 matches the divider ratio
XCFD2 flo vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.17 pF, trimmed in the preset bench against the gate cap of MND2
XCD vlo vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ compensation with the switch open

* vmid follower, symmetric, unity feedback
XMNTS ts nb vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 nf=2 $ 2 x 8 um units, 10 uA unit from the core
XMNS4 ds1 vref ts vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference side
XMNS5 ds2 vmid ts vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feedback side
XMPS3 ds1 ds1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror input
XMPS4 vmid ds1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 ad=9.28 as=9.28 pd=66.32 ps=66.32 nf=4 $ 4 x 8 um units, 4x gain gives 80 uA pull-up
XMPS5 ds2 ds2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror input
XMPS6 nm ds2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folds to the sink mirror
XMNS7 nm nm vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink mirror input
XMNS8 vmid nm vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 nf=4 $ 4 x 2 um units, 4x gain gives 80 uA pull-down
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ compensation with the switch open

* wire-load estimates
CW_vlo vlo vss 20f $ wire-load estimate
CW_vmid vmid vss 20f $ wire-load estimate
CW_vhi vhi vss 20f $ wire-load estimate
CW_iref_vco iref_vco vss 50f $ wire-load estimate
CW_iref_cp iref_cp vss 50f $ wire-load estimate
CW_ib_int1 ib_int1 vss 50f $ wire-load estimate
CW_ib_int2 ib_int2 vss 50f $ wire-load estimate
CW_ib_pump ib_pump vss 50f $ wire-load estimate
CW_ib_dacp ib_dacp vss 50f $ wire-load estimate
CW_ib_dacn ib_dacn vss 50f $ wire-load estimate
CW_ibq_int1 ibq_int1 vss 50f $ wire-load estimate
CW_ibq_int2 ibq_int2 vss 50f $ wire-load estimate
CW_ibq_pump ibq_pump vss 50f $ wire-load estimate
CW_ibq_sense ibq_sense vss 50f $ wire-load estimate
CW_nb nb vss 20f $ wire-load estimate
CW_vbp vbp vss 30f $ wire-load estimate
CW_sn sn vss 5f $ wire-load estimate
CW_vref vref vss 20f $ wire-load estimate
CW_gvr gvr vss 10f $ wire-load estimate
CW_vbr vbr vss 15f $ wire-load estimate
CW_du1 du1 vss 5f $ wire-load estimate
CW_dd1 dd1 vss 5f $ wire-load estimate
CW_dd2 dd2 vss 5f $ wire-load estimate
CW_nd nd vss 5f $ wire-load estimate
CW_ds1 ds1 vss 5f $ wire-load estimate
CW_ds2 ds2 vss 5f $ wire-load estimate
CW_nm nm vss 5f $ wire-load estimate
CW_fhi fhi vss 5f $ wire-load estimate
CW_flo flo vss 5f $ wire-load estimate
.ends bias_cgm
