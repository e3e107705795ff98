.subckt ravik_startup vg ready_a vdda vss

* CURRENT SENSE
* S carries a full copy of the branch current into a copy of R_b, so S = I R_b follows the
* bipolars' own V_BE onset. M_n needs S near Vth + 0.1 V, which lies above that onset and
* well below the 1.08 V of normal operation at every corner, so M_s lets go only once both
* bipolars conduct and the loop has drive of its own.
* No resistor here has to track the ladder, so each is one bent rppd with the resistance of the
* unit string it stands for, at tt and 27 C. The kit's model adds 1.27 um of length a bend.
xrsp vdda sp vdda rppd w=1u l=35.895u b=3         ; 19 units, as a branch's degeneration
xmp s vg sp vdda sg13_hv_pmos w=40u l=1u ng=5     ; M_p, a branch's fingers
xrn s vss vss rppd w=1u l=22.595u b=15            ; 49 units as R_b, holds S at 0 V with no current
xmn t s vss vss sg13_hv_nmos w=4u l=1u            ; M_n
xrt vdda t vdda rppd w=0.5u l=195u b=9             ; 1 Mohm pull-up, T is defined with no core current
xms vg t vss vss sg13_hv_nmos w=1u l=4u           ; M_s, pulls vg down while T high

* CURRENT FLAG
* T is slow and can rest part-way while the core crawls up, so one inverter decides and
* every later gate reads its output.
xpu u t vdda vdda sg13_hv_pmos w=1u l=0.5u
xnu u t vss vss sg13_hv_nmos w=1u l=0.5u
xpl low u vdda vdda sg13_hv_pmos w=1u l=0.5u
xnl low u vss vss sg13_hv_nmos w=1u l=0.5u

* VG RAILED LOW
* W is high while vg is under about 1.0 V at ss_cold (0.7 V at ff_hot), where the loop has
* lost vdda or is still climbing out of the rail, so the delay starts only once vg is near
* its operating point.
xpw w vg vdda vdda sg13_hv_pmos w=1u l=2u
xnw w vg vss vss sg13_hv_nmos w=1u l=1u

* READY DELAY
* A quarter copy of the branch current charges C_d, so the delay is C_d Vth,n / I and
* follows the loop's own speed over process, temperature and vdda. D is emptied at once
* while the current is low or vg is railed.
* X's weak pull-up takes its gate from D, so X is a skewed inverter of D. The pull-up is
* almost fully on while D rises to xnx's threshold, so the delay keeps its trip point, and off
* once C_d is charged, so it draws no current in operation.
xrc vdda sc vdda rppd w=1u l=38.17u b=14          ; 76 units, four times a branch's degeneration
xpc d vg sc vdda sg13_hv_pmos w=10u l=1u ng=5     ; 2u fingers, a quarter of a branch
xcd d vss cap_cmim w=35u l=35u                    ; C_d, about 0.4 us at tt
xdl d low vss vss sg13_hv_nmos w=1u l=0.5u
xdw d w vss vss sg13_hv_nmos w=1u l=0.5u
xnx x d vss vss sg13_hv_nmos w=2u l=0.5u          ; trips near Vth,n
xpx x d vdda vdda sg13_hv_pmos w=0.5u l=8u        ; weak pull-up, about 6 uA while D is empty

* READY
* ready_a = NOR(X, LOW, W), so only its rising edge waits for C_d.
xpr1 rn1 low vdda vdda sg13_hv_pmos w=2u l=0.5u
xpr2 rn2 w rn1 vdda sg13_hv_pmos w=2u l=0.5u
xpr3 ready_a x rn2 vdda sg13_hv_pmos w=2u l=0.5u
xnr1 ready_a x vss vss sg13_hv_nmos w=1u l=0.5u
xnr2 ready_a low vss vss sg13_hv_nmos w=1u l=0.5u
xnr3 ready_a w vss vss sg13_hv_nmos w=1u l=0.5u
.ends ravik_startup
