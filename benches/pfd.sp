* PFD testbench: reset pulse, pulse widths and in-window flag

* supplies, the zero-error copy has its own to measure its power
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddb vddb 0 {vdd}
Vrst rsthi 0 {vdd}

* reset held through the operating point and released at 1 ns
Vrel rst 0 pulse({vdd} 0 1n 0.1n 0.1n 1 2)

* ref and fb through 50 ohm into a reference buffer each, 0.2 ns edges, 20 ns period
* copy 0 zero error, 1 fb lags 200 ps, 2 and 3 fb leads and lags 0.5 ns, 4 and 5 by 5 ns, 6 held in reset
.param tref=6n
Vr0 rs0 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vf0 fs0 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vr1 rs1 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vf1 fs1 0 pulse(0 {vdd} {tref+0.2n} 0.2n 0.2n 9.8n 20n)
Vr2 rs2 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vf2 fs2 0 pulse(0 {vdd} {tref-0.5n} 0.2n 0.2n 9.8n 20n)
Vr3 rs3 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vf3 fs3 0 pulse(0 {vdd} {tref+0.5n} 0.2n 0.2n 9.8n 20n)
Vr4 rs4 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vf4 fs4 0 pulse(0 {vdd} {tref-5n} 0.2n 0.2n 9.8n 20n)
Vr5 rs5 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vf5 fs5 0 pulse(0 {vdd} {tref+5n} 0.2n 0.2n 9.8n 20n)
Vr6 rs6 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)
Vf6 fs6 0 pulse(0 {vdd} {tref} 0.2n 0.2n 9.8n 20n)

Rr0 rs0 ri0 50
Rf0 fs0 fi0 50
Rr1 rs1 ri1 50
Rf1 fs1 fi1 50
Rr2 rs2 ri2 50
Rf2 fs2 fi2 50
Rr3 rs3 ri3 50
Rf3 fs3 fi3 50
Rr4 rs4 ri4 50
Rf4 fs4 fi4 50
Rr5 rs5 ri5 50
Rf5 fs5 fi5 50
Rr6 rs6 ri6 50
Rf6 fs6 fi6 50

Xrb0 ri0 ref0 vddb 0 refbuf
Xfb0 fi0 fb0 vdd 0 refbuf
Xrb1 ri1 ref1 vdd 0 refbuf
Xfb1 fi1 fb1 vdd 0 refbuf
Xrb2 ri2 ref2 vdd 0 refbuf
Xfb2 fi2 fb2 vdd 0 refbuf
Xrb3 ri3 ref3 vdd 0 refbuf
Xfb3 fi3 fb3 vdd 0 refbuf
Xrb4 ri4 ref4 vdd 0 refbuf
Xfb4 fi4 fb4 vdd 0 refbuf
Xrb5 ri5 ref5 vdd 0 refbuf
Xfb5 fi5 fb5 vdd 0 refbuf
Xrb6 ri6 ref6 vdd 0 refbuf
Xfb6 fi6 fb6 vdd 0 refbuf

* fb net load
Cfb0 fb0 0 5f
Cfb1 fb1 0 5f
Cfb2 fb2 0 5f
Cfb3 fb3 0 5f
Cfb4 fb4 0 5f
Cfb5 fb5 0 5f
Cfb6 fb6 0 5f

* detectors under test
Xpfd0 ref0 fb0 rst up0 upb0 dn0 dnb0 inwin0 vddp 0 pfd
Xpfd1 ref1 fb1 rst up1 upb1 dn1 dnb1 inwin1 vdd 0 pfd
Xpfd2 ref2 fb2 rst up2 upb2 dn2 dnb2 inwin2 vdd 0 pfd
Xpfd3 ref3 fb3 rst up3 upb3 dn3 dnb3 inwin3 vdd 0 pfd
Xpfd4 ref4 fb4 rst up4 upb4 dn4 dnb4 inwin4 vdd 0 pfd
Xpfd5 ref5 fb5 rst up5 upb5 dn5 dnb5 inwin5 vdd 0 pfd
Xpfd6 ref6 fb6 rsthi up6 upb6 dn6 dnb6 inwin6 vdd 0 pfd

