* Preset bench: ladder followers, preset switches and filter against the idle pump

* supply and control pins, level sources standing in for the logic, 0.2 ns edges
* pd is released at 0.1 us, vmid is preset at 1.1 us, vlo at 2.1 us, vhi at 3.68 us and vmid again at 5.26 us
.param tpd=0.1u tmid=1.1u tlo=2.1u thi=3.68u tback=5.26u tedge=0.2n
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
Ven preset_en 0 pwl(0 0 {tmid} 0 {tmid+tedge} {vdd})
Vs1 preset_sel1 0 pwl(0 0 {thi} 0 {thi+tedge} {vdd} {tback} {vdd} {tback+tedge} 0)
Vs0 preset_sel0 0 pwl(0 {vdd} {tlo} {vdd} {tlo+tedge} 0 {thi} 0 {thi+tedge} {vdd})

* pump held off with the PFD in reset, code 5
Vlow lo 0 0
Vhigh hi 0 {vdd}

* bias, filter and pump
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi 0 0 0 0 0 vdd 0 bias_cgm
xlf vctrl preset_en preset_sel1 preset_sel0 vlo vmid vhi vdd 0 loop_filter
xcp lo hi lo hi lo lo hi lo hi iref_cp vctrl vdd 0 cp

* consumer diodes on the other bias outputs
.include benches/bias_loads.inc
xd1 iref_vco 0 bias_load
xd2 ib_int1 0 bias_load
xd3 ib_int2 0 bias_load
xd4 ib_pump 0 bias_load
xd5 ib_dacp 0 bias_load
xd6 ib_dacn 0 bias_load

* VCO control input, estimate of the V-to-I gate and its route
Cvco vctrl 0 60f

.ic v(vctrl)=0 v(xlf.c1)=0
.option method=trap
.control
set num_threads=1
echo preset bench: running the vmid, vlo, vhi, vmid sequence
tran 1n 5.8u
echo preset bench: measuring the count windows

* settled tap voltages at the end of each count window
meas tran lo_end find v(vlo) at=3.679u
meas tran hi_end find v(vhi) at=5.259u
meas tran mid_end find v(vmid) at=5.79u

* largest error over each count window
let err_lo = abs(v(vctrl)-lo_end)
let err_hi = abs(v(vctrl)-hi_end)
let err_mid = abs(v(vctrl)-mid_end)
let emax_lo = -1
let emax_hi = -1
meas tran emax_lo max err_lo from=2.4u to=3.68u
meas tran emax_hi max err_hi from=3.98u to=5.26u

* last time outside 10 mV after each switch
let win_lo = err_lo*(time gt 2.101u)*(time lt 3.68u)
let win_hi = err_hi*(time gt 3.681u)*(time lt 5.26u)
let win_mid = err_mid*(time gt 5.261u)
let win_first = err_mid*(time gt 1.101u)*(time lt 2.1u)
let ts_lo = -1
let ts_hi = -1
let ts_mid = -1
let ts_first = -1
meas tran ts_lo when win_lo=0.01 fall=last
meas tran ts_hi when win_hi=0.01 fall=last
meas tran ts_mid when win_mid=0.01 fall=last
meas tran ts_first when win_first=0.01 fall=last

* report, a missing measure prints 999
if emax_lo < 0
  let emax_lo = 0.999
end
if emax_hi < 0
  let emax_hi = 0.999
end
if ts_lo < 0
  let ts_lo = 2.1u+999u
end
if ts_hi < 0
  let ts_hi = 3.68u+999u
end
if ts_mid < 0
  let ts_mid = 5.26u+999u
end
if ts_first < 0
  let ts_first = 1.1u+999u
end
let preset_error_lo_mv = emax_lo*1000
let preset_error_hi_mv = emax_hi*1000
let preset_error_mv = preset_error_lo_mv
if preset_error_hi_mv > preset_error_lo_mv
  let preset_error_mv = preset_error_hi_mv
end
let preset_settle_lo_us = (ts_lo-2.1u)*1e6
let preset_settle_hi_us = (ts_hi-3.68u)*1e6
let preset_settle_mid_us = (ts_mid-5.26u)*1e6
let preset_settle_first_us = (ts_first-1.1u)*1e6
let preset_settle_us = preset_settle_lo_us
if preset_settle_hi_us > preset_settle_lo_us
  let preset_settle_us = preset_settle_hi_us
end
let vdd_now = v(vdd)[0]
let vlo_offset_mv = (lo_end-0.25*vdd_now)*1000
let vhi_offset_mv = (hi_end-0.75*vdd_now)*1000
let vmid_offset_mv = (mid_end-0.5*vdd_now)*1000
print preset_error_mv preset_settle_us
print preset_error_lo_mv preset_error_hi_mv preset_settle_lo_us preset_settle_hi_us preset_settle_mid_us preset_settle_first_us
print vlo_offset_mv vmid_offset_mv vhi_offset_mv
.endc
.end
