* DCC core with output buffer
.subckt dcc ckp ckn en pd buf_en dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0
+ ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd vss

* integrator cascade and buffer
xint1 ckp ckn o1p o1n vcp vcn ib_int1 vdd vss dcc_integrator
xint2 o1p o1n o2p o2n vcp vcn ib_int2 vdd vss dcc_integrator
xbuf o2p o2n buf_en out vdd vss out_buffer

* duty loop
xpump out dacp dacn en pd ib_pump vcp vcn vdd vss dcc_pump
xdacp dacp3 dacp2 dacp1 dacp0 ib_dacp dacp vdd vss dcc_dac
xdacn dacn3 dacn2 dacn1 dacn0 ib_dacn dacn vdd vss dcc_dac
.ends dcc