* inwin drives one logic flip-flop
Cw0 inwin0 0 3f
Cw1 inwin1 0 3f
Cw2 inwin2 0 3f
Cw3 inwin3 0 3f
Cw4 inwin4 0 3f
Cw5 inwin5 0 3f
Cw6 inwin6 0 3f

* pump load at code 5 on the zero-error copy, out held at vdd/2 as by the loop filter
Vcp vcp 0 {vdd/2}
Xcp0 up0 upb0 dn0 dnb0 vdd 0 vdd 0 vdd ib0 vcp vdd 0 cp

* pump bias, with its unused outputs into consumer diodes
.include benches/bias_loads.inc
Vpd pd 0 0
xbias pd iref_vco ib0 ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi 0 0 0 0 0 vdd 0 bias_cgm
xload1 iref_vco 0 bias_load
xload2 ib_int1 0 bias_load
xload3 ib_int2 0 bias_load
xload4 ib_pump 0 bias_load
xload5 ib_dacp 0 bias_load
xload6 ib_dacn 0 bias_load

* the other copies carry the pump switch gate capacitance as lumped loads to save run time
Cu1 up1 0 20f
Cub1 upb1 0 20f
Cd1 dn1 0 8f
Cdb1 dnb1 0 8f
Cu2 up2 0 20f
Cub2 upb2 0 20f
Cd2 dn2 0 8f
Cdb2 dnb2 0 8f
Cu3 up3 0 20f
Cub3 upb3 0 20f
Cd3 dn3 0 8f
Cdb3 dnb3 0 8f
Cu4 up4 0 20f
Cub4 upb4 0 20f
Cd4 dn4 0 8f
Cdb4 dnb4 0 8f
Cu5 up5 0 20f
Cub5 upb5 0 20f
Cd5 dn5 0 8f
Cdb5 dnb5 0 8f
Cu6 up6 0 20f
Cub6 upb6 0 20f
Cd6 dn6 0 8f
Cdb6 dnb6 0 8f

.option method=trap
.save v(vdd) v(ref0) v(fb0) v(up0) v(dn0) v(upb0) v(dnb0) v(upb1) v(dn1) v(xpfd0.rck) v(xpfd0.fck)
.save v(inwin0) v(inwin2) v(inwin3) v(inwin4) v(inwin5) v(up6) v(dn6) v(inwin6) i(Vddp) i(Vddb)
.control
set num_threads=1
tran 5p 130n 0 20p

let half = 0.5*v(vdd)[0]
let fails = 0

* pump current windows: up while upb is low, dn while dn is high
* measure their overlap at zero phase error, sixth cycle
meas tran tur when v(upb0)=$&half fall=1 td=100n
meas tran tuf when v(upb0)=$&half rise=1 td=100n
meas tran tdr when v(dn0)=$&half rise=1 td=100n
meas tran tdf when v(dn0)=$&half fall=1 td=100n
if (tur > 100n) & (tuf > tur) & (tdr > 100n) & (tdf > tdr)
  let late_rise = tur
  if tdr > tur
    let late_rise = tdr
  end
  let early_fall = tuf
  if tdf < tuf
    let early_fall = tdf
  end
  let reset_pulse_ps = (early_fall - late_rise)*1e12
  echo reset_pulse_ps = $&reset_pulse_ps
else
  echo reset pulse measure missing
  let fails = fails + 1
end

* measure the windows with fb 200 ps late
meas tran tur1 when v(upb1)=$&half fall=1 td=100n
meas tran tuf1 when v(upb1)=$&half rise=1 td=100n
meas tran tdr1 when v(dn1)=$&half rise=1 td=100n
meas tran tdf1 when v(dn1)=$&half fall=1 td=100n
if (tur1 > 100n) & (tuf1 > tur1) & (tdr1 > 100n) & (tdf1 > tdr1)
  let up_width_200ps_ps = (tuf1 - tur1)*1e12
  let dn_width_200ps_ps = (tdf1 - tdr1)*1e12
  let width_difference_ps = up_width_200ps_ps - dn_width_200ps_ps
  echo up_width_200ps_ps = $&up_width_200ps_ps
  echo dn_width_200ps_ps = $&dn_width_200ps_ps
  echo width_difference_ps = $&width_difference_ps
