Ravik start-up with 5 mV of OTA input offset either way: the startup bench's ramp

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_mirror.spice
.include ../spice/ravik_ladder.spice
.include ../spice/ravik_comparator.spice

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
xcore vg vg vc ready_a vdda 0 ravik_refcore
xmirror vg vc ready_a range top bot nb ready_d vdda vdd 0 ravik_mirror
xladder top bot vset t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ravik_ladder
xwvg vg 0 cparasitic c=50f

* WIRE LOADS
* The wire capacitance of the converter's top level, so the nets here load the core as they will
* on the chip.
xwvc vc 0 cparasitic c=40f
xwnb nb 0 cparasitic c=80f
xwvfb vfb 0 cparasitic c=80f
xwvset vset 0 cparasitic c=30f
xwtop top 0 cparasitic c=30f
xwbot bot 0 cparasitic c=30f
xwt1 t1 0 cparasitic c=10f
xwt2 t2 0 cparasitic c=10f
xwt3 t3 0 cparasitic c=10f
xwt4 t4 0 cparasitic c=10f
xwt5 t5 0 cparasitic c=10f
xwt6 t6 0 cparasitic c=10f
xwt7 t7 0 cparasitic c=10f
xwt8 t8 0 cparasitic c=10f
xwt9 t9 0 cparasitic c=10f
xwt10 t10 0 cparasitic c=10f
xwt11 t11 0 cparasitic c=10f
xwt12 t12 0 cparasitic c=10f
xwt13 t13 0 cparasitic c=10f
xwt14 t14 0 cparasitic c=10f
xwt15 t15 0 cparasitic c=10f

* COMPARATOR LOADS
xc1 vfb t1 clk nb q1 vdd 0 ravik_comparator
xc2 vfb t2 clk nb q2 vdd 0 ravik_comparator
xc3 vfb t3 clk nb q3 vdd 0 ravik_comparator
xc4 vfb t4 clk nb q4 vdd 0 ravik_comparator
xc5 vfb t5 clk nb q5 vdd 0 ravik_comparator
xc6 vfb t6 clk nb q6 vdd 0 ravik_comparator
xc7 vfb t7 clk nb q7 vdd 0 ravik_comparator
xc8 vfb t8 clk nb q8 vdd 0 ravik_comparator
xc9 vfb t9 clk nb q9 vdd 0 ravik_comparator
xc10 vfb t10 clk nb q10 vdd 0 ravik_comparator
xc11 vfb t11 clk nb q11 vdd 0 ravik_comparator
xc12 vfb t12 clk nb q12 vdd 0 ravik_comparator
xc13 vfb t13 clk nb q13 vdd 0 ravik_comparator
xc14 vfb t14 clk nb q14 vdd 0 ravik_comparator
xc15 vfb t15 clk nb q15 vdd 0 ravik_comparator

.save v(vdda) v(t1) v(t15) v(top) v(ready_d)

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
  let lsb = (v(t15)-v(t1))/14
  let last = length(time) - 1
  let lsb_final = lsb[last]
  let settle_error = abs(lsb/lsb_final-1)
  let outside = (v(ready_d) gt logic_high/2)*(abs(lsb/nominal-1) gt 0.05)
  meas tran supply_up when v(vdda)=2.999 cross=last
  meas tran settled when settle_error=0.01 cross=last
  meas tran peak max v(top)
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
