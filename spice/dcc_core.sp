* DCC core: integrator pair, output buffer and duty pump
.subckt dcc_core ckp ckn en pd buf_en ib_int1 ib_int2 ib_pump out vdd vss

* integrator cascade and buffer
xint1 ckp ckn o1p o1n vcp vcn ib_int1 vdd vss dcc_integrator
xint2 o1p o1n o2p o2n vcp vcn ib_int2 vdd vss dcc_integrator
xbuf o2p o2n buf_en out vdd vss out_buffer

* duty loop with both adjust inputs idle
xpump out dacp dacn en pd ib_pump vcp vcn vdd vss dcc_pump
.ends dcc_core
