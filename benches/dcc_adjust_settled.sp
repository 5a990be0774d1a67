* DCC duty adjust testbench, each code held until its duty settles, at a fine time step
* At ss, 1.71 V and -40 C the trapezoidal integration of the duty loop rings at a step of a fiftieth
* of a cycle (16.7 ps), so the dcc_adjust deck's 35 ns readings sample a swing of about 1%. At 5 ps
* a held code's duty settles, and halving the step again moves it by a few hundredths of a percent.
* A run steps six codes from first (a parameter, -15 to 10), so that the 31 codes run as six runs side
* by side, each adjacent pair of codes in one of them.
.include ../spice/dcc.sp

.include benches/dcc_adjust_drive.inc
.csparam first_code={first}

* the code, set from the control section
Vdacp3 dacp3 0 0
Vdacp2 dacp2 0 0
Vdacp1 dacp1 0 0
Vdacp0 dacp0 0 0
Vdacn3 dacn3 0 0
Vdacn2 dacn2 0 0
Vdacn1 dacn1 0 0
Vdacn0 dacn0 0 0

.control
set num_threads=1
let p = 833.33e-12
let tstep = 5e-12
let ncycles = 8
let ncodes = 6
if first_code + ncodes - 1 > 15
  let ncodes = 16 - first_code
end
* the duty over the last ncycles periods is read every window; a code is settled when three readings
* in a row lie within tol of each other, and is held for at most nfirst (the first code) or nnext windows
* Two readings alike can straddle a turning point of the duty, which the loop overshoots once.
* The first reading comes 60 ns after the start: the output starts to toggle after about 32 ns.
let window = 20e-9
let tfirst = 60e-9
let tol = 0.005
let nfirst = 60
let nnext = 30
let nstops = nfirst + (ncodes - 1) * nnext
let tstop = tfirst + nstops * window
let k = 1
while k <= nstops
  let ts = tfirst + (k - 1) * window
  stop when time = $&ts
  let k = k + 1
end
save v(out)

let dfirst = -1
let dlast = -1
let previous = -1
let stepmin = 100
let failed = 0
let unsettled = 0
let longest = 0
let icode = 0
let nread = 0
let last = -1
let last2 = -1
let since = 0
let setcode = 1
let started = 0
let k = 1
while k <= nstops
  * set the code: its magnitude's bits on the negative or positive DAC
  if setcode = 1
    let code = first_code + icode
    let mag = abs(code)
    let b3 = floor(mag / 8)
    let b2 = floor((mag - 8 * b3) / 4)
    let b1 = floor((mag - 8 * b3 - 4 * b2) / 2)
    let b0 = mag - 8 * b3 - 4 * b2 - 2 * b1
    let vp3 = 0
    let vp2 = 0
    let vp1 = 0
    let vp0 = 0
    let vn3 = 0
    let vn2 = 0
    let vn1 = 0
    let vn0 = 0
    if code < 0
      let vn3 = b3 * vsup
      let vn2 = b2 * vsup
      let vn1 = b1 * vsup
      let vn0 = b0 * vsup
    else
      let vp3 = b3 * vsup
      let vp2 = b2 * vsup
      let vp1 = b1 * vsup
      let vp0 = b0 * vsup
    end
    alter vdacp3 dc = $&vp3
    alter vdacp2 dc = $&vp2
    alter vdacp1 dc = $&vp1
    alter vdacp0 dc = $&vp0
    alter vdacn3 dc = $&vn3
    alter vdacn2 dc = $&vn2
    alter vdacn1 dc = $&vn1
    alter vdacn0 dc = $&vn0
    let setcode = 0
  end

  * run to the next stop
  if started = 0
    tran $&tstep $&tstop 0 $&tstep
    let started = 1
  else
    resume
  end

  * duty over the last ncycles periods before this stop; a missing crossing leaves -1
  let now = tfirst + (k - 1) * window
  let tend = now - 0.5e-9
  let tm = tend - (ncycles + 1.5) * p
  let ok = 1
  let r1 = -1
  let rlast = -1
  let nrise = ncycles + 1
  meas tran r1 when v(out)=$&vh rise=1 td=$&tm
  meas tran rlast when v(out)=$&vh rise=$&nrise td=$&tm
  if r1 < 0
    let ok = 0
  end
  if rlast < 0
    let ok = 0
  end
  let high = 0
  let j = 1
  while j <= ncycles
    let rj = -1
    let fj = -1
    meas tran rj when v(out)=$&vh rise=$&j td=$&tm
    meas tran fj when v(out)=$&vh fall=$&j td=$&r1
    if rj < 0
      let ok = 0
    end
    if fj < 0
      let ok = 0
    end
    let high = high + fj - rj
    let j = j + 1
  end
  let duty = -1
  if ok = 1
    let duty = 100 * high / (rlast - r1)
  end
  let nread = nread + 1

  * settled, or held as long as it may be
  let limit = nnext
  if icode = 0
    let limit = nfirst
  end
  let settled = 0
  * from the third reading of a code, last and last2 are its own; a reading of -1 never agrees
  if nread >= 3
    if duty >= 0
      let agree = (abs(duty - last) <= tol) + (abs(duty - last2) <= tol) + (abs(last - last2) <= tol)
      if agree = 3
        let settled = 1
      end
    end
  end
  let last2 = last
  let last = duty
  let done = settled + (nread >= limit)
  if done > 0
    let code = first_code + icode
    let held = (now - since) * 1e9
    echo "code $&code: output duty $&duty % after $&held ns"
    if settled = 0
      let unsettled = unsettled + 1
    end
    if duty < 0
      let failed = 1
    end
    if held > longest
      let longest = held
    end
    if icode = 0
      let dfirst = duty
    end
    if icode > 0
      let step = duty - previous
      if step < stepmin
        let stepmin = step
      end
    end
    let dlast = duty
    let previous = duty
    let icode = icode + 1
    if icode = ncodes
      break
    end
    let nread = 0
    let last = -1
    let last2 = -1
    let since = now
    let setcode = 1
  end
  let k = k + 1
end

* a code that never settled or lost its crossings fails all three figures
if icode < ncodes
  let failed = 1
end
if unsettled > 0
  let failed = 1
end
echo "unsettled_codes = $&unsettled"
echo "longest_hold_ns = $&longest"
if failed = 1
  let dfirst = 100
  let dlast = 0
  let stepmin = -100
end
echo "duty_first_pct = $&dfirst"
echo "duty_last_pct = $&dlast"
echo "step_min_pct = $&stepmin"
.endc
.end
