* Feedback divider, four 2/3 cells

.subckt divider ckin p3 p2 p1 p0 ext fb vdd vss

* cell 1 sees the oscillator, its retimed mode output is the divided clock
xcell1 ckin mod2 p0 clk2 fb vdd vss div_cell
xcell2 clk2 mod3 p1 clk3 mod2 vdd vss div_cell
xcell3 clk3 mod3in p2 clk4 mod3 vdd vss div_cell
xcell4 clk4 vdd p3 clk5 mod4 vdd vss div_cell

* range extension: ext forces cell 3's mode input, so cell 4 drops out for N = 8 to 15
xext mod4 ext mod3in vdd vss div_ext
.ends divider
