* DCC duty correction testbench body
.param per=833.33p duty=0.5 edge=35p enable=1 vcp0=0.9 vcn0=0.9 hold=0
.csparam vh={vdd/2}
.csparam vsup={vdd}
.csparam mismatch_sample={MC_MM_SWITCH}

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {enable*vdd}

* complementary clocks through the splitter's source impedance
Vckp sp 0 pulse(0 {vdd} 0 {edge} {edge} {duty*per-edge} {per})
Vckn sn 0 pulse({vdd} 0 0 {edge} {edge} {duty*per-edge} {per})
Rckp sp ckp 300
Rckn sn ckn 300

* output spine
Cspine out 0 0.5p

* start the pump capacitors near their settled values
.ic v(xdut.vcp)={vcp0} v(xdut.vcn)={vcn0} v(xdut.xpump.s)={vdd/2}

* hold the pump's average of the pin at its start value until the chain has started
* The output stays at its operating-point level for about 1.6 ns, which pulled the average 0.18 V
* off and vcp - vcn 15 mV off at tt, and the case then took about 100 ns to come back.
Bhold xdut.xpump.s 0 i=(time < {hold} ? 0.01*(v(xdut.xpump.s) - {vdd/2}) : 0)

.option method=trap klu
.control
set num_threads=1

* cases: period, input duty, class (0 binding, 1 wide, 2 enable low, 3 start from vcp = vcn)
* with the longest run time of each, and the settled vcp - vcn at tt as a slope per unit of input duty below 50% and an offset
compose periods values 833.33e-12 833.33e-12 833.33e-12 1666.67e-12 1666.67e-12 1666.67e-12 833.33e-12 833.33e-12 1666.67e-12 1666.67e-12 833.33e-12 1666.67e-12
compose inputs values 0.40 0.50 0.60 0.40 0.50 0.60 0.35 0.65 0.35 0.65 0.50 0.40
compose classes values 0 0 0 0 0 0 1 1 1 1 2 3
compose settles values 150e-9 150e-9 150e-9 200e-9 200e-9 200e-9 150e-9 150e-9 200e-9 200e-9 100e-9 300e-9
compose slopes values 1.19 1.19 1.19 1.28 1.28 1.28 1.19 1.19 1.28 1.28 0 0
compose offsets values 0.013 0.013 0.013 0.010 0.010 0.010 0.013 0.013 0.010 0.010 0 0

* run the six binding cases alone for the drawn core and in a mismatch sample
* Only duty_correction and dcc_drift read the samples, so the wide, enable-low and start-up
* cases run at the nominal corners, where their own rows read them.
let ncases = length(periods)
if core_only = 1
  let ncases = 6
end
if mismatch_sample = 1
  let ncases = 6
end
echo "cases run: $&ncases"

* close of the binding and wide cases once settled: first check, checks apart, agreement of the
* three windows (a fifth of the 0.1% that dcc_drift allows)
let close_from = 60e-9
let close_every = 10e-9
let close_pct = 0.02

