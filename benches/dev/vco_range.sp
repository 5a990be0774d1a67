* Oscillator fine range at one band

* development aid, no row reads it, run through vco_range.py
.include $ROOT/spice/bias_cgm.sp
.include $BIAS
.include $CORE
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/div_cell.sp
.include $ROOT/benches/bias_loads.inc

.param vdd=$VDD
.csparam vsup={vdd}

* supplies, the oscillator bias on its own
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vctrl vctrl 0 0.4
Ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vb3 band3 0 {vdd*$B3}
Vb2 band2 0 {vdd*$B2}
Vb1 band1 0 {vdd*$B1}
Vb0 band0 0 {vdd*$B0}

* bias reference, its other outputs into consumer diodes
Vpd pd 0 0
xref pd iref iref_cp ib_int ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
xload1 iref_cp 0 bias_load
xload2 ib_pump 0 bias_load
xload3 ib_dacp 0 bias_load
xload4 ib_dacn 0 bias_load
xload5 ib_int2 0 bias_load
xload6 ib_int 0 bias_load

* oscillator as in vco_ring, splitter and first divider cell
xbias vctrl en iref pb nb vddb 0 vco_bias
xcore pb nb band3 band2 band1 band0 en vout tap1 tap2 vdd 0 vco_core
xsplit vout ckp ckn vdd 0 splitter
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
Cdiv2 div2 0 15f
Cfb fb 0 10f
Cint1 ckp 0 8f
Cint2 ckn 0 8f

.ic v(xcore.n1)=0 v(xcore.n2)={vdd} v(xcore.n3)={vdd}

.option method=trap itl1=300 itl2=200 itl4=50
.control
set num_threads=1
save all @m.xbias.xmnd.msky130_fd_pr__nfet_01v8_lvt[id]
let vlist = vector(5)
let vlist[0] = $V0
let vlist[1] = $V1
let vlist[2] = $V2
let vlist[3] = $V3
let vlist[4] = $V4
let fguess = $FGUESS
let point = 0
while point < 5
  let vcv = vlist[point]
  alter vctrl = $&vcv

  * ten cycles after 4 ns, rerun once from the frequency seen
  let tries = 0
  let fnow = -1
  while tries < 3
    let tstep = 1 / (64 * fguess)
    let tstop = 4e-9 + 12 / fguess
    tran $&tstep $&tstop 0 $&tstep
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(vout)=$&vsup/2 rise=1 td=4n
    meas tran t2 when v(vout)=$&vsup/2 rise=11 td=4n
    let fnow = -1
    if t2 > t1
      if t1 > 0
        let fnow = 10 / (t2 - t1)
      end
    end
    if fnow < 0
      let fguess = fguess / 1.6
    else
      let tries = 3
    end
    let tries = tries + 1
  end
  meas tran ibias avg i(vddb) from=4n to=$&tstop
  meas tran imaster avg @m.xbias.xmnd.msky130_fd_pr__nfet_01v8_lvt[id] from=4n to=$&tstop
  let fmhz = fnow / 1e6
  let iua = -ibias * 1e6
  let imua = imaster * 1e6
  echo "point vctrl = $&vcv f_mhz = $&fmhz ibias_ua = $&iua imaster_ua = $&imua"
  if fnow > 0
    let fguess = fnow
  end
  let point = point + 1
end
.endc
.end
