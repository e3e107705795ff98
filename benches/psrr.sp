Ravik supply rejection of the LSB: an ac source on vdda with the reference loop closed

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_frontend.spice

.param vdda=3.3 range=0 vset=0.9
.param tk=27                                    ; the corner's temperature, set in the control block

* SUPPLIES AND INPUTS
* vdda carries the ac source; vdd, vset and vfb are quiet.
vdda vdda 0 dc {vdda} ac 1
vdd vdd 0 {vdd}
vrange range 0 {range*vdd}
vsetsrc vsetin 0 {vset}
rset vsetin vset 200
vclk clk 0 0
vfbsrc vfbin 0 {vset}
rfb vfbin vfb 200

* OPERATING POINT
* The stability bench's node set; the loop is closed here, vg tied to the OTA output.
.include $ROOT/benches/front_nodeset.inc
.option itl1=500 rshunt=1e11 klu

* CONVERTER CORE
* As in the stability bench, with the clock held low and only vg's wire load (wires=0), so that
* both benches solve the same circuit.
xcore vg vg vc ready_a vdda 0 ravik_refcore
xfront vfb vset range clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vg vc ready_a ready_d
+ vdda vdd 0 ravik_frontend wires=0

.control
alterparam tk=$temp
reset
op
let lsb_dc = (v(xfront.t15)-v(xfront.t1))/14
ac dec 20 100 100meg

* LSB PER VOLT OF VDDA
* The ladder's span (t15 - t1)/14 against its DC value, for 1 V of ac on vdda, and each half on
* its own (upper (t15 - vset)/7, lower (vset - t1)/7), all relative to the LSB at DC.
let lsb_ac = (v(xfront.t15)-v(xfront.t1))/14/op1.lsb_dc
let upper_ac = (v(xfront.t15)-v(vset))/7/op1.lsb_dc
let lower_ac = (v(vset)-v(xfront.t1))/7/op1.lsb_dc
let lsb_db = db(lsb_ac)
let upper_db = db(upper_ac)
let lower_db = db(lower_ac)
meas ac lsb_1k find lsb_db at=1k
meas ac lsb_100k find lsb_db at=100k
meas ac lsb_1meg find lsb_db at=1meg
meas ac lsb_10meg find lsb_db at=10meg
meas ac upper_100k find upper_db at=100k
meas ac upper_1meg find upper_db at=1meg
meas ac lower_100k find lower_db at=100k
meas ac lower_1meg find lower_db at=1meg
* rejection in dB, positive: 60 means the LSB moves by 0.1% for 1 V of vdda
let psrr_1khz_db = -lsb_1k
let psrr_100khz_db = -lsb_100k
let psrr_1mhz_db = -lsb_1meg
let psrr_10mhz_db = -lsb_10meg
let upper_psrr_100khz_db = -upper_100k
let upper_psrr_1mhz_db = -upper_1meg
let lower_psrr_100khz_db = -lower_100k
let lower_psrr_1mhz_db = -lower_1meg
print psrr_1khz_db psrr_100khz_db psrr_1mhz_db psrr_10mhz_db
print upper_psrr_100khz_db upper_psrr_1mhz_db lower_psrr_100khz_db lower_psrr_1mhz_db
wrdata psrr.txt lsb_db
.endc
.end
