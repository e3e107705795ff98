Ravik with vdda at 0 V and vdd up: ready low, code 0 and no current from vset

.include ../spice/ravik.spice

.param range=0 vset=0.9 fclk=1e8
.param period={1/fclk}
.csparam vdd={vdd}
.csparam period={period}

* SUPPLIES
* vdda is held at 0 V whatever the corner says, as in the buck's soft start before the
* analog supply is up.
vdda vdda 0 0
vdd vdd 0 {vdd}

* INPUTS
vsetsrc vsetin 0 {vset}
rset vsetin vset 200
vfbsrc vfbin 0 0
rfb vfbin vfb 200
vclk clksrc 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
rclk clksrc clkin 50
vrange range 0 {range*vdd}
vrst rst 0 pwl(0 0 {2.2*period} 0 {2.2*period+100p} {vdd})

* CONVERTER
xravik vfb vset clkin range q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk ready_d
+ vdda vdd 0 ravik

* ENCODER
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
ain [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 ready_d rst clk]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 dready drst dclk] to_digital
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/ravik_encoder.vvp"]
aenc [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 dready drst dclk]
+ [oready ounder oover ocode3 ocode2 ocode1 ocode0] encoder
aout [oready ounder oover ocode3 ocode2 ocode1 ocode0] [ready under over code3 code2 code1 code0] to_analog

* The encoder is an XSPICE device, so ngspice sets trtol to 1 for the whole circuit; xtrtol
* puts back the default of 7, and the run takes KLU as the ramp does.
.option klu
.tran 100p {30*period}
.save v(ready) v(under) v(over) v(code3) v(code2) v(code1) v(code0) i(vsetsrc) v(ready_d)

.control
set xtrtol=7
run
let outputs = (v(ready)+v(under)+v(over)+v(code3)+v(code2)+v(code1)+v(code0))/vdd
meas tran outputs_high max outputs from=$&period
meas tran vset_draw avg i(vsetsrc) from=$&period
let vset_current_ua = abs(vset_draw)*1e6
print outputs_high vset_current_ua
.endc
.end
