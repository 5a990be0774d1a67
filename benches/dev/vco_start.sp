* Oscillator start-up drift

* development aid, no row reads it, run through vco_start.py
.include $ROOT/spice/bias_cgm.sp
.include $ROOT/spice/vco_bias.sp
.include $ROOT/spice/vco_core.sp
.include $ROOT/spice/vco_ring.sp
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/div_cell.sp
.include $ROOT/spice/dcc_integrator.sp
.include $ROOT/benches/bias_loads.inc

.param vdd=1.8
.csparam vsup={vdd}

* supply, control level and band code
Vdd vdd 0 {vdd}
Vctrl vctrl 0 $VCTRL
Ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vb3 band3 0 {vdd*$B3}
Vb2 band2 0 {vdd*$B2}
Vb1 band1 0 {vdd*$B1}
Vb0 band0 0 {vdd*$B0}

* bias, with its other outputs into consumer diodes
Vpd pd 0 0
xbias pd iref iref_cp ib_int ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
xload1 iref_cp 0 bias_load
xload2 ib_pump 0 bias_load
xload3 ib_dacp 0 bias_load
xload4 ib_dacn 0 bias_load
xload5 ib_int2 0 bias_load

* oscillator, splitter, first divider cell and first integrator as in the vco bench
xvco vctrl band3 band2 band1 band0 en iref vout tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vout ckp ckn vdd 0 splitter
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
Cdiv2 div2 0 15f
Cfb fb 0 10f
xint ckp ckn intp intn vcp vcn ib_int vdd 0 dcc_integrator
Vcp vcp 0 {0.885*vdd/1.8}
Vcn vcn 0 {0.885*vdd/1.8}

* start the ring from its stop state
.ic v(xvco.xcore.n1)=0 v(xvco.xcore.n2)={vdd} v(xvco.xcore.n3)={vdd}

.option method=trap itl1=300 itl2=200 itl4=50 gminsteps=1 srcsteps=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran $TSTEP $TSTOP 0 $TSTEP
wrdata $OUT v(xvco.xcore.n1) v(ckp) v(xvco.xbias.fl) v(xvco.pb) v(xvco.nb) v(xvco.xbias.td) v(xvco.xbias.fast) v(xvco.xbias.pv) v(xvco.xbias.vd) v(iref) v(ib_int) v(iref_cp) v(xbias.vbp) v(xbias.vbr) v(xbias.nb) i(vdd)
.endc
.end
