* Static phase offset testbench: PFD and pump balance point at codes 1 to 5

.csparam vsup={vdd}

* supply and pump enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpd pd 0 0

* pump code bits, set by the control block
Vb3 icp3 0 0
Vb2 icp2 0 0
Vb1 icp1 0 0
Vb0 icp0 0 {vdd}

* bias, with its unused outputs into consumer diodes
.include benches/bias_loads.inc
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi 0 0 0 0 0 vdd 0 bias_cgm
xload1 iref_vco 0 bias_load
xload2 ib_int1 0 bias_load
xload3 ib_int2 0 bias_load
xload4 ib_pump 0 bias_load
xload5 ib_dacp 0 bias_load
xload6 ib_dacn 0 bias_load

* ref and fb through 50 ohm into a reference buffer each, 0.2 ns edges, 20 ns period
* The control block moves the fb edge by altering Vfs.
Vrs rs 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
Vfs fs 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
Rrs rs ri 50
Rfs fs fi 50
xrefbuf ri ref vdd 0 refbuf
xfbbuf fi fb vdd 0 refbuf

* reset held through the operating point and released at 1 ns
Vrst rst 0 pulse({vdd} 0 1n 0.1n 0.1n 1 2)

* detector and pump, vctrl held at vdd/2 in place of the 22 pF filter
xpfd ref fb rst up upb dn dnb inwin vdd 0 pfd
Cw inwin 0 3f $ one logic flip-flop
xcp up upb dn dnb en icp3 icp2 icp1 icp0 iref_cp vctrl vdd 0 cp
Vctrl vctrl 0 {vdd/2}

* Leave gminsteps at its default. Setting it selects the old gmin stepping, which fails here, and the transient
* operating point that follows left bias_cgm in its low-current state at ff_cold_high.
.option method=trap itl1=300 itl2=200 itl4=50 srcsteps=20
.save v(ref) v(fb) i(Vctrl)
.control
set num_threads=1
let half = vsup/2
set failed = 0

foreach code 1 2 3 4 5
  let b0v = vsup * ($code - 2*floor($code/2))
  let b1v = vsup * (floor($code/2) - 2*floor($code/4))
  let b2v = vsup * (floor($code/4) - 2*floor($code/8))
  alter Vb0 dc = $&b0v
  alter Vb1 dc = $&b1v
  alter Vb2 dc = $&b2v
  set found = 0

  * integrate the pump charge over the first reference cycle, fb 30 ps early and 30 ps late
  * The operating point with the detector in reset is the pump's idle state, so the first cycle is close to settled.
  * In a check at codes 1 and 5, the second cycle differed by 1.5 ps or less.
  * The 5 ps step is needed, because a 10 ps step moved the code 1 offset by 3 ps.
  foreach side 1 2
    let lag = 60e-12*$side - 90e-12
    let tfs = 5e-9 + lag
    alter @Vfs[pulse] = [ 0 $&vsup $&tfs 0.2e-9 0.2e-9 9.8e-9 20e-9 ]
    tran 2p 23n 0 5p
    let tref = 0
    let tfb = 0
    let charge = 1
    meas tran tref when v(ref)=$&half rise=1
    meas tran tfb when v(fb)=$&half rise=1
    meas tran charge integ i(Vctrl) from=3n to=23n
    let skew = tfb - tref
    if (tref > 3n) & (abs(skew - lag) < 20p) & (abs(charge) < 1p)
      set skew{$side} = "$&skew"
      set charge{$side} = "$&charge"
      let count = $found + 1
      set found = "$&count"
      let charge_fc = charge*1e15
      let skew_ps = skew*1e12
      echo offset bench: code $code, fb lag $&skew_ps ps, charge $&charge_fc fC
    else
      echo offset bench: code $code, fb lag $&lag s: a measure is missing
    end
  end

  * interpolate the fb lag of zero charge, positive when fb lags
  if $found = 2
    let s1 = $skew1
    let s2 = $skew2
    let q1 = $charge1
    let q2 = $charge2
    let slope = (q2 - q1)/(s2 - s1)
    let slope_ua = slope*1e6
    if slope > 4e-6*$code
      let offset_ps = (s1 - q1*(s2 - s1)/(q2 - q1))*1e12
      set offset{$code} = "$&offset_ps"
      echo offset bench: code $code, pump current from the charge slope $&slope_ua uA, offset $&offset_ps ps
    else
      echo offset bench: code $code, the charge rises by only $&slope_ua uA with the fb lag, so the pump is not running
      let count = $failed + 1
      set failed = "$&count"
    end
  else
    let count = $failed + 1
    set failed = "$&count"
  end
end

* print the figures only when every code gave an offset
if $failed > 0
  echo offset bench: $failed codes without an offset, no figures printed
else
  echo offset_code1_ps = $offset1
  echo offset_code2_ps = $offset2
  echo offset_code3_ps = $offset3
  echo offset_code4_ps = $offset4
  echo offset_code5_ps = $offset5
  let code1_offset_ps = abs($offset1)
  let trim_offset_ps = abs($offset2)
  if abs($offset3) > trim_offset_ps
    let trim_offset_ps = abs($offset3)
  end
  if abs($offset4) > trim_offset_ps
    let trim_offset_ps = abs($offset4)
  end
  if abs($offset5) > trim_offset_ps
    let trim_offset_ps = abs($offset5)
  end
  echo code1_offset_ps = $&code1_offset_ps
  echo trim_offset_ps = $&trim_offset_ps
end
.endc
.end
