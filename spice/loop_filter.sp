* loop filter with preset switches
.subckt loop_filter vctrl preset_en preset_sel1 preset_sel0 vlo vmid vhi vdd vss

* filter
* MIM bottom plates sit on vss, so their parasitic (about 5% of each MIM) is shorted out.
XR vctrl c1 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ 20 kOhm, zero at 0.36 MHz with C1
XC1a c1 vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3 $ quarter of C1 = 22 pF
XC1b c1 vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3 $ quarter of C1 = 22 pF
XC1c c1 vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3 $ quarter of C1 = 22 pF
XC1d c1 vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3 $ quarter of C1 = 22 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ C2 = 0.8 pF, pole at 10 MHz

* select decode, 00 vlo, 01 vmid, 1x vhi
XMPI1 s1b preset_sel1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNI1 s1b preset_sel1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMPI0 s0b preset_sel0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNI0 s0b preset_sel0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMPAL0 lob preset_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMPAL1 lob s1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMPAL2 lob s0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNAL0 lob preset_en al0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic stack
XMNAL1 al0 s1b al1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic stack
XMNAL2 al1 s0b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic stack
XMPAM0 midb preset_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMPAM1 midb s1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMPAM2 midb preset_sel0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNAM0 midb preset_en am0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic stack
XMNAM1 am0 s1b am1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic stack
XMNAM2 am1 preset_sel0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic stack
XMPAH0 hib preset_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMPAH1 hib preset_sel1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNAH0 hib preset_en ah0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic stack
XMNAH1 ah0 preset_sel1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic stack
XMPEL lo lob vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNEL lo lob vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMPEM mid midb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNEM mid midb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMPEH hi hib vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMNEH hi hib vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

* vlo switches
XMNLC vlo lo c1 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 kOhm, 2x length for leakage
XMPLC vlo lob c1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet barely on at vlo
XMNLV vlo lo vctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ C2 only
XMPLV vlo lob vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet barely on at vlo

* vmid switches
XMNMC vmid mid c1 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries most of C1 charge
XMPMC vmid midb c1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ helps above the nfet overdrive
XMNMV vmid mid vctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ C2 only
XMPMV vmid midb vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ C2 only

* vhi switches
* At vhi the nfet has 0.4 V of gate drive and the pfet 0.2 V of overdrive at ss -40 C, so the pfet is wide.
XMNHC vhi hi c1 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at ff
XMPHC vhi hib c1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 0.5 kOhm at ss -40 C
XMNHV vhi hi vctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ C2 only
XMPHV vhi hib vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ C2 only

* wire-load estimates
CW_c1 c1 vss 30f $ wire-load estimate, C1 top-plate route
CW_vctrl vctrl vss 20f $ wire-load estimate
.ends loop_filter
