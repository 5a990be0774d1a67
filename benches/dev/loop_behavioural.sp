* ermdutysynth behavioural loop at N = 24

* Development aid only: fixes polarities, levels and presets before the transistor
* blocks go in. No sign-off row reads this deck.

.param vdd=1.8 n=24 fref=50e6 kvco=240e6 f0=1200e6 vlock=0.9
.param icp=55u r=20k c1=22p c2=0.8p step=200p tstep=100n
.option method=trap

* reference with a phase step: edges move earlier by step after tstep
vrefa refa 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)
vrefb refb 0 pulse(0 {vdd} {1n-step} 0.2n 0.2n 9.8n 20n)
bref ref 0 v = time < tstep ? v(refa) : v(refb)

* oscillator phase in cycles, frequency linear in vctrl
gphase 0 phase value = {f0}*1e-9 + {kvco}*1e-9*(v(vctrl) - {vlock})
cphase phase 0 1n
bfb fbv 0 v = {vdd}*(0.5 + 0.5*tanh(50*sin(2*pi*v(phase)/{n} - 1e-3)))

* phase-frequency detector
aref [ref fbv] [refd fbd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
ahigh one dhigh
.model dhigh d_pullup
alow zero dlow
.model dlow d_pulldown
aup one refd zero rst upd upbd ff
adn one fbd zero rst dnd dnbd ff
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aand [upd dnd] rstraw and2
.model and2 d_and(rise_delay=200p fall_delay=10p)
abuf rstraw rst buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
aout [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* charge pump into the filter, up raises vctrl
gpump 0 vctrl value = {icp}*(v(up) - v(dn))
rz vctrl c1 {r}
cbig c1 0 {c1}
csmall vctrl 0 {c2}
.ic v(vctrl)={vlock} v(c1)={vlock} v(phase)=0.3

.control
set num_threads=1
tran 20p 1.5u uic
meas tran vend avg v(vctrl) from=1.3u to=1.5u
meas tran tref_step when v(ref)=0.9 rise=6
meas tran tfb_step when v(fbv)=0.9 rise=5
meas tran tref_end when v(ref)=0.9 rise=74
meas tran tfb_end when v(fbv)=0.9 rise=73
let start_error_ps = (tfb_step - tref_step)*1e12
let end_error_ps = (tfb_end - tref_end)*1e12
print vend start_error_ps end_error_ps
.endc
.end
