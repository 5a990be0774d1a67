* DCC duty adjust drive, shared by the dcc_adjust and dcc_adjust_settled decks
* The including deck sets the eight code nodes dacp3..dacp0 and dacn3..dacn0.
.param per=833.33p edge=35p
.csparam vh={vdd/2}
.csparam vsup={vdd}

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* 50% complementary clocks through the splitter's source impedance
Vckp sp 0 pulse(0 {vdd} 0 {edge} {edge} {0.5*per-edge} {per})
Vckn sn 0 pulse({vdd} 0 0 {edge} {edge} {0.5*per-edge} {per})
Rckp sp ckp 300
Rckn sn ckn 300

* bias, its V/R outputs into consumer diodes
Vpd pd 0 0
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
.include benches/bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load

* corrector driving the output spine
xdut ckp ckn en 0 vdd dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0
+ ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd 0 dcc
Cspine out 0 0.5p

* start the pump capacitors at the point of the first code, first (-15 unless the deck sets it)
* At tt code -15 settles at vcp - vcn = -31 mV, about 2.07 mV a code, at a common mode of 1.074 V.
* At ss and -40 C the loop slews vcp - vcn by only about 1 mV/ns, so a start further away leaves the first code unsettled after its 150 ns.
.param first=-15
.ic v(xdut.vcp)={1.074*vdd/1.8+0.0155*first/15} v(xdut.vcn)={1.074*vdd/1.8-0.0155*first/15} v(xdut.xpump.s)={vdd/2}

.option method=trap
