* Current-steering charge pump
.subckt cp up upb dn dnb en icp3 icp2 icp1 icp0 iref out vdd vss

* unit current reference, self-biased cascode mirrors
XRB1 iref nd vss sky130_fd_pr__res_high_po w=0.35 l=22.5 $ 0.2 V at 10 uA sets the cascode gate above the diode
XMNB2 nd iref nr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ port cascode, gate at the port
XMNB1 nr nd vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink diode, through the cascode
XMNB3 nq nd vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the pmos reference
XMNB4 pcas iref nq vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, matches XMNB2
XRB2 pb pcas vss sky130_fd_pr__res_high_po w=0.35 l=22.5 $ 0.2 V at 10 uA sets the cascode gate below the diode
XMPB2 pb pcas pr vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode of the source reference
XMPB1 pr pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit source diode, wide for 0.15 V overdrive

* leg enables, bit and en
XMPE0 g0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMPE1 g0b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMNE0 g0b icp0 ge0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMNE1 ge0 en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMPE2 g0 g0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNE2 g0 g0b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPE3 g1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMPE4 g1b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMNE3 g1b icp1 ge1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMNE4 ge1 en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMPE5 g1 g1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNE5 g1 g1b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPE6 g2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMPE7 g2b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMNE6 g2b icp2 ge2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMNE7 ge2 en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMPE8 g2 g2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNE8 g2 g2b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPE9 g3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMPE10 g3b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up
XMNE9 g3b icp3 ge3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMNE10 ge3 en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMPE11 g3 g3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNE11 g3 g3b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* sink legs, gates switched between the bias and vss
* Each leg repeats the unit device instead of drawing it as fingers, because the models give a multi-finger device a
* different current from the same number of units, which put up and down 6% apart at code 2 at ff_cold_high.
XMNL0A nc0 n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink, repeated so every leg matches the reference
XMNL1A nc1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 1 of 2
XMNL1B nc1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 2 of 2
XMNL2A nc2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 1 of 4
XMNL2B nc2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 2 of 4
XMNL2C nc2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 3 of 4
XMNL2D nc2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 4 of 4
XMNL3A nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 1 of 8
XMNL3B nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 2 of 8
XMNL3C nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 3 of 8
XMNL3D nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 4 of 8
XMNL3E nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 5 of 8
XMNL3F nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 6 of 8
XMNL3G nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 7 of 8
XMNL3H nc3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, 8 of 8
XMNK0A ns iref nc0 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
XMNK1A ns iref nc1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 1 of 2
XMNK1B ns iref nc1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 2 of 2
XMNK2A ns iref nc2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 1 of 4
XMNK2B ns iref nc2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 2 of 4
XMNK2C ns iref nc2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 3 of 4
XMNK2D ns iref nc2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 4 of 4
XMNK3A ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 1 of 8
XMNK3B ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 2 of 8
XMNK3C ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 3 of 8
XMNK3D ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 4 of 8
XMNK3E ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 5 of 8
XMNK3F ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 6 of 8
XMNK3G ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 7 of 8
XMNK3H ns iref nc3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode, 8 of 8
XMNG0 n0 g0 nd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPG0 n0 g0b nd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMNO0 n0 g0b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp
XMNG1 n1 g1 nd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPG1 n1 g1b nd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMNO1 n1 g1b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp
XMNG2 n2 g2 nd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPG2 n2 g2b nd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMNO2 n2 g2b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp
XMNG3 n3 g3 nd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPG3 n3 g3b nd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMNO3 n3 g3b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp

* source legs, gates switched between the bias and vdd, units repeated as in the sink legs
XMPL0A pc0 p0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit source, repeated so every leg matches the reference
XMPL1A pc1 p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 1 of 2
XMPL1B pc1 p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 2 of 2
XMPL2A pc2 p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 1 of 4
XMPL2B pc2 p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 2 of 4
XMPL2C pc2 p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 3 of 4
XMPL2D pc2 p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 4 of 4
XMPL3A pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 1 of 8
XMPL3B pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 2 of 8
XMPL3C pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 3 of 8
XMPL3D pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 4 of 8
XMPL3E pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 5 of 8
XMPL3F pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 6 of 8
XMPL3G pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 7 of 8
XMPL3H pc3 p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit, 8 of 8
XMPK0A ps pcas pc0 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode
XMPK1A ps pcas pc1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 1 of 2
XMPK1B ps pcas pc1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 2 of 2
XMPK2A ps pcas pc2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 1 of 4
XMPK2B ps pcas pc2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 2 of 4
XMPK2C ps pcas pc2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 3 of 4
XMPK2D ps pcas pc2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 4 of 4
XMPK3A ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 1 of 8
XMPK3B ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 2 of 8
XMPK3C ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 3 of 8
XMPK3D ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 4 of 8
XMPK3E ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 5 of 8
XMPK3F ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 6 of 8
XMPK3G ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 7 of 8
XMPK3H ps pcas pc3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, 8 of 8
XMNH0 p0 g0 pb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPH0 p0 g0b pb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPO0 p0 g0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp
XMNH1 p1 g1 pb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPH1 p1 g1b pb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPO1 p1 g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp
XMNH2 p2 g2 pb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPH2 p2 g2b pb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPO2 p2 g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp
XMNH3 p3 g3 pb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPH3 p3 g3b pb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pass gate
XMPO3 p3 g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp

