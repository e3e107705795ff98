.subckt ravik_refcore vg vgo vc ready_a vdda vss
.include ravik_units.spice
.include ravik_ota.spice
.include ravik_startup.spice

* BRANCH SOURCES
* Every degeneration string lies in an N-well on vdda (bn = vdda). Over the substrate its 3 V
* exceeds the rppd model's limit and the operating point turns singular.
xrsa vdda sa vdda ravik_res19                      ; 0.4 V at 11 uA, every copy keeps fingers times units at 95
xpa ca vg sa vdda sg13_hv_pmos w=40u l=1u ng=5    ; 5 fingers of 8/1, every copy counts in these fingers
xka ap vc ca vdda sg13_hv_pmos w=40u l=1u ng=5    ; cascode, keeps xpa's drain where the mirror's sits
xrsb vdda sb vdda ravik_res19
xpb cb vg sb vdda sg13_hv_pmos w=40u l=1u ng=5
xkb bp vc cb vdda sg13_hv_pmos w=40u l=1u ng=5

* BRANCH A
* Self-heating is off in every npn13G2: at 4 uA it raises the junction by under 0.05 K, and the
* model's thermal node returns NaN on the way out of the zero-current state, which stalls the
* operating point.
xraa ap a vss ravik_res21                         ; R_a, lifts A' by 0.46 V for the NMOS pair
xrb1 a vss vss ravik_res49                        ; R_b, V_BE/R_b part of the current
xq1 a a vss vss npn13G2 selft=0                   ; Q1, centre of the 3 by 3 array

* BRANCH B
xrab bp b vss ravik_res21
xrb2 b vss vss ravik_res49                        ; R_b2 spans R_2 and Q2 together (DR1)
xr2 b e2 vss ravik_res8                           ; R_2, R_b/R_2 = 6.1 flattens the LSB from the DC sweep
xq2a e2 e2 vss vss npn13G2 selft=0                ; Q2, eight around Q1
xq2b e2 e2 vss vss npn13G2 selft=0
xq2c e2 e2 vss vss npn13G2 selft=0
xq2d e2 e2 vss vss npn13G2 selft=0
xq2e e2 e2 vss vss npn13G2 selft=0
xq2f e2 e2 vss vss npn13G2 selft=0
xq2g e2 e2 vss vss npn13G2 selft=0
xq2h e2 e2 vss vss npn13G2 selft=0

* LOOP AMPLIFIER
* B' has the higher impedance, so it drives the input that raises vg (DR2).
xrso vdda so vdda ravik_res38                      ; half-width copy, 5.5 uA of OTA bias
xpo ib vg so vdda sg13_hv_pmos w=20u l=1u ng=5
xota bp ap vgo ib vdda vss ravik_ota

* CASCODE AND SINK BIAS
* The sink mirror's diode also biases every PMOS cascode: vc sits near 1.0 V, inside the
* window from A' - Vth,p to vdda - 1.5 V at every corner.
xrsv vdda sv vdda ravik_res19
xpv cv vg sv vdda sg13_hv_pmos w=40u l=1u ng=5
xkv vc vc cv vdda sg13_hv_pmos w=40u l=1u ng=5
xnv vc vc nv vss sg13_hv_nmos w=20u l=2u ng=5     ; 5 fingers of 4/2, the sink halves use 19
xrnva nv vss vss ravik_res19                      ; 0.2 V in two strings, the sink halves take 5 units twice
xrnvb nv vss vss ravik_res19

* START-UP AND READY
* Until ready_a, a small current into A holds A' some 10 mV above B' at low current, where
* both branches are equal resistors, so the OTA's offset cannot park the core there.
xstart vg ready_a vdda vss ravik_startup
xsi a ready_a vdda vdda sg13_hv_pmos w=0.5u l=120u ; about 0.15 uA at 3.3 V, off once ready
.ends ravik_refcore
