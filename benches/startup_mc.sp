Ravik start-up over mismatch: reference, mirrors, ladder and comparator inputs from a vdda ramp

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_frontend.spice

.param vdda=3.3 range=0 vset=0.9 offset=0
.csparam range_high={range}
.csparam input_offset={offset}

* TRANSIENT TOLERANCES
* The rppd model's internal branch currents stall the step at breakpoints unless the current
* and voltage tolerances are eased to 100 pA and 10 uV, far below what is measured here.
* Every node also has 1 Tohm to ground, which carries 3 pA at most.
.option abstol=1e-10 vntol=1e-5 rshunt=1e12

* SUPPLY
vdda vdda 0 pwl(0 0 1n 0 10.001u {vdda})
vdd vdd 0 {vdd}

* INPUTS
vrange range 0 {range*vdd}
vsetsrc vsetin 0 {vset}
rset vsetin vset 200
vclk clk 0 0
vfbsrc vfbin 0 {vset}
rfb vfbin vfb 200

* CONVERTER CORE
* The clock is held low, so the comparators only load the ladder, vfb and nb.
xcore vg vg vc ready_a vdda 0 ravik_refcore
xfront vfb vset range clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vg vc ready_a ready_d
+ vdda vdd 0 ravik_frontend

.save v(xfront.t1) v(xfront.t15)

.control
* With offset set, the B' input device takes that threshold shift in place of its own draw.
if input_offset ne 0
  alter @n.xcore.xota.xinp.nsg13_hv_nmos[delvto]=$&input_offset
end

* The run starts from every node at 0 V (uic) rather than from an operating point with vdda at
* 0 V, where the unbiased core left Newton, gmin and source stepping and the transient fallback
* in 14 of the 30 samples at ss_cold. vdd's own nodes settle within the first steps.
tran 10n 13u uic
let nominal = 0.01*(1+range_high)
let lsb = (v(xfront.t15)-v(xfront.t1))/14
let last = length(time) - 1
let final_error = (lsb[last]/nominal-1)*100
echo ramp_final_error_pct = $&final_error
.endc
.end