* steer the source and sink currents to out or to the dummy node
XMSP1 out upb ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ up switch, 0.1 V drop at 150 uA and out at vdd - 0.4 V
XMSP2 dum up ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy switch, matches XMSP1
XMSN1 out dn ns vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn switch, small drop at 150 uA
XMSN2 dum dnb ns vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy switch, matches XMSN1
XCD1 dum vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds the dummy node through steering, about 1.8 pF

* dummy buffer, same amplifier in unity gain: in+ out, in- dum
* Every mirror is a wide-swing cascode on the pump's own cascode lines, so both sides of each mirror sit at one drain
* voltage wherever dum is. Plain mirrors held dum 13 to 33 mV below out, and the steered drain nodes ps and ns then
* moved by that much at every switch, which gave about 2.5 fC a cycle at ss_hot_low.
XMNU1 ua1 out tnu vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nmos pair, covers the upper inputs
XMNU2 ua2 dum tnu vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nmos pair
XMNU3 tnu nd vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
XMPU1 ua3 out tpu vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pmos pair, covers the lower inputs
XMPU2 ua4 dum tpu vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pmos pair
XMPU3 tpu pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA tail
XMPU4 pa1 ua1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode through XMPC4, carries the in+ nmos and in- pmos currents
XMPC4 ua1 pcas pa1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, the XMPC7 units match it
XMPU5 pa2 ua2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode through XMPC5
XMPC5 ua2 pcas pa2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, matches XMPC6
XMPU6 pa6 ua2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors the in- nmos current down
XMPC6 ua3 pcas pa6 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, matches XMPC5
XMNU4 na3 ua3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode through XMNC4, carries the in+ pmos and in- nmos currents
XMNC4 ua3 iref na3 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, the XMNC7 units match it
XMNU5 na4 ua4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode through XMNC5
XMNC5 ua4 iref na4 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, matches XMNC6
XMNU6 na6 ua4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the in- pmos current up
XMNC6 ua1 iref na6 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, matches XMNC5
XMPU7A pa7 ua1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output source unit, 1 of 4, 4x for steering transients
XMPU7B pa7 ua1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output source unit, 2 of 4, 4x for steering transients
XMPU7C pa7 ua1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output source unit, 3 of 4, 4x for steering transients
XMPU7D pa7 ua1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output source unit, 4 of 4, 4x for steering transients
XMPC7A dum pcas pa7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode unit, 1 of 4, sized as XMPC4
XMPC7B dum pcas pa7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode unit, 2 of 4, sized as XMPC4
XMPC7C dum pcas pa7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode unit, 3 of 4, sized as XMPC4
XMPC7D dum pcas pa7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode unit, 4 of 4, sized as XMPC4
XMNU7A na7 ua3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink unit, 1 of 4
XMNU7B na7 ua3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink unit, 2 of 4
XMNU7C na7 ua3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink unit, 3 of 4
XMNU7D na7 ua3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink unit, 4 of 4
XMNC7A dum iref na7 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode unit, 1 of 4, sized as XMNC4
XMNC7B dum iref na7 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode unit, 2 of 4, sized as XMNC4
XMNC7C dum iref na7 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode unit, 3 of 4, sized as XMNC4
XMNC7D dum iref na7 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode unit, 4 of 4, sized as XMNC4

* wire loads
Cps ps vss 10f $ wire-load estimate, source leg drains
Cns ns vss 8f $ wire-load estimate, sink leg drains
Cpb pb vss 10f $ wire-load estimate, bias line to the legs
Cpc pcas vss 10f $ wire-load estimate, cascode bias line
Cnb nd vss 10f $ wire-load estimate, bias line to the legs
Cnc iref vss 10f $ wire-load estimate, cascode bias line
Cout out vss 5f $ wire-load estimate
.ends cp
