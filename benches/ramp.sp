Ravik ramp: whole converter on a slow vfb ramp through both flags, encoder in d_cosim

.include ../spice/ravik.spice

.param vdda=3.3 range=0 vset=0.9 fclk=1e8
.param lsb={0.01*(1+range)} period={1/fclk}
.param power_up=3u                              ; supplies up and the reference settled, clock held low
.param lead=20                                  ; reset, two synchroniser stages and 16 cycles of ready count, one spare
.param ramp_start={power_up+lead*period}
.param ramp_end={ramp_start+128*period}
.csparam period={period}
.csparam ramp_start={ramp_start}
.csparam ramp_end={ramp_end}
.csparam logic_high={vdd}

* TRANSIENT TOLERANCES
* The rppd model's internal branch currents stall the step at breakpoints unless the current
* and voltage tolerances are eased to 100 pA and 10 uV, far below what is measured here.
* The ramp judges codes, so it runs on KLU with a reltol of 5e-4 in place of the 1e-4 that the
* start-up and DC benches need, which halves its CPU time. At 1e-3 some runs stopped with a time
* step too small at the start of a clock edge (design notes).
.option abstol=1e-10 vntol=1e-5
.option klu reltol=5e-4

* SUPPLIES
* The run starts from power-up, since the whole converter has no reliable DC operating
* point in ngspice (its latches and the reference loop defeat gmin and source stepping).
* Both supplies are up within 0.5 us and the reference then starts on its own. The clock is
* held low until power_up, because every clocked cycle costs seconds of CPU.
vdda vdda 0 pwl(0 0 0.5u {vdda})
vdd vdd 0 pwl(0 0 0.1u {vdd})

* INPUTS
* Sample n is taken at the rising edge at ramp_start + n periods, where vfb = vset + (0.125 n - 8.4375) LSB, so every
* ideal transition lies midway between two samples.
vsetsrc vsetin 0 {vset}
rset vsetin vset 200
vfbsrc vfbin 0 pwl(0 {vset-8.4375*lsb} {ramp_start} {vset-8.4375*lsb} {ramp_end} {vset+7.5625*lsb})
rfb vfbin vfb 200
vclk clksrc 0 pulse(0 {vdd} {power_up+period-50p} 100p 100p {period/2-100p} {period})
rclk clksrc clkin 50
vrange range 0 {range*vdd}
vrst rst 0 pwl(0 0 {power_up+2.2*period} 0 {power_up+2.2*period+100p} {vdd})

* CONVERTER
xravik vfb vset clkin range q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk ready_d
+ vdda vdd 0 ravik

* ENCODER
* Every therm input carries a flip-flop pin's load, and both bridges have explicit delays.
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f
cq4 q4 0 3f
cq5 q5 0 3f
cq6 q6 0 3f
cq7 q7 0 3f
cq8 q8 0 3f
cq9 q9 0 3f
cq10 q10 0 3f
cq11 q11 0 3f
cq12 q12 0 3f
cq13 q13 0 3f
cq14 q14 0 3f
cq15 q15 0 3f
ccl clk 0 3f
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
ain [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 ready_d rst clk]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 dready drst dclk] to_digital
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/ravik_encoder.vvp"]
aenc [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 dready drst dclk]
+ [oready ounder oover ocode3 ocode2 ocode1 ocode0] encoder
aout [oready ounder oover ocode3 ocode2 ocode1 ocode0] [ready under over code3 code2 code1 code0] to_analog

.tran 1n {ramp_end+3*period}
.save v(ready) v(under) v(over) v(code3) v(code2) v(code1) v(code0) v(vdda) v(vdd) i(vdda) i(vdd)

.control
* An XSPICE device sets trtol to 1 for the whole circuit, which doubles the steps per cycle.
* xtrtol puts back the default of 7.
set xtrtol=7
run

* POWER
let supply = -(v(vdda)*i(vdda) + v(vdd)*i(vdd))
meas tran supply_w avg supply from=$&ramp_start to=$&ramp_end
let power_mw = supply_w*1e3
print power_mw

* CODES
* Cycle k is read 0.3 periods before the edge at ramp_start + (k + 1) periods, so sample n
* appears in cycle n + 1.
linearize v(ready) v(under) v(over) v(code3) v(code2) v(code1) v(code0)
let step = 1n
let half = logic_high/2
let cycle = 0
while cycle < 131
  let index = floor((ramp_start + (cycle + 1)*period - 0.3*period)/step)
  let b3 = v(code3)[index] gt half
  let b2 = v(code2)[index] gt half
  let b1 = v(code1)[index] gt half
  let b0 = v(code0)[index] gt half
  let flag_over = v(over)[index] gt half
  let flag_under = v(under)[index] gt half
  let flag_ready = v(ready)[index] gt half
  echo "cycle $&cycle code $&b3$&b2$&b1$&b0 over $&flag_over under $&flag_under ready $&flag_ready"
  let cycle = cycle + 1
end
.endc
.end
