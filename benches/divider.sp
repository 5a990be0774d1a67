* Divider ratio check, N = 8 to 31
.include $ROOT/spice/divider.sp

.param fin_ghz={vdd > 1.85 ? 3.2 : (vdd < 1.75 ? 1.96 : 2.43)}
.param tin={1n/fin_ghz}
.csparam fin_ghz={fin_ghz}
.csparam vsup={vdd}

* divider supply, on its own source for the power figure
Vdiv vddiv 0 {vdd}

* program pins, set by the control loop
Vp3 p3 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vext ext 0 0

* oscillator stand-in, 30 ps edges through 300 ohm
Vck cks 0 pulse(0 {vdd} {tin/4} 30p 30p {tin/2-30p} {tin})
Rck cks ckin 300

* divider, fb loaded by the PFD input and the logic's counter clock
xdiv ckin p3 p2 p1 p0 ext fb vddiv 0 divider
Cpfd fb 0 5f
Clogic fb 0 10f

* start one input edge before an fb edge, so the first period is a full chain cycle
.ic v(xdiv.xcell1.a)={vdd} v(xdiv.xcell1.m)=0
.ic v(xdiv.xcell2.a)=0 v(xdiv.xcell2.m)={vdd} v(xdiv.xcell2.xa)=0 v(xdiv.xcell2.ya)={vdd} v(xdiv.xcell2.ym)=0
.ic v(xdiv.xcell3.a)=0 v(xdiv.xcell3.m)={vdd}
.ic v(xdiv.xcell4.a)=0 v(xdiv.xcell4.m)={vdd}

.option method=trap
.control
set num_threads=1
let errors = 0
let checked = 0
let fb_width_ps = -1
let tcyc = 1e-9/fin_ghz
let tmax = tcyc/50
let half = 0.5*vsup
let n = 8
while n < 32

  * set the program pins for this ratio
  let extbit = n lt 16
  let prog = n - 16 + 8*extbit
  let b0 = prog - 2*floor(prog/2)
  let b1 = floor(prog/2) - 2*floor(prog/4)
  let b2 = floor(prog/4) - 2*floor(prog/8)
  let b3 = floor(prog/8) - 2*floor(prog/16)
  let v0 = b0*vsup
  let v1 = b1*vsup
  let v2 = b2*vsup
  let v3 = b3*vsup
  let ve = extbit*vsup
  alter vp0 = $&v0
  alter vp1 = $&v1
  alter vp2 = $&v2
  alter vp3 = $&v3
  alter vext = $&ve

  * run one cycle to the first edge and two chain cycles
  let tstop = (2*n + 2)*tcyc
  tran $&tmax $&tstop 0 $&tmax

  * time three rising fb edges, a failed measure keeps -1
  let e1 = -1
  let e2 = -1
  let e3 = -1
  meas tran e1 when v(fb)=$&half rise=1
  meas tran e2 when v(fb)=$&half rise=2
  meas tran e3 when v(fb)=$&half rise=3

  * check every period against N
  let r1 = (e2 - e1)/tcyc
  let r2 = (e3 - e2)/tcyc
  let bad = 0
  if (e1 < 0) | (e2 < 0) | (e3 < 0)
    let bad = 1
  end
  if (abs(r1 - n) > 0.25) | (abs(r2 - n) > 0.25)
    let bad = 1
  end
  echo ratio $&n: first edge $&e1 s, periods $&r1 and $&r2 input cycles, wrong $&bad
  let errors = errors + bad
  let checked = checked + 1

  * pulse width at N = 24
  if n = 24
    let w1 = -1
    meas tran w1 trig v(fb) val=$&half rise=1 targ v(fb) val=$&half fall=1
    let fb_width_ps = w1*1e12
  end
  destroy all
  let n = n + 1
end

* chain power at N = 24 with a 1200 MHz input
let tcyc = 1/1.2e9
let tmax = tcyc/50
let td = tcyc/4
let tw = tcyc/2 - 30e-12
alter @vck[pulse] = [ 0 $&vsup $&td 30e-12 30e-12 $&tw $&tcyc ]
alter vp3 = $&vsup
alter vp2 = 0
alter vp1 = 0
alter vp0 = 0
alter vext = 0
let tstop = 52*tcyc
tran $&tmax $&tstop 0 $&tmax
let e1 = -1
let e2 = -1
meas tran e1 when v(fb)=$&half rise=1
meas tran e2 when v(fb)=$&half rise=2
let chain_power_mw_1200 = -1
if (e1 > 0) & (e2 > e1)
  meas tran idiv avg i(vdiv) from=$&e1 to=$&e2
  let chain_power_mw_1200 = -idiv*vsup*1e3
else
  echo power window missing
end

echo ratio_errors = $&errors
echo n_checked = $&checked
echo fb_width_ps = $&fb_width_ps
echo chain_power_mw_1200 = $&chain_power_mw_1200
.endc
.end
