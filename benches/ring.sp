* Ring core band edge testbench
.include $ROOT/spice/vco_ring.sp
.include $ROOT/spice/vco_bias.sp
.include $ROOT/spice/bias_cgm.sp
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/div_cell.sp
.include $ROOT/benches/bias_loads.inc

.csparam vsup={vdd}

* supply, top of the control range and band 15 for the first case
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vdd-0.4}
Vb3 band3 0 {vdd}
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}

* hold the ring stopped through the operating point
Ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})

* bias reference, its other outputs into consumer diodes
Vpd pd 0 0
xbias pd iref iref_cp ib_int ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
xload1 iref_cp 0 bias_load
xload2 ib_pump 0 bias_load
xload3 ib_dacp 0 bias_load
xload4 ib_dacn 0 bias_load
xload5 ib_int2 0 bias_load
xload6 ib_int 0 bias_load

* oscillator, splitter and first divider cell as at N = 24
* 15 fF stands in for the clock input of divider cell 2 and 10 fF for the PFD and counter on fb.
xvco vctrl band3 band2 band1 band0 en iref vout tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vout ckp ckn vdd 0 splitter
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
Cdiv2 div2 0 15f
Cfb fb 0 10f

* stand in for the gates of the first DCC integrator's clocked pair on ckp and ckn
Cint1 ckp 0 8f
Cint2 ckn 0 8f

.ic v(xvco.xcore.n1)=0 v(xvco.xcore.n2)={vdd} v(xvco.xcore.n3)={vdd}

.option method=trap itl1=300 itl2=200 itl4=50
.control
set num_threads=1

* band 15 at vdd - 0.4 V, then band 0 at 0.4 V, each settled 6 ns after the release and timed over
* ten cycles at 64 steps a cycle
* A run that holds fewer than eleven rising edges, or that ran much faster than its guess, is repeated
* from the frequency it saw, at most three times.
let fguess = 1.3e9
let fcase = vector(2)
let case = 0
while case < 2
  if case = 1
    alter vctrl = 0.4
    alter vb3 = 0
    alter vb2 = 0
    alter vb1 = 0
    alter vb0 = 0
    let fguess = 0.6e9
  end
  let fnow = -1
  let tries = 0
  while tries < 4
    let tstep = 1 / (64 * fguess)
    let tstop = 6e-9 + 12 / fguess
    tran $&tstep $&tstop 0 $&tstep
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when v(vout)=$&vsup/2 rise=1 td=6n
    meas tran t3 when v(vout)=$&vsup/2 rise=3 td=6n
    meas tran t2 when v(vout)=$&vsup/2 rise=11 td=6n
    let fnow = -1
    if t2 > t1
      if t1 > 0
        let fnow = 10 / (t2 - t1)
      end
    end
    if fnow > 0
      if fnow > 1.28 * fguess
        let fguess = fnow
        let fnow = -1
      else
        let tries = 4
      end
    else
      let fguess = fguess / 3
      if t3 > t1
        if t1 > 0
          let fguess = 0.9 * 2 / (t3 - t1)
        end
      end
    end
    let tries = tries + 1
  end
  let fcase[case] = fnow
  let case = case + 1
end

if fcase[0] > 0
  let fhigh = fcase[0] / 1e6
  echo "f_high_mhz = $&fhigh"
else
  echo "ring bench: ten cycles of out not found in band 15"
end
if fcase[1] > 0
  let flow = fcase[1] / 1e6
  echo "f_low_mhz = $&flow"
else
  echo "ring bench: ten cycles of out not found in band 0"
end
.endc
.end
