* DCC pump power-down states
.param enable=1 powerdown=0
.csparam vsup={vdd}

* bias as in the IP, its V/R outputs into consumer diodes
Vpd bias_pd 0 0
xbias bias_pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi vdd 0 bias_cgm
.include ../bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load
xload3 ib_int1 0 bias_load
xload4 ib_int2 0 bias_load
xload5 ib_dacp 0 bias_load
xload6 ib_dacn 0 bias_load

* supplies, controls and a parked output pin, with the pump's adjust inputs idle
Vdd vdd 0 {vdd}
Vpump vpump 0 {vdd}
Ven en 0 {enable*vdd}
Vpdn pd 0 {powerdown*vdd}
Vibias ib_pump ibp 0
Vout out 0 0
xpump out dacp dacn en pd ibp vcp vcn vpump 0 dcc_pump

* start apart and off the midpoint, as a rail-bound pair would be
.ic v(vcp)={0.6*vdd} v(vcn)={0.4*vdd}

.option method=trap klu
.control
set num_threads=1

* states: en high and pd low, en low and pd low, en low and pd high
compose enables values 1 0 0
compose powerdowns values 0 0 1
let tstop = 2e-6
let tstep = 1e-9
let icase = 0
while icase < 3
  let e = enables[icase]
  let q = powerdowns[icase]
  alterparam enable = $&e
  alterparam powerdown = $&q
  reset
  tran $&tstep $&tstop 0 $&tstep
  let t0 = tstop - 100e-9
  meas tran ipump avg i(Vpump) from=$&t0 to=$&tstop
  meas tran ibias avg i(Vibias) from=$&t0 to=$&tstop
  meas tran vp find v(vcp) at=$&tstop
  meas tran vn find v(vcn) at=$&tstop
  meas tran vm find v(xpump.vcm) at=$&tstop
  meas tran vp1 find v(vcp) at=1e-6
  meas tran vn1 find v(vcn) at=1e-6
  let supply_ua = -1e6 * ipump
  let bias_ua = 1e6 * ibias
  let cm_error_mv = 1e3 * ((vp + vn) / 2 - vsup / 2)
  let split_mv = 1e3 * (vp - vn)
  let split_1us_mv = 1e3 * (vp1 - vn1)
  echo "state en $&e pd $&q: pump supply $&supply_ua uA, bias input $&bias_ua uA, vcp $&vp V, vcn $&vn V, vcm $&vm V"
  echo "state en $&e pd $&q: common mode $&cm_error_mv mV off vdd/2, vcp - vcn $&split_mv mV at 2 us and $&split_1us_mv mV at 1 us"
  destroy all
  let icase = icase + 1
end
.endc
.end
