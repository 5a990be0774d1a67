* Band order at the ladder's middle tap
.include $ROOT/spice/vco_ring.sp

.csparam vsup={vdd}

* supply and band code
Vdd vdd 0 {vdd}
* the ring is held stopped through each operating point, which does not converge at ff_cold_high with it running
Ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0

* bias, with its other outputs into consumer diodes, and vctrl on the middle ladder tap as in a preset
Vpd pd 0 0
xbias pd iref iref_cp ib_int ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
.include benches/bias_loads.inc
xload1 iref_cp 0 bias_load
xload2 ib_pump 0 bias_load
xload3 ib_dacp 0 bias_load
xload4 ib_dacn 0 bias_load
xload5 ib_int2 0 bias_load
Vctrl tap_mid vctrl 0

* oscillator, splitter and first divider cell as in the vco bench
xvco vctrl band3 band2 band1 band0 en iref vout tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vout ckp ckn vdd 0 splitter
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
Cdiv2 div2 0 15f
Cfb fb 0 10f
xint ckp ckn intp intn vcp vcn ib_int vdd 0 dcc_integrator
Vcp vcp 0 {0.885*vdd/1.8}
Vcn vcn 0 {0.885*vdd/1.8}

* start the ring from its stop state
.ic v(xvco.xcore.n1)=0 v(xvco.xcore.n2)={vdd} v(xvco.xcore.n3)={vdd}

.option method=trap
.option itl1=300 itl2=200 itl4=50 gminsteps=1 srcsteps=1
.control
set num_threads=1
let nband = 16
let freq = vector(nband)
let failed = 0
let fguess = 150e6

let band = 0
while band < nband
  let b3v = vsup * floor(band / 8)
  let b2v = vsup * (floor(band / 4) - 2 * floor(band / 8))
  let b1v = vsup * (floor(band / 2) - 2 * floor(band / 4))
  let b0v = vsup * (band - 2 * floor(band / 2))
  alter vb3 = $&b3v
  alter vb2 = $&b2v
  alter vb1 = $&b1v
  alter vb0 = $&b0v

  * The ring runs within 0.1% of its final frequency from its second cycle after release, so an
  * even number of cycles (the divider loads alternate cycles unequally) is timed from the third
  * rising edge. A guess below the band keeps at least 50 steps a cycle. A band slower than its
  * guess, as a wrong bit order gives, runs again for longer, and every run is first counted from
  * its third and fourth rising edges and its last, so that no measure comes up empty.
  let tries = 0
  let fnow = -1
  while tries < 4
    let tstep = 1 / (64 * fguess)
    let tstop = 2e-9 + 11 / fguess
    tran $&tstep $&tstop 0 $&tstep
    rusage tranpoints time
    meas tran t1 when v(ckp)=$&vsup/2 rise=3
    meas tran t2 when v(ckp)=$&vsup/2 rise=4
    meas tran tl when v(ckp)=$&vsup/2 rise=last
    let period = t2 - t1
    let cycles = 2 * floor(((tl - t1) / period + 0.5) / 2)
    let fnow = -1
    if cycles < 6
      let fguess = 0.9 / period
    else
      let last = 3 + cycles
      meas tran te when v(ckp)=$&vsup/2 rise=$&last
      let fnow = cycles / (te - t1)
      if fnow > 1.28 * fguess
        let fguess = fnow
        let fnow = -1
      else
        let tries = 4
      end
    end
    let tries = tries + 1
  end
  if fnow < 0
    let failed = failed + 1
    echo "band $&band: no oscillation measured"
  else
    let fguess = fnow
    let freq[band] = fnow
    let fmhz = fnow / 1e6
    echo "f_b{$&band}_mhz = $&fmhz"
  end
  let band = band + 1
end

* adjacent bands whose frequency does not rise with the code
if failed > 0
  echo "band order bench: $&failed bands did not oscillate, no figure printed"
else
  let errors = 0
  let band = 1
  while band < nband
    if freq[band] <= freq[band - 1]
      let errors = errors + 1
    end
    let band = band + 1
  end
  echo "band_order_errors = $&errors"
end
.endc
.end
