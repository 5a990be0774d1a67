* Ring core top band testbench
.include $ROOT/spice/vco_ring.sp
.include $ROOT/spice/vco_bias.sp
.include $ROOT/spice/bias_cgm.sp
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/div_cell.sp
.include $ROOT/benches/bias_loads.inc

.csparam vsup={vdd}

* supply, top of the control range and band 15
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

* settle 6 ns after the release, then ten cycles at 64 steps a cycle
* A run whose tenth cycle falls past the stop time is repeated once from the frequency it saw.
let fguess = 1.3e9
let fhigh = -1
let tries = 0
while tries < 2
  let tstep = 1 / (64 * fguess)
  let tstop = 6e-9 + 12 / fguess
  tran $&tstep $&tstop 0 $&tstep
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when v(vout)=$&vsup/2 rise=1 td=6n
  meas tran t3 when v(vout)=$&vsup/2 rise=3 td=6n
  meas tran t2 when v(vout)=$&vsup/2 rise=11 td=6n
  if t2 > t1
    if t1 > 0
      let fhigh = 10 / (t2 - t1) / 1e6
      let tries = 2
    end
  end
  if fhigh < 0
    if t3 > t1
      if t1 > 0
        let fguess = 0.9 * 2 / (t3 - t1)
      end
    end
  end
  let tries = tries + 1
end
if fhigh > 0
  echo "f_high_mhz = $&fhigh"
else
  echo "ring bench: ten cycles of out not found"
end
.endc
.end
