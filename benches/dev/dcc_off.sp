* DCC correction-off case alone

* Development aid only: prints vcp, vcn and their common mode through the enable-low case
* of the dcc bench. No sign-off row reads this deck.
.include ../../spice/dcc.sp
.param per=833.33p duty=0.5 edge=35p
.csparam vsup={vdd}
.csparam vh={vdd/2}

* bias, its V/R outputs into consumer diodes
Vpd pd 0 0
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
.include ../bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load

* corrector at code 0, correction off, powered, buffer enabled
xdut ckp ckn en 0 vdd 0 0 0 0 0 0 0 0 ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd 0 dcc

* supply, enable and clocks as in the dcc bench
Vdd vdd 0 {vdd}
Ven en 0 0
Vckp sp 0 pulse(0 {vdd} 0 {edge} {edge} {duty*per-edge} {per})
Vckn sn 0 pulse({vdd} 0 0 {edge} {edge} {duty*per-edge} {per})
Rckp sp ckp 300
Rckn sn ckn 300
Cspine out 0 0.5p

* start 100 mV apart about the enabled loop's common mode
.ic v(xdut.vcp)={0.885*vdd/1.8 + 0.05} v(xdut.vcn)={0.885*vdd/1.8 - 0.05} v(xdut.xpump.s)={vdd/2}

.option method=trap
.control
set num_threads=1
let p = 833.33e-12
let tstop = 100e-9 + 10 * p
let tstep = p / 100
tran $&tstep $&tstop 0 $&tstep

* nodes every 10 ns
let t = 0
while t <= 100e-9
  let tp = t
  if tp = 0
    let tp = tstep
  end
  meas tran vp find v(xdut.vcp) at=$&tp
  meas tran vn find v(xdut.vcn) at=$&tp
  meas tran vr find v(xdut.xpump.vcm) at=$&tp
  meas tran vu find v(xdut.xpump.upper) at=$&tp
  meas tran vl find v(xdut.xpump.lower) at=$&tp
  meas tran vb find v(xdut.xpump.pb) at=$&tp
  let cm = (vp + vn) / 2
  let dv = vp - vn
  let tns = t * 1e9
  echo "t $&tns ns: vcp $&vp vcn $&vn cm $&cm dv $&dv vcm $&vr upper $&vu lower $&vl pb $&vb"
  let t = t + 10e-9
end

* duty over 8 cycles in each 20 ns window
let w = 0
while w < 5
  let tm = tstop - 9.5 * p - w * 20e-9
  meas tran r1 when v(out)=$&vh rise=1 td=$&tm
  meas tran r9 when v(out)=$&vh rise=9 td=$&tm
  let high = 0
  let k = 1
  while k <= 8
    meas tran rk when v(out)=$&vh rise=$&k td=$&tm
    meas tran fk when v(out)=$&vh fall=$&k td=$&r1
    let high = high + fk - rk
    let k = k + 1
  end
  let d = 100 * high / (r9 - r1)
  let tns = tm * 1e9
  echo "window at $&tns ns: duty $&d %"
  let w = w + 1
end
meas tran ivdd avg i(Vdd) from=80e-9 to=$&tstop
.endc
.end
