* Quadrature sensor offset, gain, power and slew

* Development bench: no sign-off row reads it. Run it through the bench entry quad_sense_dev,
* which supplies the corner's models and the mismatch samples.
.param per=833.33p delay=208.33p duty_i=0.5 duty_q=0.5 edge=35p enable=1 rhold=100 vqp0=0.9 vqn0=0.9
.csparam vsup={vdd}
.csparam mismatch_sample={MC_MM_SWITCH}

* supplies, the sensor on its own
Vdd vdd 0 {vdd}
Vdq vdq 0 {vdd}
Ven en 0 {enable*vdd}
Vpd pd 0 {(1-enable)*vdd}

* bias, its unused outputs into consumer diodes
* Its power-down input stands in for the switch that cuts ibias at its source with the mode off.
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi vdd 0 bias_cgm
.include ../bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load
xload3 ib_int1 0 bias_load
xload4 ib_int2 0 bias_load
xload5 ib_dacp 0 bias_load
xload6 ib_dacn 0 bias_load

* out and outq through the buffer's source impedance
Vis is 0 pulse(0 {vdd} 0 {edge} {edge} {duty_i*per-edge} {per})
Vqs qs 0 pulse(0 {vdd} {delay} {edge} {edge} {duty_q*per-edge} {per})
Ri is i 300
Rq qs q 300

* sensor with its outputs held, or free when rhold is large
Vib ib_pump ib 0
xdut i q en ib vqp vqn vdq 0 quad_sense
Rhp vqp hp {rhold}
Rhn vqn hn {rhold}
Vhp hp 0 {vdd/2}
Vhn hn 0 {vdd/2}

* start the averages and the pump near their settled values
.ic v(xdut.sp)={vdd/2} v(xdut.sn)={vdd/2} v(vqp)={vqp0} v(vqn)={vqn0}

.option method=trap klu itl1=300 itl2=200 srcsteps=20
.control
set num_threads=1
let half = vsup / 2
let settle = 80e-9
let nper = 40

* offset and gain: net differential current into the held outputs at three delays
* periods, duty of i and of q for each case
compose periods values 833.33e-12 833.33e-12 833.33e-12 1666.67e-12 1666.67e-12 1666.67e-12
compose duties_i values 0.50 0.45 0.55 0.50 0.45 0.55
compose duties_q values 0.50 0.55 0.45 0.50 0.55 0.45
compose degrees values 86 90 94
let ncases = length(periods)
if mismatch_sample = 1
  let ncases = 3
end
let worst = 0
let icase = 0
while icase < ncases
  let p = periods[icase]
  let di = duties_i[icase]
  let dq = duties_q[icase]
  let tstep = p / 100
  let tstop = settle + nper * p
  let t1 = tstop - nper * p
  let current = vector(3)
  let k = 0
  while k < 3
    let dl = degrees[k] / 360 * p
    alterparam per = $&p
    alterparam delay = $&dl
    alterparam duty_i = $&di
    alterparam duty_q = $&dq
    alterparam enable = 1
    alterparam rhold = 100
    reset
    tran $&tstep $&tstop 0 $&tstep
    meas tran ip avg i(Vhp) from=$&t1 to=$&tstop
    meas tran in avg i(Vhn) from=$&t1 to=$&tstop
    let current[k] = (ip - in) / 2
    if k = 1
      let pin_delay = -1
      meas tran ri when v(i)=$&half rise=1 td=$&t1
      meas tran rq when v(q)=$&half rise=1 td=$&ri
      let pin_delay = (rq - ri) / p * 360
    end
    let k = k + 1
  end

  * zero crossing between the bracketing delays, gain from the outer two
  let gain = (current[2] - current[0]) / (degrees[2] - degrees[0])
  let zero = degrees[1] - current[1] / gain
  if current[1] * current[0] < 0
    let zero = degrees[0] + (degrees[1] - degrees[0]) * current[0] / (current[0] - current[1])
  end
  if current[1] * current[2] < 0
    let zero = degrees[1] + (degrees[2] - degrees[1]) * current[1] / (current[1] - current[2])
  end
  let offset = zero - 90
  let fmhz = 1e-6 / p
  let gain_na = gain * 1e9
  let di_pct = 100 * di
  let dq_pct = 100 * dq
  echo "case $&icase: $&fmhz MHz, duty i $&di_pct% q $&dq_pct%, currents $&current[0] $&current[1] $&current[2] A, pin delay at 90: $&pin_delay deg"
  echo "case $&icase: offset $&offset deg, gain $&gain_na nA/deg"
  if abs(offset) > worst
    let worst = abs(offset)
  end
  if icase = 0
    print gain_na
    let offset_1200 = offset
    print offset_1200
  end
  if icase = 3
    let offset_600 = offset
    print offset_600
  end
  let icase = icase + 1
end
let offset_worst_deg = worst
print offset_worst_deg

if mismatch_sample = 0
  * power at 1200 MHz and 90 degrees, sensor supply and the ibias it takes
  alterparam per = 833.33e-12
  alterparam delay = 208.33e-12
  alterparam duty_i = 0.5
  alterparam duty_q = 0.5
  alterparam enable = 1
  alterparam rhold = 100
  reset
  tran 8.3333e-12 113.33e-9 0 8.3333e-12
  meas tran idd avg i(Vdq) from=80e-9 to=113.33e-9
  meas tran ibs avg i(Vib) from=80e-9 to=113.33e-9
  let power_uw = -idd * vsup * 1e6
  let bias_power_uw = ibs * vsup * 1e6
  print power_uw bias_power_uw

  * en low: i still toggling, q parked low, outputs free, bias off at its source
  alterparam enable = 0
  alterparam rhold = 1e12
  alterparam duty_q = 0
  reset
  tran 8.3333e-12 113.33e-9 0 8.3333e-12
  meas tran iddoff avg i(Vdq) from=80e-9 to=113.33e-9
  meas tran vpoff find v(vqp) at=113.33e-9
  meas tran vnoff find v(vqn) at=113.33e-9
  let off_power_uw = -iddoff * vsup * 1e6
  let off_split_mv = 1000 * (vpoff - vnoff)
  let off_mid_v = (vpoff + vnoff) / 2
  print off_power_uw off_split_mv off_mid_v

  * slew from a rail at 60 degrees, outputs free from vqp = 0.3 V and vqn = vdd - 0.3 V
  alterparam enable = 1
  alterparam duty_q = 0.5
  alterparam delay = 138.89e-12
  alterparam vqp0 = 0.3
  let vn0 = vsup - 0.3
  alterparam vqn0 = $&vn0
  reset
  tran 16.667e-12 800e-9 0 16.667e-12
  let t = 0
  while t <= 800e-9
    let tp = t
    if tp = 0
      let tp = 16.667e-12
    end
    meas tran vp find v(vqp) at=$&tp
    meas tran vn find v(vqn) at=$&tp
    let tns = t * 1e9
    echo "slew: $&tns ns vqp $&vp vqn $&vn"
    let t = t + 50e-9
  end
  meas tran va find v(vqp,vqn) at=100e-9
  meas tran vb find v(vqp,vqn) at=300e-9
  let slew_v_per_us = (vb - va) / 0.2
  print slew_v_per_us
end
rusage totcputime
.endc
.end
