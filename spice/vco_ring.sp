* Current-starved three-stage ring oscillator with MIM band bank
.subckt vco_ring vctrl band3 band2 band1 band0 en iref out tap1 tap2 vdd vss

* schematic bias and drawn core
xbias vctrl en iref pb nb vdd vss vco_bias
xcore pb nb band3 band2 band1 band0 en out tap1 tap2 vdd vss vco_core
.ends vco_ring
