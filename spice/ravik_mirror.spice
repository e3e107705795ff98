.subckt ravik_mirror vg vc ready_a range top bot nb ready_d vdda vdd vss
.include ravik_units.spice

* SOURCE HALVES
* Each half is 19 fingers over 5 units against a branch's 5 over 19, so 3.8 times the branch
* current with the same 0.4 V of degeneration. Both halves always conduct.
xrs1 vdda s1 vdda ravik_res5
xps1 c1 vg s1 vdda sg13_hv_pmos w=152u l=1u ng=19
xks1 xs vc c1 vdda sg13_hv_pmos w=152u l=1u ng=19
xrs2 vdda s2 vdda ravik_res5
xps2 c2 vg s2 vdda sg13_hv_pmos w=152u l=1u ng=19
xks2 h2 vc c2 vdda sg13_hv_pmos w=152u l=1u ng=19

* SINK HALVES
* Matched to the 5-finger diode on vc in the core, 0.2 V of degeneration (two strings of 5
* units in parallel against its two of 19).
xnk1 xk vc k1 vss sg13_hv_nmos w=76u l=2u ng=19
xrk1a k1 vss vss ravik_res5
xrk1b k1 vss vss ravik_res5
xnk2 k2 vc k2s vss sg13_hv_nmos w=76u l=2u ng=19
xrk2a k2s vss vss ravik_res5
xrk2b k2s vss vss ravik_res5

* RANGE STEERING
* The second halves are steered, never switched off, so vg and vc see no step when range
* changes (DR11). Dummies hold the idle drains near ladder level. Dummies and parks set no
* ratio, so each is one bent rppd rather than a string of the ladder's unit.
xwsl h2 rh xs vss sg13_hv_nmos w=10u l=0.5u        ; to the ladder top with range high
xwsd h2 rhb ds vss sg13_hv_nmos w=10u l=0.5u       ; to the dummy with range low
xrds ds vss vss rppd w=1u l=13.145u b=5             ; 22 kohm, 0.92 V at 41.8 uA
xwkl k2 rh xk vss sg13_hv_nmos w=10u l=0.5u
xwkd k2 rhb dk vss sg13_hv_nmos w=10u l=0.5u
xrdk vdda dk vdda rppd w=1u l=13.145u b=5           ; 22 kohm, 2.4 V at vdda 3.3 V

* PASS DEVICES
* Off until ready_a, so the ladder carries no current during start-up (DR10), and with vdda
* down they block the path from vset into the source mirror's well (DR9). While they are off
* the mirror outputs are parked below ladder level. rp ramps over some 100 ns, and the parks
* let go only once rp is high (rpl low), so no drain is left floating to charge towards vdda
* and empty into the ladder.
xpt xs rp top vss sg13_hv_nmos w=20u l=0.5u
xpb bot rp xk vss sg13_hv_nmos w=20u l=0.5u
xps xs rpl ps vss sg13_hv_nmos w=20u l=0.5u        ; parks the source halves
xrps ps vss vss rppd w=1u l=8.695u b=3               ; 10 kohm, 0.42 V at 41.8 uA, below the ladder top in both ranges
xpk pk rpl xk vss sg13_hv_nmos w=20u l=0.5u        ; parks the sink halves
xrpk vdda pk vdda rppd w=1u l=28.365u b=9           ; 76 kohm, pulls pk under the ladder bottom

* PASS GATE DRIVE
xprb rpb ready_a vdda vdda sg13_hv_pmos w=1u l=0.5u
xnrb rpb ready_a vss vss sg13_hv_nmos w=1u l=0.5u
xprp rp rpb vdda vdda sg13_hv_pmos w=0.5u l=10u    ; weak, sets the ramp of rp
xnrp rp rpb vss vss sg13_hv_nmos w=1u l=0.5u

* READY AFTER THE PASS DEVICES
* ready_h follows rp only once rp is within about 1 V of vdda and a further 0.1 us has passed,
* when both pass devices are fully on and the ladder has settled.
xpr1 rpl rp vdda vdda sg13_hv_pmos w=4u l=0.5u     ; strong PMOS puts the threshold high
xnr1 rpl rp vss vss sg13_hv_nmos w=0.5u l=12u
xcr1 rpl vss cap_cmim w=8u l=8u                   ; with xnr1, about 0.1 us for the ladder to settle
xpr2 ready_h rpl vdda vdda sg13_hv_pmos w=0.5u l=20u  ; weak, sets with xcr2 the delay after the parks let go
xcr2 ready_h vss cap_cmim w=9.3u l=9.3u           ; ready_h reaches xnd's threshold of about 0.8 V some 0.15 us after the parks let go
xnr2 ready_h rpl vss vss sg13_hv_nmos w=1u l=0.5u

* RANGE LEVEL SHIFTER
xpri rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u
xnri rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u
xnl1 rhb range vss vss sg13_hv_nmos w=4u l=0.5u    ; wide, vdd at 1.08 V must overcome the PMOS
xnl2 rh rangeb vss vss sg13_hv_nmos w=4u l=0.5u
xpl1 rhb rh vdda vdda sg13_hv_pmos w=0.5u l=1u
xpl2 rh rhb vdda vdda sg13_hv_pmos w=0.5u l=1u

* RANGE LOW WHILE VDD IS DOWN
* vdn is high only while vdd is down, so the leaker draws no current in operation and can be
* strong enough to turn the latch over, not only to bias its power-up. The pull-up's gate sits
* on vdd, which keeps its oxide at vdda - vdd.
xpdn vdn vdd vdda vdda sg13_hv_pmos w=0.3u l=20u   ; weak, well under 1 uA
xndn vdn vdd vss vss sg13_hv_nmos w=1u l=0.5u      ; wins from vdd = 1.08 V at ss_cold
xnlk rh vdn vss vss sg13_hv_nmos w=1u l=0.5u       ; leaker, outpulls xpl2

* PREAMP BIAS
xrsn vdda sn vdda ravik_res19
xpn cn vg sn vdda sg13_hv_pmos w=40u l=1u ng=5
xkn nb vc cn vdda sg13_hv_pmos w=40u l=1u ng=5
xdn nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2     ; bias diode, the preamp tails copy it 1:1

* READY DOWN-SHIFTER
* hv devices pull yd both ways, so only the weak pull-up draws current in operation. It holds
* yd high, and ready_d low, while vdda is down. ready_d falls from ready_a itself, ahead of the
* pass devices (R6): ready_a low opens yd's pull-down at once, and rpb, its first inverter,
* pulls yd up while rp is still on its way down to where the pass devices let the ladder go.
xnd yd ready_h ydn vss sg13_hv_nmos w=1u l=0.5u
xnda ydn ready_a vss vss sg13_hv_nmos w=2u l=0.5u   ; in series with xnd, wider so the ready delay keeps its pull-down
xnu vdd rpl yd vss sg13_hv_nmos w=1u l=0.5u        ; rpl is ready_h's complement, passes the full vdd
xnub vdd rpb yd vss sg13_hv_nmos w=1u l=0.5u       ; rpb rises with ready_a's fall, before rp falls
xpd yd vss vdd vdd sg13_lv_pmos w=0.15u l=10u       ; weak, about 0.6 uA
xpo ready_d yd vdd vdd sg13_lv_pmos w=1u l=0.13u
xno ready_d yd vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ravik_mirror
