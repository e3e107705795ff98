Ravik ready fall: ready_d against the ladder when ready_a is cut with the reference running

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_frontend.spice

.param vdda=3.3 range=0 vset=0.9 tcut=4u
.csparam logic_high={vdd}
.csparam tcut={tcut}
.csparam range_high={range}

* TRANSIENT TOLERANCES
* The rppd model's internal branch currents stall the step at breakpoints unless the current
* and voltage tolerances are eased to 100 pA and 10 uV, far below what is measured here.
.option abstol=1e-10 vntol=1e-5

* SUPPLIES
* vdda rises in 1 us, as in the start-up bench's dip case, and the reference is settled with
* ready_a high well before tcut at every corner.
vdda vdda 0 pwl(0 0 1n 0 1u {vdda})
vdd vdd 0 {vdd}

* INPUTS
vrange range 0 {range*vdd}
vsetsrc vsetin 0 {vset}
rset vsetin vset 200
vclk clk 0 0
vfbsrc vfbin 0 {vset}
rfb vfbin vfb 200

* READY_A CUT
* The core's ready_a drives the front end through a gate that falls in 100 ps at tcut, as when
* the start-up clears ready_a (R6). The core's own ready_a node keeps its load.
vgate gate 0 pwl(0 1 {tcut} 1 {tcut+100p} 0)
bcut ready_a 0 v={v(ready_core)*v(gate)}

* CONVERTER CORE
* The clock is held low, so the comparators only load the ladder, vfb and nb.
xcore vg vg vc ready_core vdda 0 ravik_refcore
xfront vfb vset range clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vg vc ready_a ready_d
+ vdda vdd 0 ravik_frontend

.save v(ready_a) v(ready_d) v(xfront.t1) v(xfront.t15)

.control
let tstop = tcut+50e-9
tran 10n $&tstop
let nominal = 0.01*(1+range_high)
let lsb = (v(xfront.t15)-v(xfront.t1))/14
let error = abs(lsb/nominal-1)
let outside = (v(ready_d) gt logic_high/2)*(error gt 0.05)
meas tran ready_before find v(ready_d) at=$&tcut
meas tran error_before find error at=$&tcut
meas tran ready_d_fell when v(ready_d)=$&logic_high/2 fall=last
meas tran lsb_left when error=0.05 rise=last
meas tran early integ outside from=$&tcut
* ready_d must be high, and the LSB within 5%, before the cut, or the case did not start
let ready_high_before = ready_before/logic_high
let error_before_pct = error_before*100
let lead_ns = (lsb_left-ready_d_fell)*1e9
let ready_early_ns = early*1e9
echo ready_high_before = $&ready_high_before
echo error_before_pct = $&error_before_pct
echo lead_ns = $&lead_ns
echo ready_early_ns = $&ready_early_ns
.endc
.end