let worst = 0
let worst_wide = 0
let worst_drift = 0
let off_duty = -1
let ncycles = 8
let icase = 0
while icase < ncases
  let p = periods[icase]
  let din = inputs[icase]
  let cls = classes[icase]

  * preset the pump near its settled point, or apart for the enable-low case
  * The common mode settles near 0.92 V at tt and 1.8 V. From 0.885 V it took about 100 ns to
  * get there and moved the duty by 0.03% on the way, so the cases start from 0.915 V, scaled with vdd.
  let vmid = 0.915 * vsup / 1.8
  let split = 0.5 * (slopes[icase] * (0.5 - din) + offsets[icase])
  if cls = 2
    let split = 0.05
  end
  let vp0 = vmid + split
  let vn0 = vmid - split
  if cls = 3
    let vp0 = vsup / 2
    let vn0 = vsup / 2
  end
  let enb = 1
  if cls = 2
    let enb = 0
  end
  let hold_for = 0
  if cls < 2
    let hold_for = 5e-9
  end
  alterparam per = $&p
  alterparam duty = $&din
  alterparam enable = $&enb
  alterparam vcp0 = $&vp0
  alterparam vcn0 = $&vn0
  alterparam hold = $&hold_for
  reset

  * Run the binding and wide cases until the duty has settled: from close_from on, every
  * close_every the duty over the last ncycles periods is compared with the same window 10 and
  * 20 ns earlier, and the case closes once all three agree within close_pct. The middle window
  * keeps a turning point of the duty, where the two outer windows read alike, from closing it.
  * The case's run time in settles bounds it, so a case that does not settle ends there as before
  * and reports its drift. The enable-low and start-up cases run their whole time.
  let tstop = settles[icase] + (ncycles + 2) * p
  let tstep = p / 100
  let adaptive = 0
  if cls < 2
    let adaptive = 1
  end
  let tend = tstop
  if adaptive = 1
    let tend = close_from + (ncycles + 2) * p
    if tend > tstop
      let tend = tstop
    end
  end
  if tend < tstop
    stop when time > $&tend
  end
  tran $&tstep $&tstop 0 $&tstep
  let checks = 1

  * duty over the last ncycles periods before tend, and 10 and 20 ns earlier; a missing crossing leaves -1
  let measuring = 1
  while measuring = 1
    let window = 0
    let duty_a = -1
    let duty_b = -1
    let duty_c = -1
    while window < 3
      let tm = tend - (ncycles + 1.5) * p - window * 10e-9
      let ok = 1
      let r1 = -1
      meas tran r1 when v(out)=$&vh rise=1 td=$&tm
      let rlast = -1
      let nrise = ncycles + 1
      meas tran rlast when v(out)=$&vh rise=$&nrise td=$&tm
      if r1 < 0
        let ok = 0
      end
      if rlast < 0
        let ok = 0
      end
      let high = 0
      let k = 1
      while k <= ncycles
        let rk = -1
        let fk = -1
        meas tran rk when v(out)=$&vh rise=$&k td=$&tm
        meas tran fk when v(out)=$&vh fall=$&k td=$&r1
        if rk < 0
          let ok = 0
        end
        if fk < 0
          let ok = 0
        end
        let high = high + fk - rk
        let k = k + 1
      end
      if ok = 1
        if window = 0
          let duty_a = 100 * high / (rlast - r1)
        end
        if window = 1
          let duty_c = 100 * high / (rlast - r1)
        end
        if window = 2
          let duty_b = 100 * high / (rlast - r1)
        end
      end
      let window = window + 1
    end

    * close, or go on to the next check or to the bound
    let measuring = 0
    if tend < tstop
      let settled = 0
      if duty_a >= 0
        if duty_b >= 0
          if duty_c >= 0
            let settled = 1
            if abs(duty_a - duty_b) >= close_pct
              let settled = 0
            end
            if abs(duty_a - duty_c) >= close_pct
              let settled = 0
            end
            if abs(duty_c - duty_b) >= close_pct
              let settled = 0
            end
          end
        end
      end
      if settled = 0
        let tend = tend + close_every
        if tend > tstop
          let tend = tstop
        end
        delete all
        if tend < tstop
          stop when time > $&tend
        end
        resume
        let checks = checks + 1
        let measuring = 1
      end
    end
  end
  delete all
  let tclose = tend * 1e9
  echo "case run to $&tclose ns after $&checks checks"

  let dvend = v(xdut.vcp)[length(time) - 1] - v(xdut.vcn)[length(time) - 1]

  * a stuck output counts as 0 or 100 percent
  let error = 50
  if duty_a >= 0
    let error = abs(duty_a - 50)
  end
  let fmhz = 1e-6 / p
  let pin = 100 * din
  let drift = duty_a - duty_b
  if duty_a < 0
    let drift = 100
  end
  if duty_b < 0
    let drift = 100
  end
  echo "case $&fmhz MHz, input $&pin %, class $&cls: output duty $&duty_a %, change over the last 20 ns $&drift %, vcp - vcn $&dvend V"
  if abs(drift) > const.worst_drift
    let const.worst_drift = abs(drift)
  end

  * keep the output of the start-up case for the settling time
  if cls = 3
    write dcc_settle.raw v(out)
  end
  if cls = 0
    if error > const.worst
      let const.worst = error
    end
  end
  if cls = 1
    if error > const.worst_wide
      let const.worst_wide = error
    end
  end
  if cls = 2
    let const.off_duty = duty_a
    if duty_a < 0
      let const.off_duty = 0
    end
  end
  let icase = icase + 1
end

* print only the figures of the cases that ran
echo "duty_error_pct = $&worst"
if ncases > 6
  echo "duty_error_wide_pct = $&worst_wide"
  echo "off_duty_pct = $&off_duty"
end
echo "drift_pct = $&worst_drift"
.endc
