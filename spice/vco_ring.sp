* Current-starved three-stage ring oscillator with MIM band bank
.subckt vco_ring vctrl band3 band2 band1 band0 en iref out tap1 tap2 nb vdd vss

* schematic bias and drawn core
* nb, the sinks' gate line, is brought out for the quadrature interpolator's tails.
xbias vctrl en iref pb nb vdd vss vco_bias
xcore pb nb band3 band2 band1 band0 en out tap1 tap2 vdd vss vco_core
.ends vco_ring
