.subckt ravik_clkbuf clkin clk vdd vss

* INPUT STAGE
xm1 clkb clkin vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2 clkb clkin vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* OUTPUT STAGE
xm3 clk clkb vss vss sg13_lv_nmos w=32u l=0.13u ng=16  ; under 100 ps into 0.5 pF at ss, -40 C
xm4 clk clkb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32

.ends ravik_clkbuf
