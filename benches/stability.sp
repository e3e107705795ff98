Ravik reference loop stability: Tian's double injection at vg with every load in place

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_frontend.spice

.param vdda=3.3 range=0 vset=0.9
.param tk=27                                    ; the corner's temperature, set in the control block

* SUPPLIES AND INPUTS
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
vrange range 0 {range*vdd}
vsetsrc vsetin 0 {vset}
rset vsetin vset 200
vclk clk 0 0
vfbsrc vfbin 0 {vset}
rfb vfbin vfb 200

* LOOP BREAK
* vgo is the OTA output and vg every PMOS gate with its wire. The probe keeps the DC path, so
* the operating point is the closed loop's.
vprobe vg vgo dc 0 ac 1
iprobe 0 vg dc 0 ac 0

* OPERATING POINT
* Newton starts from the node set that the psrr bench shares (front_nodeset.inc).
.include $ROOT/benches/front_nodeset.inc
.option itl1=500 rshunt=1e11 klu

* CONVERTER CORE
* The clock is held low, so the comparators only load the ladder, vfb and nb. Of the top level's
* wire loads only vg's is in (wires=0). The others move the margin by under 0.01 deg, but with
* them the default solver lost the operating point at ff_hot, -40 C, range high, and KLU lost it
* under the planted nulling-resistor fault at tt, -40 C, range low.
xcore vg vgo vc ready_a vdda 0 ravik_refcore
xfront vfb vset range clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vg vc ready_a ready_d
+ vdda vdd 0 ravik_frontend wires=0

.control
* The node set follows the corner's temperature, which only the control language can read, so
* the circuit is set up again once tk holds it.
alterparam tk=$temp
reset

* VOLTAGE INJECTION
ac dec 20 10 1g
let i_voltage = -i(vprobe)
let v_voltage = v(vg)

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let i_current = -i(vprobe)
let v_current = v(vg)
let i_voltage = ac1.i_voltage
let v_voltage = ac1.v_voltage

* LOOP GAIN
* Tian: T = (2(AD - BC) - A + D)/(2(BC - AD) + A - D + 1), with A and C the probe current and
* node voltage under current injection and B and D the same under voltage injection.
let numerator = 2*(i_current*v_voltage - i_voltage*v_current) - i_current + v_voltage
let denominator = 2*(i_voltage*v_current - i_current*v_voltage) + i_current - v_voltage + 1
let loop_gain = numerator/denominator
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
let dc_gain_db = loop_db[0]
let dc_real = real(loop_gain)
let dc_real = dc_real[0]
let dc_gain_sign = (dc_real gt 0) - (dc_real lt 0)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
if dc_gain_sign > 0
  let pm_deg = 180 + phase_ugf
else
  let pm_deg = -180
end
print dc_gain_db dc_gain_sign ugf_hz pm_deg
wrdata loop.txt loop_db loop_phase
.endc
.end
