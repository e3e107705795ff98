Ravik encoder in d_cosim, digital only

.param vdd = 1.2
.csparam vdd = {vdd}

* STIMULUS
vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.1n {vdd})
vready ready_d 0 pwl(0 0 32n 0 32.1n {vdd} 612n {vdd} 612.1n 0)

* Bits 1 to 4, 5 to 11, 13, and 12 with 14 and 15 are driven in four groups.
* Bit 13 is high in the first two phases, which leaves a gap at bit 12 to be filled
* in the first (code +4) and a lone bit to be removed in the second (code -4).
vlow low 0 pwl(0 {vdd} 402n {vdd} 402.1n 0 502n 0 502.1n {vdd})
vmid mid 0 pwl(0 {vdd} 302n {vdd} 302.1n 0 502n 0 502.1n {vdd})
vbub bubble 0 pwl(0 {vdd} 402n {vdd} 402.1n 0 502n 0 502.1n {vdd})
vtop top 0 pwl(0 0 502n 0 502.1n {vdd})

* BRIDGES
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p

ain [clk rst_n ready_d low mid bubble top] [clk_d rst_n_d ready_d_d low_d mid_d bubble_d top_d] to_digital

* ENCODER
* Vector ports take their first node as the most significant bit.
.model encoder d_cosim simulation="ivlng" sim_args=["build/ravik_encoder.vvp"]
aenc [top_d top_d bubble_d top_d mid_d mid_d mid_d mid_d mid_d mid_d mid_d low_d low_d low_d low_d ready_d_d rst_n_d clk_d]
+ [ready_o under_o over_o code3_o code2_o code1_o code0_o] encoder

aout [ready_o under_o over_o code3_o code2_o code1_o code0_o] [ready under over code3 code2 code1 code0] to_analog

.control
tran 100p 660n

* CHECKS
* Each output word packs {ready, under, over, code} and is read 1 ns before a rising edge,
* but for one read 2 ns after ready_d falls between two edges, which must find ready and the
* outputs cleared without an edge.
let word = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(over) + 32*v(under) + 64*v(ready)) / vdd
compose times values 209n 219n 289n 389n 489n 589n 614n 649n
compose expected values 0 68 68 76 104 87 0 0
let failures = 0
let index = 0
while index < length(times)
  let at_time = times[index]
  let wanted = expected[index]
  meas tran seen find word at=$&at_time
  if abs(seen - wanted) > 0.01
    let failures = failures + 1
    echo mismatch at $&at_time: word $&seen, expected $&wanted
  end
  let index = index + 1
end
echo cosim_checks = $&index
echo cosim_failures = $&failures
.endc

.end
