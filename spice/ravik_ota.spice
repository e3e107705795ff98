.subckt ravik_ota inp inm out ibias vdda vss

* BIAS AND TAIL
Xbias ibias ibias vss vss sg13_hv_nmos w=40u l=3u ng=4 ; four 10u/3u units set the reference density
Xtail tail ibias vss vss sg13_hv_nmos w=30u l=3u ng=3 ; 0.75 ibias, wide to stay saturated at vcm 1.0 V

* INPUT PAIR
Xinm mirror inm tail vss sg13_hv_nmos w=40u l=3u ng=4 ; 120 um2 for about 1 mV offset sigma, weak inversion
Xinp first inp tail vss sg13_hv_nmos w=40u l=3u ng=4

* MIRROR LOAD
Xload_diode mirror mirror vdda vdda sg13_hv_pmos w=15u l=2.5u ng=3 ; three 5u/2.5u units, L kept short for a small gate on Xdrive
Xload first mirror vdda vdda sg13_hv_pmos w=15u l=2.5u ng=3

* SECOND STAGE
Xdrive out first vdda vdda sg13_hv_pmos w=40u l=2.5u ng=8 ; 8:3 to the load carries 1.0 against 0.375 ibias at equal density
Xsink out ibias vss vss sg13_hv_nmos w=40u l=3u ng=4 ; 1.0 ibias

* COMPENSATION
Xcomp first zero cap_cmim w=25.8u l=25.8u ; 1.0 pF
Xnull zero out vss rppd w=1u l=20.855u b=9 ; 220 um in ten bent segments, about 57 kohm, puts the zero near 4 MHz over the output pole with 2 pF
.ends
