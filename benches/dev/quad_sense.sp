* Quadrature sensor offset, pump rate, settling and power-down

* Development deck, read by no sign-off row. Run it through the bench entry quad_sense_dev, which
* supplies the corner's models, and with --samples 5 for the mismatch samples at tt.
.param per=833.33p delay=208.33p duty_i=0.5 duty_q=0.5 edge=50p enable=1 source=1 rhold=100 vqp0=0.9 vqn0=0.9
.csparam vsup={vdd}
.csparam mismatch_sample={MC_MM_SWITCH}

* supply the sensor on its own
Vdd vdd 0 {vdd}
Vdq vdq 0 {vdd}
Ven en 0 {enable*vdd}
Vqe quad_en 0 {source*vdd}
Vpd pd 0 0

* bias the quadrature outputs through quad_en, unused outputs into consumer diodes
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi
+ quad_en ibq_int1 ibq_int2 ibq_pump ibq_sense vdd 0 bias_cgm
.include ../bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load
xload3 ib_int1 0 bias_load
xload4 ib_int2 0 bias_load
xload5 ib_pump 0 bias_load
xload6 ib_dacp 0 bias_load
xload7 ib_dacn 0 bias_load
xload8 ibq_int1 0 bias_load
xload9 ibq_int2 0 bias_load
xload10 ibq_pump 0 bias_load

* drive out and outq through the output buffer's source impedance
Vis is 0 pulse(0 {vdd} 0 {edge} {edge} {duty_i*per-edge} {per})
Vqs qs 0 pulse(0 {vdd} {delay} {edge} {edge} {duty_q*per-edge} {per})
Ri is i 300
Rq qs q 300

* hold the sensor outputs at the midpoint, or free them when rhold is large
Vib ibq_sense ib 0
xdut i q en ib vqp vqn vdq 0 quad_sense
Rhp vqp hp {rhold}
Rhn vqn hn {rhold}
Vhp hp 0 {vdd/2}
Vhn hn 0 {vdd/2}

* start the latch reset, and the sums and their junctions near their settled values
* The sums settle with a time constant of about 45 ns, so a start away from their common mode
* (about 0.415 vdd at tt) or from the junctions' averages would still show after 100 ns. The
* latch outputs are taken as 0.07 of a period wider than the phase.
.param phase={delay/per} cm=0.415
.ic v(xdut.sb)={vdd} v(xdut.rb)=0 v(vqp)={vqp0} v(vqn)={vqn0}
+ v(xdut.sp)={vdd*(cm+(phase-0.25)/2)} v(xdut.sn)={vdd*(cm-(phase-0.25)/2)}
+ v(xdut.ja)={vdd*(phase+0.07+cm)/2} v(xdut.jd)={vdd*(phase+0.07+cm)/2}
+ v(xdut.jb)={vdd*(1.07-phase+cm)/2} v(xdut.jc)={vdd*(1.07-phase+cm)/2}
+ v(xdut.jh)={vdd*(1+cm)/2} v(xdut.jl1)={vdd*cm/2} v(xdut.jl2)={vdd*cm/2} v(xdut.jl3)={vdd*cm/2}

.option method=trap klu itl1=300 itl2=200 gminsteps=1 srcsteps=1
.control
set num_threads=1
let half = vsup / 2
let per = 833.33e-12
let tstep = per / 100
let settle = 150e-9
let window = 24 * per
let tstop = settle + 2 * window
let t1 = settle
let t2 = settle + window

