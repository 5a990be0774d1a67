* DCC duty adjust testbench
.include ../spice/dcc.sp

.include benches/dcc_adjust_drive.inc

* signed code from -15 to +15, 150 ns on the first code and 35 ns on each next one
Vdacp3 dacp3 0 pwl(0.000n 0 920.000n 0 920.100n {vdd})
Vdacp2 dacp2 0 pwl(0.000n 0 780.000n 0 780.100n {vdd} 920.000n {vdd} 920.100n 0 1060.000n 0
+ 1060.100n {vdd})
Vdacp1 dacp1 0 pwl(0.000n 0 710.000n 0 710.100n {vdd} 780.000n {vdd} 780.100n 0 850.000n 0
+ 850.100n {vdd} 920.000n {vdd} 920.100n 0 990.000n 0 990.100n {vdd} 1060.000n {vdd}
+ 1060.100n 0 1130.000n 0 1130.100n {vdd})
Vdacp0 dacp0 0 pwl(0.000n 0 675.000n 0 675.100n {vdd} 710.000n {vdd} 710.100n 0 745.000n 0
+ 745.100n {vdd} 780.000n {vdd} 780.100n 0 815.000n 0 815.100n {vdd} 850.000n {vdd}
+ 850.100n 0 885.000n 0 885.100n {vdd} 920.000n {vdd} 920.100n 0 955.000n 0
+ 955.100n {vdd} 990.000n {vdd} 990.100n 0 1025.000n 0 1025.100n {vdd} 1060.000n {vdd}
+ 1060.100n 0 1095.000n 0 1095.100n {vdd} 1130.000n {vdd} 1130.100n 0 1165.000n 0
+ 1165.100n {vdd})
Vdacn3 dacn3 0 pwl(0.000n {vdd} 395.000n {vdd} 395.100n 0)
Vdacn2 dacn2 0 pwl(0.000n {vdd} 255.000n {vdd} 255.100n 0 395.000n 0 395.100n {vdd} 535.000n {vdd}
+ 535.100n 0)
Vdacn1 dacn1 0 pwl(0.000n {vdd} 185.000n {vdd} 185.100n 0 255.000n 0 255.100n {vdd} 325.000n {vdd}
+ 325.100n 0 395.000n 0 395.100n {vdd} 465.000n {vdd} 465.100n 0 535.000n 0
+ 535.100n {vdd} 605.000n {vdd} 605.100n 0)
Vdacn0 dacn0 0 pwl(0.000n {vdd} 150.000n {vdd} 150.100n 0 185.000n 0 185.100n {vdd} 220.000n {vdd}
+ 220.100n 0 255.000n 0 255.100n {vdd} 290.000n {vdd} 290.100n 0 325.000n 0
+ 325.100n {vdd} 360.000n {vdd} 360.100n 0 395.000n 0 395.100n {vdd} 430.000n {vdd}
+ 430.100n 0 465.000n 0 465.100n {vdd} 500.000n {vdd} 500.100n 0 535.000n 0
+ 535.100n {vdd} 570.000n {vdd} 570.100n 0 605.000n 0 605.100n {vdd} 640.000n {vdd}
+ 640.100n 0)

.control
set num_threads=1
let first = 150e-9
let dwell = 35e-9
let p = 833.33e-12
let ncycles = 8
let tstop = first + 30 * dwell
let tstep = p / 50
tran $&tstep $&tstop 0 $&tstep

* duty over the last ncycles periods of each code; a missing crossing leaves -1
let low = -1
let highd = -1
let previous = -1
let stepmin = 100
let failed = 0
let icode = 0
while icode < 31
  let tend = first + icode * dwell - 0.5e-9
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
  let duty = -1
  if ok = 1
    let duty = 100 * high / (rlast - r1)
  end
  let code = icode - 15
  echo "code $&code: output duty $&duty %"

  * track the end codes and the smallest step
  if duty < 0
    let failed = 1
  end
  if icode = 0
    let low = duty
  end
  if icode = 30
    let highd = duty
  end
  if icode > 0
    let step = duty - previous
    if step < stepmin
      let stepmin = step
    end
  end
  let previous = duty
  let icode = icode + 1
end

* a stuck code fails all three figures
if failed = 1
  let low = 100
  let highd = 0
  let stepmin = -100
end
echo "duty_low_pct = $&low"
echo "duty_high_pct = $&highd"
echo "step_min_pct = $&stepmin"
.endc
.end
