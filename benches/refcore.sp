Ravik reference core alone: loop gain at vg with lumped loads, and one branch copy

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_units.spice

.param vdda=3.3

* SUPPLIES
vdda vdda 0 {vdda}

* LOOP BREAK
vprobe vg vgo dc 0 ac 1
iprobe 0 vg dc 0 ac 0

* LOADS
* Both mirror halves and the wires of the level above: an AC run of the mirror gives 0.60 pF
* on vg and 0.97 pF on vc at tt (0.61 and 1.01 pF at ff_hot), and the wires to the mirror add
* 50 and 40 fF.
cvg vg 0 0.65p
cvc vc 0 1.0p
cready ready_a 0 50f

* BRANCH COPY
* A copy with the branch's own fingers and units, so its drain current is one branch current.
xrcopy vdda scopy vdda ravik_res19
xpcopy ccopy vg scopy vdda sg13_hv_pmos w=40u l=1u ng=5
xkcopy dcopy vc ccopy vdda sg13_hv_pmos w=40u l=1u ng=5
vsense dcopy vsink dc 0
rsink vsink 0 40k

* OPERATING POINT
.nodeset v(vg)={vdda-1.35} v(vc)=1.0 v(xcore.a)=0.70 v(xcore.b)=0.70 v(xcore.e2)=0.65
.nodeset v(xcore.ap)=1.15 v(xcore.bp)=1.15 v(ready_a)={vdda}
.option itl1=500 rshunt=1e12

* CORE
xcore vg vgo vc ready_a vdda 0 ravik_refcore

.control
op
let branch_ua = i(vsense)*1e6
print branch_ua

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
let numerator = 2*(i_current*v_voltage - i_voltage*v_current) - i_current + v_voltage
let denominator = 2*(i_voltage*v_current - i_current*v_voltage) + i_current - v_voltage + 1
let loop_gain = numerator/denominator
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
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
print dc_gain_sign ugf_hz pm_deg
.endc
.end