* define every vector before the first run
* A vector that is first made after a run is lost at the next run.
compose duties_i values 0.50 0.45 0.55
compose duties_q values 0.50 0.55 0.45
compose degrees values 89 91
compose points values 60 75 89 91 105 120
compose far values 75 105 120
compose gains values 60 150
compose starts values (-0.4) (0) (-0.8)
compose finals values 0.4 0.4 0.4
let current = vector(2)
let rates = vector(6)
let offset_deg = 0
let current_na_per_deg = 0
let null_deg = 90
let on_power_uw = 0
let bias_ua = 0
let k = 0
let index = 0
let di = 0
let dq = 0
let dl = 0
let c0 = 0
let c1 = 0
let c0_nominal = 0
let c1_nominal = 0
let held = 0
let cap_pf = 0
let slew_60_v_per_us = 0
let rate_v_per_us_per_deg = 0
let drift_na = 0
let offset = 0
let gain = 0
let zero = 0
let gain_na = 0
let worst = 0
let worst_drift = 0
let ncases = 3
let icase = 0

* find the offset from the held outputs' current at 89 and 91 degrees, three duty pairs
if mismatch_sample = 1
  let ncases = 1
end
while icase < ncases
  let di = duties_i[icase]
  let dq = duties_q[icase]
  let k = 0
  while k < 2
    let dl = degrees[k] / 360 * per
    alterparam delay = $&dl
    alterparam duty_i = $&di
    alterparam duty_q = $&dq
    reset
    tran $&tstep $&tstop 0 $&tstep
    meas tran ipa avg i(Vhp) from=$&t1 to=$&t2
    meas tran ina avg i(Vhn) from=$&t1 to=$&t2
    meas tran ipb avg i(Vhp) from=$&t2 to=$&tstop
    meas tran inb avg i(Vhn) from=$&t2 to=$&tstop
    let current[k] = (ipb - inb) / 2
    let drift_na = 1e9 * abs((ipb - inb) - (ipa - ina)) / 2
    if drift_na > worst_drift
      let worst_drift = drift_na
    end
    if icase = 0
      if k = 1
        meas tran iddq avg i(Vdq) from=$&t2 to=$&tstop
        meas tran ibq avg i(Vib) from=$&t2 to=$&tstop
        let on_power_uw = -iddq * vsup * 1e6
        let bias_ua = ibq * 1e6
      end
    end
    let k = k + 1
  end
  let gain = (current[1] - current[0]) / (degrees[1] - degrees[0])
  let zero = degrees[0] - current[0] / gain
  let offset = zero - 90
  let gain_na = -gain * 1e9
  let c0 = current[0]
  let c1 = current[1]
  echo "case $&icase: duty i $&di q $&dq, currents $&c0 $&c1 A, offset $&offset deg, $&gain_na nA/deg"
  if abs(offset) > worst
    let worst = abs(offset)
  end
  if icase = 0
    let offset_deg = offset
    let current_na_per_deg = gain_na
    let null_deg = zero
    let c0_nominal = c0
    let c1_nominal = c1
  end
  let icase = icase + 1
end
let offset_worst_deg = worst
let drift_worst_na = worst_drift
print offset_deg offset_worst_deg current_na_per_deg drift_worst_na

