* DCC core duty correction testbench
.include ../spice/dcc_core.sp
.include ../spice/out_buffer.sp
.csparam core_only=1

* bias currents of the three mirrors, as bias_cgm gives them
Iint1 vdd ib_int1 10u
Iint2 vdd ib_int2 10u
Ipump vdd ib_pump 10u

* integrator pair, buffer and pump, powered, buffer enabled
xdut ckp ckn en 0 vdd ib_int1 ib_int2 ib_pump out vdd 0 dcc_core

.include dcc_testbench.inc
.end
