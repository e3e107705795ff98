.subckt ravik_comparator inp inn clk nb q vdd vss

* PREAMP
* With both inputs at 1.10 V, vdd at 1.08 V and the slow corner at 125 C no load keeps the
* pair saturated, so the load drop trades the gain at tt (4.1) against the gain there (about 1).
xm1 om inp cs vss sg13_lv_nmos w=24u l=1u ng=4    ; 24 um2 for 1.1 mV sigma, wide for a high gm/Id
xm2 op inn cs vss sg13_lv_nmos w=24u l=1u ng=4
xm3 cs nb vss vss sg13_lv_nmos w=4u l=2u ng=2     ; equal to the bias diode, 11 uA
xr1 vdd om vss rppd w=1u l=32u b=3                ; 33 kohm, 0.2 V drop at tt, 1 um wide to match
xr2 vdd op vss rppd w=1u l=32u b=3

* KICK HOLD CAPACITORS
* The latch inputs draw channel charge from om and op when clk rises. Without these
* capacitors the outputs drop about 0.3 V together and the pair's drain overlap passes that
* step to the tap. With them the drop is 0.11 V at tt.
xc1 op vdd cap_cmim w=10u l=10u                 ; 150 fF, sized with the latch pair and tail for the kick
xc2 om vdd cap_cmim w=10u l=10u

* STRONGARM LATCH
xm4 tail clk vss vss sg13_lv_nmos w=0.7u l=0.13u  ; weak for a slow kick, strong enough for 0.8 ns at ff_hot
xm5 xa op tail vss sg13_lv_nmos w=6u l=0.5u       ; 3 um2, wider raises the kick
xm6 xb om tail vss sg13_lv_nmos w=6u l=0.5u
xm7 la lb xa vss sg13_lv_nmos w=8u l=0.5u         ; 4 um2, at 0.8 um2 the cross-coupled pairs set most of the latch offset
xm8 lb la xb vss sg13_lv_nmos w=8u l=0.5u
xm9 la lb vdd vdd sg13_lv_pmos w=8u l=0.5u
xm10 lb la vdd vdd sg13_lv_pmos w=8u l=0.5u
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
