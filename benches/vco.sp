* VCO band sweep testbench
.include $ROOT/spice/vco_ring.sp

.csparam vsup={vdd}

* supply, control level and band code
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.4
* the ring is held stopped through each operating point, which does not converge at ff_cold_high with it running
Ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0

* bias, with its other outputs into consumer diodes
Vpd pd 0 0
xbias pd iref iref_cp ib_int ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
.include benches/bias_loads.inc
xload1 iref_cp 0 bias_load
xload2 ib_pump 0 bias_load
xload3 ib_dacp 0 bias_load
xload4 ib_dacn 0 bias_load
xload5 ib_int2 0 bias_load

* oscillator and splitter
xvco vctrl band3 band2 band1 band0 en iref vout tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vout ckp ckn vdd 0 splitter

* quadrature input gates on out and tap2, with the mode off
xgatea vout 0 qa vdd 0 quad_gate
xgateb tap2 0 qb vdd 0 quad_gate

* first divider cell as at N = 24, where p0 = 0 makes it a plain divide-by-2
* Cells 2 to 4 load only this cell, and simulating them quadruples the run time,
* so 15 fF stands in for the clock input of cell 2 and 10 fF for the PFD and counter on fb.
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
Cdiv2 div2 0 15f
Cfb fb 0 10f

* first DCC integrator on ckp and ckn, its pump inputs held at their common mode
xint ckp ckn intp intn vcp vcn ib_int vdd 0 dcc_integrator
Vcp vcp 0 {0.885*vdd/1.8}
Vcn vcn 0 {0.885*vdd/1.8}

* start the ring from its stop state
.ic v(xvco.xcore.n1)=0 v(xvco.xcore.n2)={vdd} v(xvco.xcore.n3)={vdd}

.option method=trap
.control
set num_threads=1
let vlo = 0.4
let vhi = vsup - 0.4
let dv = (vhi - vlo) / 4
let nband = 16
let npoint = 5
let freq = vector(nband * npoint)
let failed = 0
let fguess = 100e6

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
  * The ring's frequency rises with vctrl in every band, so a band's range is set by its two ends.
  * The end bands are measured at all five points as well, for the gain at vmid.
  let pstep = npoint - 1
  if band = 0
    let pstep = 1
  end
  if band = nband - 1
    let pstep = 1
  end
  let point = 0
  while point < npoint
    let vcv = vlo + point * dv
    alter vctrl = $&vcv

    * size the run from the last frequency, retry on a short or coarse run
    * The ring runs within 0.1% of its final frequency from its second cycle after release,
    * so six cycles (an even number, as the divider loads alternate cycles unequally) are
    * timed from the third rising edge.
    let tries = 0
    let fnow = -1
    while tries < 4
      let tstep = 1 / (64 * fguess)
      let tstop = 2e-9 + 11 / fguess
      tran $&tstep $&tstop 0 $&tstep
      rusage tranpoints time
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(ckp)=$&vsup/2 rise=3
      meas tran t2 when v(ckp)=$&vsup/2 rise=9
      if t2 > t1
        if t1 > 0
          let fnow = 6 / (t2 - t1)
        end
      end
      if fnow < 0
        let fguess = fguess / 2
      else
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
      echo "band $&band vctrl $&vcv: no oscillation measured"
    else
      let fguess = fnow
      let freq[band * npoint + point] = fnow
      * the top end of a band runs 1.34 to 1.75 times as fast as its bottom end over the corners,
      * so its run is sized from that ratio rather than retried at a finer step
      if pstep > 1
        let fguess = 1.55 * fnow
      end
    end
    let point = point + pstep
  end
  let fguess = freq[band * npoint]
  let band = band + 1
end

* band edges, overlap and gain, only when every point oscillated
if failed > 0
  echo "vco bench: $&failed points did not oscillate, no figures printed"
else
  let fmin = vector(nband)
  let fmax = vector(nband)
  let band = 0
  while band < nband
    let lo = freq[band * npoint]
    let hi = freq[band * npoint + npoint - 1]
    let fmin[band] = lo
    let fmax[band] = hi
    let lomhz = lo / 1e6
    let himhz = hi / 1e6
    echo "f_b{$&band}_lo_mhz = $&lomhz"
    echo "f_b{$&band}_hi_mhz = $&himhz"
    let band = band + 1
  end

  * least overlap of neighbours, over the larger span
  let worst = 1e3
  let band = 0
  while band < nband - 1
    let span = fmax[band] - fmin[band]
    let span_next = fmax[band + 1] - fmin[band + 1]
    if span_next > span
      let span = span_next
    end
    let ov = 100 * (fmax[band] - fmin[band + 1]) / span
    if ov < worst
      let worst = ov
    end
    let band = band + 1
  end

  * gain at vmid from the neighbouring points
  let kvco_b0 = (freq[3] - freq[1]) / (2 * dv) / 1e6
  let kvco_b15 = (freq[15 * npoint + 3] - freq[15 * npoint + 1]) / (2 * dv) / 1e6
  let flow = freq[0] / 1e6
  let fhigh = freq[nband * npoint - 1] / 1e6
  echo "f_low_mhz = $&flow"
  echo "f_high_mhz = $&fhigh"
  echo "overlap_pct = $&worst"
  echo "kvco_b0_mhz_per_v = $&kvco_b0"
  echo "kvco_b15_mhz_per_v = $&kvco_b15"
end
.endc
.end
