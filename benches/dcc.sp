* DCC duty correction testbench
.include ../spice/dcc.sp
.csparam core_only=0

* bias, its V/R outputs into consumer diodes
Vpd pd 0 0
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
.include benches/bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load

* corrector at code 0, powered, buffer enabled
xdut ckp ckn en 0 vdd 0 0 0 0 0 0 0 0 ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd 0 dcc

.include dcc_testbench.inc
.end
