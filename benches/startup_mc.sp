Ravik start-up over mismatch: reference, mirrors, ladder and comparator inputs from a vdda ramp

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_mirror.spice
.include ../spice/ravik_ladder.spice
.include ../spice/ravik_comparator.spice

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

.save v(t1) v(t15)

.control
* With offset set, the B' input device takes that threshold shift in place of its own draw.
if input_offset ne 0
  alter @n.xcore.xota.xinp.nsg13_hv_nmos[delvto]=$&input_offset
end
tran 10n 13u
let nominal = 0.01*(1+range_high)
let lsb = (v(t15)-v(t1))/14
let last = length(time) - 1
let final_error = (lsb[last]/nominal-1)*100
echo ramp_final_error_pct = $&final_error
.endc
.end
