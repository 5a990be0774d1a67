* Output path power by block
.include ../../spice/divider.sp
.param per=833.33p duty=0.5 edge=35p
.csparam vh={vdd/2}
.csparam vsup={vdd}

* bias, its V/R outputs into consumer diodes
Vpd pd 0 0
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn tap_lo tap_mid tap_hi vdd 0 bias_cgm
.include ../bias_loads.inc
xload1 iref_vco 0 bias_load
xload2 iref_cp 0 bias_load

* one supply for each block of the path, the rest on vdd
Vdd vdd 0 {vdd}
Vsplit vsplit 0 {vdd}
Vint1 vint1 0 {vdd}
Vint2 vint2 0 {vdd}
Vpump vpump 0 {vdd}
Vdac vdac 0 {vdd}
Vbuf vbuf 0 {vdd}
Ven en 0 {vdd}
Vbufen buf_en 0 {vdd}
Vpdpump pd_pump 0 0

* the ring's output through its buffer's source impedance
Vring sr 0 pulse(0 {vdd} 0 {edge} {edge} {duty*per-edge} {per})
Rring sr ring 300

* splitter with the divider as its other load, at N = 24
xsplit ring ckp ckn vsplit 0 splitter
xdiv ckp vdd 0 0 0 0 fb vdd 0 divider
Cfb fb 0 5f

* the dcc hierarchy, one block a supply, code 0
xint1 ckp ckn o1p o1n vcp vcn ib_int1 vint1 0 dcc_integrator
xint2 o1p o1n o2p o2n vcp vcn ib_int2 vint2 0 dcc_integrator
xbuf o2p o2n buf_en out vbuf 0 out_buffer
xpump out dacp dacn en pd_pump ib_pump vcp vcn vpump 0 dcc_pump
xdacp 0 0 0 0 ib_dacp dacp vdac 0 dcc_dac
xdacn 0 0 0 0 ib_dacn dacn vdac 0 dcc_dac
Cspine out 0 0.5p

* start near the settled point of the dcc bench's 1200 MHz case, with the pump's average held
.ic v(vcp)={0.915*vdd/1.8 + 0.0065} v(vcn)={0.915*vdd/1.8 - 0.0065} v(xpump.s)={vdd/2}
Bhold xpump.s 0 i=(time < 5n ? 0.01*(v(xpump.s) - {vdd/2}) : 0)

.option method=trap klu
.control
set num_threads=1
let p = 833.33e-12
let tstop = 200e-9
let tstep = p / 100
tran $&tstep $&tstop 0 $&tstep

* output duty over two windows of 24 periods, to show the loop has settled
let tb = tstop - 48 * p
let ta = tstop - 24.5 * p
meas tran r1 when v(out)=$&vh rise=1 td=$&tb
meas tran r25 when v(out)=$&vh rise=25 td=$&tb
meas tran f1 when v(out)=$&vh fall=1 td=$&r1
meas tran r1b when v(out)=$&vh rise=1 td=$&ta
meas tran r2b when v(out)=$&vh rise=2 td=$&ta
meas tran f1b when v(out)=$&vh fall=1 td=$&r1b
let duty_early = 100 * (f1 - r1) / p
let duty_late = 100 * (f1b - r1b) / (r2b - r1b)
echo "duty_early_pct = $&duty_early"
echo "duty_late_pct = $&duty_late"

* supply power of each block over the last 24 periods
let t0 = tstop - 24 * p
meas tran i_split avg i(Vsplit) from=$&t0 to=$&tstop
meas tran i_int1 avg i(Vint1) from=$&t0 to=$&tstop
meas tran i_int2 avg i(Vint2) from=$&t0 to=$&tstop
meas tran i_pump avg i(Vpump) from=$&t0 to=$&tstop
meas tran i_dac avg i(Vdac) from=$&t0 to=$&tstop
meas tran i_buf avg i(Vbuf) from=$&t0 to=$&tstop
meas tran i_bias avg i(Vdd) from=$&t0 to=$&tstop
let splitter_mw = -1e3 * vsup * i_split
let int1_mw = -1e3 * vsup * i_int1
let int2_mw = -1e3 * vsup * i_int2
let pump_mw = -1e3 * vsup * i_pump
let dacs_mw = -1e3 * vsup * i_dac
let buffer_mw = -1e3 * vsup * i_buf
let path_mw = splitter_mw + int1_mw + int2_mw + pump_mw + dacs_mw + buffer_mw
let bias_and_divider_mw = -1e3 * vsup * i_bias
echo "splitter_mw = $&splitter_mw"
echo "int1_mw = $&int1_mw"
echo "int2_mw = $&int2_mw"
echo "pump_mw = $&pump_mw"
echo "dacs_mw = $&dacs_mw"
echo "buffer_mw = $&buffer_mw"
echo "path_mw = $&path_mw"
echo "bias_and_divider_mw = $&bias_and_divider_mw"
rusage all
.endc
.end
