.subckt ravik_startup vg ready_a vdda vss

* CURRENT SENSE
* S carries a full copy of the branch current into a copy of R_b, so S = I R_b follows the
* bipolars' own V_BE onset. M_n needs S near Vth + 0.1 V, which lies above that onset and
* well below the 1.08 V of normal operation at every corner, so M_s lets go only once both
* bipolars conduct and the loop has drive of its own.
xrsp vdda sp vdda ravik_res19
xmp s vg sp vdda sg13_hv_pmos w=40u l=1u ng=5     ; M_p, same fingers and units as a branch
xrn s vss vss ravik_res49                         ; holds S at 0 V in the zero-current state
xmn t s vss vss sg13_hv_nmos w=4u l=1u            ; M_n
xrt vdda t vdda rppd w=0.5u l=195u b=9             ; 1 Mohm pull-up, T is defined with no core current
xms vg t vss vss sg13_hv_nmos w=1u l=4u           ; M_s, pulls vg down while T is high

* READY
* X falls through R_d into C_d about 0.3 us after the core current and the loop are both up,
* and rises at once when either drops. vg above Vth,n means the OTA is not railed low, which
* it is whenever vdda is too low for the core to regulate.
xpu u t vdda vdda sg13_hv_pmos w=1u l=0.5u
xnu u t vss vss sg13_hv_nmos w=1u l=0.5u
xpx x vss vdda vdda sg13_hv_pmos w=0.5u l=8u      ; weak pull-up, about 2 uA
xna x u na vss sg13_hv_nmos w=2u l=0.5u
xnv na vg nd vss sg13_hv_nmos w=2u l=0.5u         ; on only while vg is above Vth,n
xrd nd vss vss rppd w=0.5u l=39u b=4               ; R_d, about 100 kohm
xcd vdda x cap_cmim w=25u l=25u                   ; C_d to vdda, so X rises with vdda at power-up
* ready_a = NOR(X, T, W). The delay applies only to the rising edge. A lost core current (T
* high) or a railed loop (vg low, W high) clears ready_a at once, even at 1.2 V of vdda, where
* the copies still carry current with vg at ground.
xpw w vg vdda vdda sg13_hv_pmos w=0.5u l=4u        ; weak PMOS, W trips near vg = 0.7 V
xnw w vg vss vss sg13_hv_nmos w=2u l=0.5u
xpr1 rn1 t vdda vdda sg13_hv_pmos w=2u l=0.5u
xpr2 rn2 w rn1 vdda sg13_hv_pmos w=2u l=0.5u
xpr3 ready_a x rn2 vdda sg13_hv_pmos w=2u l=0.5u
xnr1 ready_a x vss vss sg13_hv_nmos w=1u l=0.5u
xnr2 ready_a t vss vss sg13_hv_nmos w=1u l=0.5u
xnr3 ready_a w vss vss sg13_hv_nmos w=1u l=0.5u
.ends ravik_startup