if mismatch_sample = 0
  print on_power_uw bias_ua

  * find the capacitance from free outputs at 60 degrees against the held current there
  alterparam duty_i = 0.5
  alterparam duty_q = 0.5
  alterparam delay = 138.89e-12
  reset
  tran $&tstep $&tstop 0 $&tstep
  meas tran ipc avg i(Vhp) from=$&t2 to=$&tstop
  meas tran inc avg i(Vhn) from=$&t2 to=$&tstop
  let held = (ipc - inc) / 2
  alterparam rhold = 1e12
  reset
  tran $&tstep $&tstop 0 $&tstep
  meas tran vpa find v(vqp) at=$&t2
  meas tran vna find v(vqn) at=$&t2
  meas tran vpb find v(vqp) at=$&tstop
  meas tran vnb find v(vqn) at=$&tstop
  let slew_60_v_per_us = ((vpb - vnb) - (vpa - vna)) / window * 1e-6
  let cap_pf = 2 * held / (slew_60_v_per_us * 1e6) * 1e12
  let rate_v_per_us_per_deg = 2 * current_na_per_deg * 1e-9 / (cap_pf * 1e-12) * 1e-6
  print slew_60_v_per_us cap_pf rate_v_per_us_per_deg

  * measure the rate over the phase with the outputs held
  let rates[0] = slew_60_v_per_us
  alterparam rhold = 100
  let k = 0
  while k < 3
    let dl = far[k] / 360 * per
    alterparam delay = $&dl
    reset
    tran $&tstep $&tstop 0 $&tstep
    meas tran ipf avg i(Vhp) from=$&t2 to=$&tstop
    meas tran inf avg i(Vhn) from=$&t2 to=$&tstop
    let index = 3 + k
    if k = 0
      let index = 1
    end
    let rates[index] = (ipf - inf) / (cap_pf * 1e-12) * 1e-6
    let k = k + 1
  end
  let rates[2] = c0_nominal * 2 / (cap_pf * 1e-12) * 1e-6
  let rates[3] = c1_nominal * 2 / (cap_pf * 1e-12) * 1e-6
  let r0 = rates[0]
  let r1 = rates[1]
  let r2 = rates[2]
  let r3 = rates[3]
  let r4 = rates[4]
  let r5 = rates[5]
  echo "rate in V/us at 60 75 89 91 105 120 degrees: $&r0 $&r1 $&r2 $&r3 $&r4 $&r5"

  * settle the loop to within 1 degree by Euler steps through the rate curve
  * The interpolator is taken as linear over the steering range and flat outside it.
  let dt = 5e-9
  let ig = 0
  while ig < 2
    let kgain = gains[ig]
    let is = 0
    while is < 3
      let vd = starts[is]
      let vstart = starts[is]
      let vf = finals[is]
      let t = 0
      let last = 0
      while t < 3e-6
        let vclamp = vd
        if vclamp < -0.4
          let vclamp = -0.4
        end
        if vclamp > 0.4
          let vclamp = 0.4
        end
        let phase = null_deg + kgain * (vclamp - vf)
        let rate = rates[0]
        if phase >= points[5]
          let rate = rates[5]
        end
        let j = 0
        while j < 5
          if phase >= points[j]
            if phase < points[j + 1]
              let rate = rates[j] + (rates[j + 1] - rates[j]) * (phase - points[j]) / (points[j + 1] - points[j])
            end
          end
          let j = j + 1
        end
        if abs(phase - null_deg) > 1
          let last = t + dt
        end
        let vd = vd + rate * 1e6 * dt
        let t = t + dt
      end
      let settle_us = last * 1e6
      echo "settling at $&kgain deg/V from vqp - vqn = $&vstart V to $&vf V: $&settle_us us"
      let is = is + 1
    end
    let ig = ig + 1
  end

  * drop en with the source still on, i and q toggling and the outputs free from 0.3 V and vdd - 0.3 V
  alterparam enable = 0
  alterparam rhold = 1e12
  alterparam delay = 208.33e-12
  alterparam vqp0 = 0.3
  let vn0 = vsup - 0.3
  alterparam vqn0 = $&vn0
  reset
  tran $&tstep 200e-9 0 $&tstep
  meas tran iddoff avg i(Vdq) from=150e-9 to=200e-9
  meas tran iboff avg i(Vib) from=150e-9 to=200e-9
  meas tran vpoff find v(vqp) at=200e-9
  meas tran vnoff find v(vqn) at=200e-9
  meas tran vmoff find v(xdut.vmid) at=200e-9
  let off_power_uw = -iddoff * vsup * 1e6
  let off_bias_na = iboff * 1e9
  let off_split_mv = 1000 * (vpoff - vnoff)
  let off_mid_v = (vpoff + vnoff) / 2
  let off_mid_error_mv = 1000 * (off_mid_v - half)
  print off_power_uw off_bias_na off_split_mv off_mid_v off_mid_error_mv
end
rusage totcputime
.endc
.end
