Ravik start-up with 5 mV of OTA input offset either way: the startup bench's ramp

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
* offset_up, offset_down: the ramp with 5 mV of OTA input offset either way, set on the
*   threshold of the B' input device
foreach case 4 5
  set stop = 13u
  if $case = 4
    set name_settle = offset_up_settle_us
    set name_peak = offset_up_peak_tap_v
    set name_final = offset_up_final_error_pct
    set name_early = offset_up_ready_early_us
  end
  if $case = 5
    set name_settle = offset_down_settle_us
    set name_peak = offset_down_peak_tap_v
    set name_final = offset_down_final_error_pct
    set name_early = offset_down_ready_early_us
  end
  reset
  if $case = 4
    alter @n.xcore.xota.xinp.nsg13_hv_nmos[delvto]=-0.005
  end
  if $case = 5
    alter @n.xcore.xota.xinp.nsg13_hv_nmos[delvto]=0.005
  end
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
end
.endc
.end
