.subckt ravik vfb vset clkin range therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 clk ready_d vdda vdd vss
.include ravik_refcore.spice
.include ravik_frontend.spice
.include ravik_clkbuf.spice

* REFERENCE
* vg and the OTA output are one net here, split only by the stability bench.
xcore vg vg vc ready_a vdda vss ravik_refcore

* MIRRORS, LADDER AND COMPARATORS
xfront vfb vset range clk therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 vg vc ready_a ready_d vdda vdd vss ravik_frontend

* CLOCK
xclkbuf clkin clk vdd vss ravik_clkbuf
xwclk clk vss cparasitic c=120f        ; along the comparator row and to the encoder
.ends ravik
