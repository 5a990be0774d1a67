* ermdutysynth top level

.subckt ermdutysynth ref pd vco_en pfd_rst cp_en preset_en preset_sel1 preset_sel0
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 p3 p2 p1 p0 ext
+ dcc_en dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0 quad_en quad_pd quad_sense_en
+ out outq fb inwin vdd vss

* bias and preset ladder
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi
+ quad_en ibq_int1 ibq_int2 ibq_pump ibq_sense vdd vss bias_cgm

* phase path
xrefbuf ref refck vdd vss refbuf
xpfd refck fb pfd_rst up upb dn dnb inwin vdd vss pfd
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp vctrl vdd vss cp
xlf vctrl preset_en preset_sel1 preset_sel0 vlo vmid vhi vdd vss loop_filter

* oscillator and feedback divider
xvco vctrl band3 band2 band1 band0 vco_en iref_vco vco_out tap1 tap2 ring_nb vdd vss vco_ring
xsplit vco_out ckp ckn vdd vss splitter
xdiv ckp p3 p2 p1 p0 ext fb vdd vss divider

* duty-cycle corrector and output buffer
* The pump's power-down follows the IP's, and the buffer runs with the ring.
xdcc ckp ckn dcc_en pd vco_en dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0
+ ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd vss dcc

* quadrature strobe output
xquad vco_out tap2 ring_nb out quad_en quad_pd quad_sense_en ibq_int1 ibq_int2 ibq_pump ibq_sense outq vdd vss quad_path
.ends ermdutysynth
