* Quadrature strobe path
.subckt quad_path vco_out tap2 nb out quad_en quad_pd quad_sense_en
+ ibq_int1 ibq_int2 ibq_pump ibq_sense outq vdd vss

* gated ring edges and interpolator
xgate_a vco_out quad_en qa vdd vss quad_gate
xgate_b tap2 quad_en qb vdd vss quad_gate
xinterp qa qb vqp vqn quad_en nb qin vdd vss quad_interp

* Q path, a copy of the main path after the ring
xsplit qin ckp ckn vdd vss splitter
xint1 ckp ckn o1p o1n vcp vcn ibq_int1 vdd vss dcc_integrator
xint2 o1p o1n o2p o2n vcp vcn ibq_int2 vdd vss dcc_integrator
xbuf o2p o2n quad_en outq vdd vss out_buffer

* Q duty loop, adjust inputs idle
xpump outq dacp dacn quad_en quad_pd ibq_pump vcp vcn vdd vss dcc_pump

* quadrature loop on the pins
xsense out outq quad_sense_en ibq_sense vqp vqn vdd vss quad_sense
.ends quad_path
