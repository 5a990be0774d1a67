* Charge pump testbench: currents, matching, reset-overlap charge and leakage

* supplies, the PFD-driven pump has its own to measure its power
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}
Vhi hi 0 {vdd}

* code bits and enable of the two held pumps, set by the control block
Ven en 0 {vdd}
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 {vdd}

* a bias block for each pump, with its unused outputs into consumer diodes
.include benches/bias_loads.inc
Vpd pd 0 0
xbias_u pd vco_u iu int1_u int2_u pump_u dacp_u dacn_u lo_u mid_u hi_u 0 0 0 0 0 vdd 0 bias_cgm
xbias_d pd vco_d id int1_d int2_d pump_d dacp_d dacn_d lo_d mid_d hi_d 0 0 0 0 0 vdd 0 bias_cgm
xbias_q pd vco_q iq int1_q int2_q pump_q dacp_q dacn_q lo_q mid_q hi_q 0 0 0 0 0 vdd 0 bias_cgm
xload_u1 vco_u 0 bias_load
xload_u2 int1_u 0 bias_load
xload_u3 int2_u 0 bias_load
xload_u4 pump_u 0 bias_load
xload_u5 dacp_u 0 bias_load
xload_u6 dacn_u 0 bias_load
xload_d1 vco_d 0 bias_load
xload_d2 int1_d 0 bias_load
xload_d3 int2_d 0 bias_load
xload_d4 pump_d 0 bias_load
xload_d5 dacp_d 0 bias_load
xload_d6 dacn_d 0 bias_load
xload_q1 vco_q 0 bias_load
xload_q2 int1_q 0 bias_load
xload_q3 int2_q 0 bias_load
xload_q4 pump_q 0 bias_load
xload_q5 dacp_q 0 bias_load
xload_q6 dacn_q 0 bias_load

* out held by one swept source through a 0 V ammeter per pump
Vo vo 0 {vdd/2}
Vau ou vo 0
Vad od vo 0

* one pump with up held on, one with dn held on
Xu hi 0 0 hi en b3 b2 b1 b0 iu ou vdd 0 cp
Xd 0 hi hi 0 en b3 b2 b1 b0 id od vdd 0 cp

* reset-overlap charge: a PFD at zero phase error drives a code 5 pump held at vdd/2
Vr rs 0 pulse(0 {vdd} 4n 0.2n 0.2n 9.8n 20n)
Vf fs 0 pulse(0 {vdd} 4n 0.2n 0.2n 9.8n 20n)
* reset held through the operating point and released at 1 ns
Vrst rst 0 pulse({vdd} 0 1n 0.1n 0.1n 1 2)
Rr rs ri 50
Rf fs fi 50
Xrb ri ref vdd 0 refbuf
Xfb fi fb vdd 0 refbuf
Cfb fb 0 10f
Xpfd ref fb rst up upb dn dnb inwin vdd 0 pfd
Cw inwin 0 3f
Vq vq 0 {vdd/2}
Vaq oq vq 0
Xq up upb dn dnb hi 0 hi 0 hi iq oq vddq 0 cp

.option method=trap
.save v(vdd) v(vo) v(upb) v(dn) v(xq.dum) i(Vddq) i(Vau) i(Vad) i(Vaq)
.control
set num_threads=1
let fails = 0

* find the supply and the compliance range
op
let vsup = v(vdd)
let vmid = 0.5*vsup
let vtop = vsup - 0.4
set vsuptext = $&vsup
set vmidtext = $&vmid
set vtoptext = $&vtop

* sweep out over the compliance range at code 1
dc Vo 0.4 $vtoptext 0.05
let iup = i(Vau)
let idn = -i(Vad)
let mm = vecmax(abs(iup - idn)/(0.5*(iup + idn)))*100
echo mismatch_code1_pct = $&mm
set mm1 = $&mm

* repeat at code 5, report the currents at vdd/2
alter Vb2 dc = $vsuptext
dc Vo 0.4 $vtoptext 0.05
let iup = i(Vau)
let idn = -i(Vad)
let mm = vecmax(abs(iup - idn)/(0.5*(iup + idn)))*100
echo mismatch_code5_pct = $&mm
set mm5 = $&mm
meas dc iup5 find i(Vau) at=$vmidtext
meas dc idn5 find i(Vad) at=$vmidtext
let iup_ua = iup5*1e6
let idn_ua = -idn5*1e6
echo iup_ua = $&iup_ua
echo idn_ua = $&idn_ua

* repeat at code 15
alter Vb3 dc = $vsuptext
alter Vb1 dc = $vsuptext
dc Vo 0.4 $vtoptext 0.05
let iup = i(Vau)
let idn = -i(Vad)
let mm = vecmax(abs(iup - idn)/(0.5*(iup + idn)))*100
echo mismatch_code15_pct = $&mm
let iup15_ua = mean(iup)*1e6
let idn15_ua = mean(idn)*1e6
echo iup_code15_ua = $&iup15_ua
echo idn_code15_ua = $&idn15_ua

* keep the worst of the three codes
let mismatch_pct = mm
if $mm1 > mismatch_pct
  let mismatch_pct = $mm1
end
if $mm5 > mismatch_pct
  let mismatch_pct = $mm5
end
echo mismatch_pct = $&mismatch_pct

* leakage with en low at code 15, worst over the range
alter Ven dc = 0
dc Vo 0.4 $vtoptext 0.05
let leak = vecmax(abs(i(Vau)))
let leakdn = vecmax(abs(i(Vad)))
if leakdn > leak
  let leak = leakdn
end
let leak_en_low_na = leak*1e9
echo leak_en_low_na = $&leak_en_low_na

* integrate the out current over the fifth reference cycle
tran 5p 104n 0 20p
meas tran qcycle integ i(Vaq) from=84n to=104n
meas tran tur when v(upb)=$vmidtext fall=1 td=84n
meas tran tuf when v(upb)=$vmidtext rise=1 td=84n
if (tur > 84n) & (tuf > tur)
  let qnet_fc = qcycle*1e15
  let up_window_ps = (tuf - tur)*1e12
  echo qnet_fc = $&qnet_fc
  echo up_window_ps = $&up_window_ps
else
  echo overlap pulse measure missing
  let fails = fails + 1
end

* measure the dummy node ripple and the pump power in lock
meas tran vdum_min min v(xq.dum) from=84n to=104n
meas tran vdum_max max v(xq.dum) from=84n to=104n
meas tran iq avg i(Vddq) from=84n to=104n
let dummy_ripple_mv = (vdum_max - vdum_min)*1e3
let cp_power_mw = -iq*$vsuptext*1e3
echo dummy_ripple_mv = $&dummy_ripple_mv
echo cp_power_mw = $&cp_power_mw

echo measure_failures = $&fails
.endc
.end
