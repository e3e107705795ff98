.subckt ravik_comparator inp inn clk nb q vdd vss

* PREAMP
xm1 om inp cs vss sg13_lv_nmos w=12u l=1u ng=2    ; 12 um2 for 1.7 mV sigma, wide to stay saturated with inputs at vdd
xm2 op inn cs vss sg13_lv_nmos w=12u l=1u ng=2
xm3 cs nb vss vss sg13_lv_nmos w=4u l=2u ng=2     ; equal to the bias diode, 11 uA
xr1 vdd om vss rppd w=0.5u l=22u b=3              ; 46 kohm for gain 4.7, longest that keeps the pair saturated at ss, 1.08 V, inputs at 1.10 V
xr2 vdd op vss rppd w=0.5u l=22u b=3

* KICK HOLD CAPACITORS
* The latch inputs draw about 20 fC of channel charge from om and op when clk rises.
* Without these capacitors the outputs drop 0.3 V together and the pair's drain overlap passes that step to the tap.
xc1 op vdd cap_cmim w=7.3u l=7.3u                 ; 80 fF
xc2 om vdd cap_cmim w=7.3u l=7.3u

* STRONGARM LATCH
xm4 tail clk vss vss sg13_lv_nmos w=0.5u l=0.13u  ; weak tail for a longer integration phase
xm5 xa op tail vss sg13_lv_nmos w=4u l=0.5u       ; with xm7 to xm10, 7 mV latch sigma, 1.5 mV at the input
xm6 xb om tail vss sg13_lv_nmos w=4u l=0.5u
xm7 la lb xa vss sg13_lv_nmos w=2u l=0.4u
xm8 lb la xb vss sg13_lv_nmos w=2u l=0.4u
xm9 la lb vdd vdd sg13_lv_pmos w=2u l=0.4u
xm10 lb la vdd vdd sg13_lv_pmos w=2u l=0.4u
xm11 la clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm12 lb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm13 xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm14 xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT BUFFERS
* Inverters keep the load on la and lb equal whatever q holds, so the previous decision does not bias the next.
xm15 set la vss vss sg13_lv_nmos w=0.5u l=0.13u
xm16 set la vdd vdd sg13_lv_pmos w=1u l=0.13u
xm17 rst lb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm18 rst lb vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR LATCH
xm19 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xm20 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm21 q rst pq vdd sg13_lv_pmos w=1u l=0.13u
xm22 pq qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm23 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
xm24 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xm25 qb set pqb vdd sg13_lv_pmos w=1u l=0.13u
xm26 pqb q vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends ravik_comparator