else
  echo 200 ps pulse measure missing
  let fails = fails + 1
end

* check that each switch pair overlaps, make before break, at both edges
meas tran tdumu_off when v(up0)=$&half rise=1 td=100n
meas tran tdumu_on when v(up0)=$&half fall=1 td=100n
meas tran tdumd_off when v(dnb0)=$&half fall=1 td=100n
meas tran tdumd_on when v(dnb0)=$&half rise=1 td=100n
if (tdumu_off > 100n) & (tdumu_on > 100n) & (tdumd_off > 100n) & (tdumd_on > 100n)
  let up_overlap_start_ps = (tdumu_off - tur)*1e12
  let up_overlap_end_ps = (tuf - tdumu_on)*1e12
  let dn_overlap_start_ps = (tdumd_off - tdr)*1e12
  let dn_overlap_end_ps = (tdf - tdumd_on)*1e12
  echo up_overlap_start_ps = $&up_overlap_start_ps
  echo up_overlap_end_ps = $&up_overlap_end_ps
  echo dn_overlap_start_ps = $&dn_overlap_start_ps
  echo dn_overlap_end_ps = $&dn_overlap_end_ps
else
  echo switch overlap measure missing
  let fails = fails + 1
end

* measure the sample clock delays
meas tran trefx when v(ref0)=$&half rise=1 td=100n
meas tran trck when v(xpfd0.rck)=$&half rise=1 td=100n
meas tran tfbx when v(fb0)=$&half rise=1 td=100n
meas tran tfck when v(xpfd0.fck)=$&half rise=1 td=100n
if (trck > trefx) & (tfck > tfbx) & (trefx > 100n)
  let sample_delay_ref_ns = (trck - trefx)*1e9
  let sample_delay_fb_ns = (tfck - tfbx)*1e9
  echo sample_delay_ref_ns = $&sample_delay_ref_ns
  echo sample_delay_fb_ns = $&sample_delay_fb_ns
else
  echo sample delay measure missing
  let fails = fails + 1
end

* read the in-window flags in the sixth cycle, after both samples
let one = 1
let zero = 0
meas tran w2 find v(inwin2) at=120n
meas tran w3 find v(inwin3) at=120n
meas tran w4 find v(inwin4) at=120n
meas tran w5 find v(inwin5) at=120n
meas tran w0 find v(inwin0) at=120n
let inwin_zero = zero
if w0 > half
  let inwin_zero = one
end
let inwin_lead_0p5ns = zero
if w2 > half
  let inwin_lead_0p5ns = one
end
let inwin_lag_0p5ns = zero
if w3 > half
  let inwin_lag_0p5ns = one
end
let inwin_lead_5ns = zero
if w4 > half
  let inwin_lead_5ns = one
end
let inwin_lag_5ns = zero
if w5 > half
  let inwin_lag_5ns = one
end
echo inwin_zero = $&inwin_zero
echo inwin_lead_0p5ns = $&inwin_lead_0p5ns
echo inwin_lag_0p5ns = $&inwin_lag_0p5ns
echo inwin_lead_5ns = $&inwin_lead_5ns
echo inwin_lag_5ns = $&inwin_lag_5ns

* check that the external reset holds both outputs low
meas tran up6max max v(up6) from=20n to=130n
meas tran dn6max max v(dn6) from=20n to=130n
meas tran w6 max v(inwin6) from=20n to=130n
let reset_hold_max_v = up6max
if dn6max > up6max
  let reset_hold_max_v = dn6max
end
let inwin_in_reset = zero
if w6 > half
  let inwin_in_reset = one
end
echo reset_hold_max_v = $&reset_hold_max_v
echo inwin_in_reset = $&inwin_in_reset

* measure the supply power over five reference cycles
meas tran ipfd avg i(Vddp) from=26.1n to=126.1n
meas tran iref avg i(Vddb) from=26.1n to=126.1n
let pfd_power_mw = -ipfd*v(vdd)[0]*1e3
let refbuf_power_mw = -iref*v(vdd)[0]*1e3
echo pfd_power_mw = $&pfd_power_mw
echo refbuf_power_mw = $&refbuf_power_mw

echo measure_failures = $&fails
.endc
.end
