Ravik start-up: reference, mirrors, ladder and comparator inputs from a vdda ramp, a dip and a step

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_frontend.spice

.param vdda=3.3 range=0 vset=0.9
.csparam logic_high={vdd}
.csparam supply_high={vdda}
.csparam range_high={range}

* TRANSIENT TOLERANCES
* The rppd model's internal branch currents stall the step at breakpoints unless the current
* and voltage tolerances are eased to 100 pA and 10 uV, far below what is measured here.
.option abstol=1e-10 vntol=1e-5

* SUPPLY WAVEFORM
* Six corners of a piecewise-linear vdda, rewritten for each case with alterparam, one name to
* a line because ngspice takes only the first of several. Corners that a case does not need lie
* beyond its run, since every breakpoint costs a step near zero. The first case is the ramp
* from zero to vdda in 10 us.
.param p1=1n p2=10.001u p3=100u p4=101u p5=102u
.param u0=0 u1=0 u2={vdda} u3={vdda} u4={vdda} u5={vdda}
vdda vdda 0 pwl(0 {u0} {p1} {u1} {p2} {u2} {p3} {u3} {p4} {u4} {p5} {u5})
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

.save v(vdda) v(xfront.t1) v(xfront.t15) v(xfront.top) v(ready_d)

.control

* CASES
* ramp: 0 to vdda in 10 us (the startup row)
* dip: vdda up in 1 us, then from its corner value to 1.2 V for 2 us and back
* step: 0 to vdda in 10 ns, which leaves the core in its zero-current state at full vdda
foreach case 1 2 3
  set name_settle = settle_us
  set name_peak = ramp_peak_tap_v
  set name_final = ramp_final_error_pct
  set name_early = ramp_ready_early_us
  set stop = 13u
  if $case = 2
    alterparam p1=1u
    alterparam p2=4u
    alterparam p3=4.1u
    alterparam p4=6.1u
    alterparam p5=6.2u
    alterparam u0=0
    alterparam u1=$&supply_high
    alterparam u2=$&supply_high
    alterparam u3=1.2
    alterparam u4=1.2
    alterparam u5=$&supply_high
    set name_settle = dip_settle_us
    set name_peak = dip_peak_tap_v
    set name_final = dip_final_error_pct
    set name_early = dip_ready_early_us
    set stop = 12u
  end
  if $case = 3
    alterparam p1=1n
    alterparam p2=11n
    alterparam p3=100u
    alterparam p4=101u
    alterparam p5=102u
    alterparam u0=0
    alterparam u1=0
    alterparam u2=$&supply_high
    alterparam u3=$&supply_high
    alterparam u4=$&supply_high
    alterparam u5=$&supply_high
    set name_settle = step_settle_us
    set name_peak = step_peak_tap_v
    set name_final = step_final_error_pct
    set name_early = step_ready_early_us
    set stop = 6u
  end
  reset
  tran 10n $stop

  let nominal = 0.01*(1+range_high)
  let lsb = (v(xfront.t15)-v(xfront.t1))/14
  let last = length(time) - 1
  let lsb_final = lsb[last]
  let settle_error = abs(lsb/lsb_final-1)
  let outside = (v(ready_d) gt logic_high/2)*(abs(lsb/nominal-1) gt 0.05)
  meas tran supply_up when v(vdda)=2.999 cross=last
  meas tran settled when settle_error=0.01 cross=last
  meas tran peak max v(xfront.top)
  meas tran early integ outside
  let settle_time = (settled-supply_up)*1e6
  let settle = settle_time*(settle_time gt 0)
  let final_error = (lsb_final/nominal-1)*100
  let ready_early = early*1e6
  echo $name_settle = $&settle
  echo $name_peak = $&peak
  echo $name_final = $&final_error
  echo $name_early = $&ready_early
  wrdata startup_$case lsb v(vdda) v(ready_d)
end
.endc
.end
