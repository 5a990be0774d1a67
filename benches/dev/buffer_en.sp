* DCC output buffer enable
.param enable=1 per=833.33p edge=35p
.csparam vsup={vdd}
.csparam vh={vdd/2}

* bias as in the IP, its V/R outputs into consumer diodes
Vpd pd 0 0
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi vdd 0 bias_cgm
.include ../bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load
xload3 ib_pump 0 bias_load
xload4 ib_dacp 0 bias_load
xload5 ib_dacn 0 bias_load

* integrators at a fixed, balanced control into the buffer and the 0.5 pF spine
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Ven en 0 {enable*vdd}
Vc vc 0 {0.915*vdd/1.8}
Vckp sp 0 pulse(0 {vdd} 0 {edge} {edge} {0.5*per-edge} {per})
Vckn sn 0 pulse({vdd} 0 0 {edge} {edge} {0.5*per-edge} {per})
Rckp sp ckp 300
Rckn sn ckn 300
xint1 ckp ckn o1p o1n vc vc ib_int1 vdd 0 dcc_integrator
xint2 o1p o1n o2p o2n vc vc ib_int2 vdd 0 dcc_integrator
xbuf o2p o2n en out vbuf 0 out_buffer
Cspine out 0 0.5p

.option method=trap klu
.control
set num_threads=1
let p = 833.33e-12
let tstop = 30e-9
let tstep = p / 100
let t0 = tstop - 10 * p
let v20 = 0.2 * vsup
let v80 = 0.8 * vsup

* run enabled, then disabled
compose enables values 1 0
let icase = 0
while icase < 2
  let e = enables[icase]
  alterparam enable = $&e
  reset
  tran $&tstep $&tstop 0 $&tstep
  meas tran ibuf avg i(Vbuf) from=$&t0 to=$&tstop
  meas tran outmax max v(out) from=$&t0 to=$&tstop
  let power_mw = -1e3 * vsup * ibuf
  let supply_ua = -1e6 * ibuf
  if e = 1
    meas tran r1 when v(out)=$&vh rise=1 td=$&t0
    meas tran tr20 when v(out)=$&v20 rise=1 td=$&t0
    meas tran tr80 when v(out)=$&v80 rise=1 td=$&tr20
    meas tran tf80 when v(out)=$&v80 fall=1 td=$&t0
    meas tran tf20 when v(out)=$&v20 fall=1 td=$&tf80
    meas tran f1 when v(out)=$&vh fall=1 td=$&r1
    meas tran r2 when v(out)=$&vh rise=2 td=$&t0
    let rise_ps = 1e12 * (tr80 - tr20)
    let fall_ps = 1e12 * (tf20 - tf80)
    let duty = 100 * (f1 - r1) / (r2 - r1)
    echo "enabled: rise $&rise_ps ps, fall $&fall_ps ps (20 to 80%), duty $&duty % uncorrected, supply $&power_mw mW"
  else
    echo "disabled: supply $&supply_ua uA, out at most $&outmax V"
  end
  destroy all
  let icase = icase + 1
end
.endc
.end
