* Current-starved three-stage ring oscillator with MIM band bank
.subckt vco_ring vctrl band3 band2 band1 band0 en iref out vdd vss

* enable complement
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, minimum size
XMEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size

* floor current from iref through a low-pass
XMR iref iref vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ port diode, 10 uA, long for matching
XRF iref fl vss sky130_fd_pr__res_high_po w=0.35 l=1990 $ 2 MOhm, pole near 12 kHz with XCF, far below the loop bandwidth
XCF fl vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58 $ 6.8 pF, large so that the noise of XRF stays small above the pole
XMF pv fl vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=55.3 ad=16.04 as=16.04 pd=111.18 ps=111.18 $ 27.7x, floor about 320 uA, trimmed for the frequency at vlo

* bypass the filter after enable
* XCF charges from the 10 uA of iref alone, so XMBY shorts XRF while en is low and for about 2 us after en rises.
* When XMBY opens, its charge moves fl by about 0.04 mV.
XRT en td vss sky130_fd_pr__res_high_po w=0.35 l=2500 $ 2.5 MOhm, sets the bypass time with XCT
XCT td vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF
XMTR td enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restarts the timer, minimum size
XMTP fast td vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the crowbar current on the slow ramp
XMTN fast td vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the crowbar current on the slow ramp
XMBY iref fast fl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for the least charge on fl

* control V-to-I
XMV vd vctrl vdeg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ short for a small load on vctrl, wide so vgs stays near vth up to 480 uA
XRD vdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=5.75 $ about 1.6 kOhm degeneration, sets Kvco
XMSW pv en vd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, about 20 mV drop at the top of the range

* mirror to the starving bias lines
* XMSW switches only the V-to-I, so the floor current keeps XMPV on while en is low and the drain of XMF barely moves when the ring starts.
* A full step there would couple into fl through the gate-drain capacitance of XMF and take XCF tens of ns to recover.
* In power-down iref is off and XMPV carries no current.
XMPV pv pv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ short and wide keeps pv high enough for XMV
XMPS ps pv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 1:1 with XMPV
XMNS ps en nb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ wide, because its drop lowers the current of XMPS
XMND nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same size as a ring sink, so its noise reaches the ring at unity gain
XMNP pb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1:1 with XMND
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same size as a ring source

* hold the bias lines against ring kickback
XCPB pb vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, pole near 480 MHz
XCNB nb vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, pole near 560 MHz

* shut the bias off when disabled
XMOP pb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-up only, minimum size
XMON nb enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-down only, minimum size

* stage 1
XMS1 sp1 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same size as XMPD, wide for a low saturation voltage
XMP1 n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ minimum length, pfet vth reaches 0.93 V at 0.3 um
XMN1 n1 n3 sn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x min length for flicker
XMT1 sn1 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same size as XMND, long for flicker

* stage 2
XMS2 sp2 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as stage 1
XMP2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as stage 1
XMN2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as stage 1
XMT2 sn2 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as stage 1

* stage 3
XMS3 sp3 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as stage 1
XMP3 n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as stage 1
XMN3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as stage 1
XMT3 sn3 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as stage 1

* stop state n1 low, n2 high, n3 low
XMZ1 n1 enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, the starved stages are off when it acts
XMZ2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, the starved stages are off when it acts
XMZ3 n3 enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, the starved stages are off when it acts

* band switch drivers, a high bit takes its capacitors out
XMB0P s0 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XMB0N s0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XMB1P s1 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XMB1N s1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XMB2P s2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XMB2N s2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XMB3P s3 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XMB3N s3 band3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size

* band bank on n1, each plate with a keeper to its own ring node
* A switched-out bottom plate would otherwise be held only by its switch's drain junction, which rectifies
* the swing and lets the frequency creep for about 250 ns after a start or a band change. Each PMOS keeper
* shares its switch's gate and ties the plate to the node it follows while the switch is off, so the plate
* stays inside the node's own swing and no junction is forward biased.
XC10 n1 m10 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ unit, 11 fF
XW10 m10 s0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, off-capacitance limits the top band
XK10 m10 s0 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, a few kOhm on, so even an 88 fF plate settles in a few ns
XC11 n1 m11 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.4 $ 2 units
XW11 m11 s1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x unit switch, same R times C
XK11 m11 s1 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK10, a keeper only holds DC, so a larger one would only load the node
XC12 n1 m12 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 4 units
XW12 m12 s2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x unit switch, same R times C
XK12 m12 s2 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK10, a keeper only holds DC, so a larger one would only load the node
XC13 n1 m13 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=8.8 $ 8 units
XW13 m13 s3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 8x unit switch, same R times C
XK13 m13 s3 n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK10, a keeper only holds DC, so a larger one would only load the node

* band bank on n2, keepers as on n1
XC20 n2 m20 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ as on n1
XW20 m20 s0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as on n1
XK20 m20 s0 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC21 n2 m21 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.4 $ as on n1
XW21 m21 s1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as on n1
XK21 m21 s1 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC22 n2 m22 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ as on n1
XW22 m22 s2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as on n1
XK22 m22 s2 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC23 n2 m23 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=8.8 $ as on n1
XW23 m23 s3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ as on n1
XK23 m23 s3 n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1

* band bank on n3, keepers as on n1
XC30 n3 m30 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ as on n1
XW30 m30 s0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as on n1
XK30 m30 s0 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC31 n3 m31 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.4 $ as on n1
XW31 m31 s1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as on n1
XK31 m31 s1 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC32 n3 m32 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ as on n1
XW32 m32 s2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as on n1
XK32 m32 s2 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1
XC33 n3 m33 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=8.8 $ as on n1
XW33 m33 s3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ as on n1
XK33 m33 s3 n3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on n1

* output buffer from n3
XMO1P o1 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ light load on the ring node
XMO1N o1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the ring node
XMO2P out o1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper about 2.5, drives the splitter
XMO2N out o1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper about 2.5, drives the splitter

* dummy loads keep the three ring nodes alike
XMD1P d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ copy of XMO1P
XMD1N d1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of XMO1N
XMD2P d2 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ copy of XMO1P
XMD2N d2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of XMO1N

* wire loads
CW1 n1 vss 4f $ wire-load estimate
CW2 n2 vss 4f $ wire-load estimate
CW3 n3 vss 4f $ wire-load estimate
CWK1 n1 vss 1f $ keeper straps, wire-load estimate
CWK2 n2 vss 1f $ keeper straps, wire-load estimate
CWK3 n3 vss 1f $ keeper straps, wire-load estimate
CWPB pb vss 5f $ wire-load estimate
CWNB nb vss 5f $ wire-load estimate
CWFL fl vss 2f $ wire-load estimate
CWTD td vss 1f $ wire-load estimate
CWO out vss 3f $ wire-load estimate
.ends vco_ring
