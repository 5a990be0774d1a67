* Ring oscillator core: starved stages, band banks, stop devices and buffers
.subckt vco_core pb nb band3 band2 band1 band0 en out tap1 tap2 vdd vss

* enable complement
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum size
XMEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* stages, starved on the NMOS side only
* The PMOS switch runs from vdd, because at ss, 1.71 V and -40 C a starving source in series left it
* too little gate drive to reach the top band. pb is no longer used here, and the rise is unstarved.
* The sinks mirror the master 3:1, because the drawn node carries about twice the schematic's capacitance.
XMP1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ six 4 um units, sized for a fast rise, so the starved fall sets most of the period and the fine range
XMN1 n1 n3 sn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ four 2 um units at minimum length, because at twice the length the switch, not the sink, limited the top of the range
XMT1 sn1 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=42 ad=6.09 as=7.105 pd=45.48 ps=53.06 $ twelve fingers, three times the master XMND in vco_bias, long for flicker

XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ as stage 1
XMN2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ as stage 1
XMT2 sn2 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=42 ad=6.09 as=7.105 pd=45.48 ps=53.06 $ as stage 1

XMP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ as stage 1
XMN3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ as stage 1
XMT3 sn3 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=42 ad=6.09 as=7.105 pd=45.48 ps=53.06 $ as stage 1

* stop state n1 low, n2 and n3 high
* With unstarved PMOS switches the only stop state that no switch fights holds n3 high, so XMP1 is off
* while XMZ1 pulls n1 low. Every node carries one stop device of each kind, the unused one held off,
* so the three slices are alike.
XMZ1 n1 enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, the stages are off when it acts
XMZ1P n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ held off, copy of XMZ2
XMZ2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, the stages are off when it acts
XMZ2N n2 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ held off, copy of XMZ1
XMZ3 n3 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMZ2
XMZ3N n3 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ held off, copy of XMZ1

* band switch drivers, a high bit takes its capacitors out
XMB0P s0 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMB0N s0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMB1P s1 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMB1N s1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMB2P s2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMB2N s2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMB3P s3 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMB3N s3 band3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* band bank on n1, each plate with a keeper to its own ring node
* A switched-out bottom plate would otherwise be held only by its switch's drain junction, which rectifies
* the swing and lets the frequency creep for about 250 ns after a start or a band change. Each PMOS keeper
* shares its switch's gate and ties the plate to the node it follows while the switch is off, so the plate
* stays inside the node's own swing and no junction is forward biased. Each bit is a column of 34 fF units,
* drawn with its switch and keeper under its bottom plate, so a switched-out plate adds little wire.
XC10 n1 m10 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit, 34 fF, large enough to hold the bottom band below 600 MHz at ff_cold_high
XW10 m10 s0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sized so the plate follows ground within a fraction of an edge at the top bands
XK10 m10 s0 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, a few kOhm on, so even a 270 fF plate settles in a few ns
XC11a n1 m11 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 2 units in one column
XC11b n1 m11 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XW11 m11 s1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2x unit switch
XK11 m11 s1 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK10, a keeper only holds DC
XC12a n1 m12 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 4 units in one column
XC12b n1 m12 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC12c n1 m12 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC12d n1 m12 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XW12 m12 s2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 4x unit switch
XK12 m12 s2 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK10, a keeper only holds DC
XC13a n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 10 units in one column, two over binary because the 5.2 um switch grounds only about seven at ss_hot_low
XC13b n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13c n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13d n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13e n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13f n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13g n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13h n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13i n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XC13j n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit
XW13 m13 s3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ as bit 2, because bit 3 is in only for the bands below about 600 MHz, and its two extra units make up for the plate it cannot fully ground at ss_hot_low
XK13 m13 s3 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK10, a keeper only holds DC

* band bank on n2, as on n1
XC20 n2 m20 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW20 m20 s0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as on n1
XK20 m20 s0 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC21a n2 m21 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC21b n2 m21 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW21 m21 s1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as on n1
XK21 m21 s1 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC22a n2 m22 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC22b n2 m22 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC22c n2 m22 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC22d n2 m22 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW22 m22 s2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ as on n1
XK22 m22 s2 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC23a n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23b n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23c n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23d n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23e n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23f n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23g n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23h n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23i n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC23j n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW23 m23 s3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ as on n1
XK23 m23 s3 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1

* band bank on n3, as on n1
XC30 n3 m30 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW30 m30 s0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as on n1
XK30 m30 s0 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC31a n3 m31 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC31b n3 m31 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW31 m31 s1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as on n1
XK31 m31 s1 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC32a n3 m32 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC32b n3 m32 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC32c n3 m32 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC32d n3 m32 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW32 m32 s2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ as on n1
XK32 m32 s2 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC33a n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33b n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33c n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33d n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33e n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33f n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33g n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33h n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33i n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XC33j n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as on n1
XW33 m33 s3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ as on n1
XK33 m33 s3 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1

* output buffer from n3
XMO1P o1 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load on the ring node
XMO1N o1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the ring node
XMO2P out o1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper about 2.5, drives the splitter
XMO2N out o1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper about 2.5, drives the splitter

* tap buffers on n1 and n2, copies of the output buffer so the three nodes are loaded alike
XTA1P t1 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XMO1P
XTA1N t1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XMO1N
XTB1P tap1 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMO2P
XTB1N tap1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMO2N
XTA2P t2 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XMO1P
XTA2N t2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XMO1N
XTB2P tap2 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMO2P
XTB2N tap2 t2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMO2N
.ends vco_core
