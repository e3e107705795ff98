Ravik LSB over temperature: reference core, mirrors and ladder, DC

.include ../spice/ravik_refcore.spice
.include ../spice/ravik_mirror.spice
.include ../spice/ravik_ladder.spice

.param vdda=3.3 range=0 vset=0.9

* SUPPLIES AND INPUTS
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
vrange range 0 {range*vdd}
vsetsrc vsetin 0 {vset}
rset vsetin vset 200

* CONVERTER CORE
xcore vg vg vc ready_a vdda 0 ravik_refcore
xmirror vg vc ready_a range top bot nb ready_d vdda vdd 0 ravik_mirror
xladder top bot vset t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ravik_ladder

* COMPARATOR LOADS
* The comparators are left out. In DC they draw only gate leakage from the taps, which moved
* no figure by more than 1e-4 of itself at tt and ff_hot, and their SR latches, which have
* no state of their own in DC, sent Newton into gmin stepping and false states.

* OPERATING POINT
* The sweep starts from the converter's normal state at 27 C, given on every named node of the
* core, the mirror and the start-up. With part of the nodes left out, Newton failed at some points
* and the gmin, source and transient fallbacks of ngspice led the sweeps into a false state. A
* 1 Tohm shunt on every node made Newton fail more often, and 1 Gohm moves the LSB by about 1%.
.nodeset v(vg)={vdda-1.35} v(vc)=1.0 v(nb)=0.42 v(ready_a)={vdda} v(ready_d)={vdd}
.nodeset v(xcore.a)=0.70 v(xcore.b)=0.70 v(xcore.e2)=0.65 v(xcore.ap)=1.15 v(xcore.bp)=1.15
.nodeset v(xcore.sa)={vdda-0.4} v(xcore.sb)={vdda-0.4} v(xcore.sv)={vdda-0.4} v(xcore.so)={vdda-0.4}
.nodeset v(xcore.ca)={vdda-0.82} v(xcore.cb)={vdda-0.82} v(xcore.cv)={vdda-0.82}
.nodeset v(xcore.nv)=0.2 v(xcore.ib)=0.68
.nodeset v(xcore.xota.first)={vdda-0.79} v(xcore.xota.mirror)={vdda-0.78} v(xcore.xota.tail)=0.42
.nodeset v(xcore.xota.zero)={vdda-1.35}
.nodeset v(xcore.xstart.sp)={vdda-0.4} v(xcore.xstart.s)=1.04 v(xcore.xstart.t)=0.014
.nodeset v(xcore.xstart.u)={vdda} v(xcore.xstart.low)=0 v(xcore.xstart.w)=0.02
.nodeset v(xcore.xstart.sc)={vdda} v(xcore.xstart.d)={vdda} v(xcore.xstart.x)=0
.nodeset v(xcore.xstart.rn1)={vdda} v(xcore.xstart.rn2)={vdda}
.nodeset v(xmirror.s1)={vdda-0.4} v(xmirror.s2)={vdda-0.4} v(xmirror.sn)={vdda-0.4}
.nodeset v(xmirror.c1)={vdda-0.82} v(xmirror.c2)={vdda-0.82} v(xmirror.cn)={vdda-0.82}
.nodeset v(xmirror.k1)=0.2 v(xmirror.k2s)=0.2
.nodeset v(top)={vset+0.076*(1+range)} v(bot)={vset-0.085*(1+range)}
.nodeset v(xmirror.xs)={vset+0.082+0.076*range} v(xmirror.xk)={vset-0.091-0.085*range}
.nodeset v(xmirror.h2)={0.9*(1-range)+(vset+0.168)*range} v(xmirror.ds)={0.89*(1-range)}
.nodeset v(xmirror.k2)={(vdda-1.21)*(1-range)+(vset-0.18)*range} v(xmirror.dk)={vdda-0.9*(1-range)}
.nodeset v(xmirror.rh)={range*vdda} v(xmirror.rhb)={(1-range)*vdda} v(xmirror.rangeb)={(1-range)*vdd}
.nodeset v(xmirror.vdn)=0 v(xmirror.rpb)=0 v(xmirror.rp)={vdda} v(xmirror.rpl)=0
.nodeset v(xmirror.ready_h)={vdda} v(xmirror.yd)=0 v(xmirror.ydn)=0 v(xmirror.ps)=0 v(xmirror.pk)={vdda}
.option itl1=500 itl2=1000

* The preamp-bias copy in the mirror has a branch's fingers and units, and stays a schematic
* device when the core is extracted.
.save v(t1) v(t15) v(range) v(vdd) @n.xmirror.xpn.nsg13_hv_pmos[ids]

.control
* Both sweeps start at 27 C, where the operating point converges, and walk outwards one
* step at a time. A fresh operating point at -40 C is not reliable.
dc temp 27 -40 -6.7
let lsb = (v(t15)-v(t1))/14
let nominal = 0.01*(1+v(range)/v(vdd))
let cold_error = maximum(abs(lsb/nominal-1))*100
let cold_high = maximum(lsb/nominal-1)*100
let cold_low = minimum(lsb/nominal-1)*100
let cold_max = maximum(lsb)
let cold_min = minimum(lsb)
let lsb_27 = lsb[0]
let lsb_cold_mv = lsb[10]*1e3
let branch = @n.xmirror.xpn.nsg13_hv_pmos[ids]
let i_branch_ua = branch[0]*1e6
print lsb_cold_mv i_branch_ua
wrdata lsb_cold.txt lsb
set cold_error = "$&cold_error"
set cold_high = "$&cold_high"
set cold_low = "$&cold_low"
set cold_max = "$&cold_max"
set cold_min = "$&cold_min"
set lsb_27 = "$&lsb_27"

dc temp 27 125 9.8
let lsb = (v(t15)-v(t1))/14
let nominal = 0.01*(1+v(range)/v(vdd))
let hot_error = maximum(abs(lsb/nominal-1))*100
let lsb_hot_mv = lsb[10]*1e3
let error_pct = max(hot_error, $cold_error)
let high_error_pct = max(maximum(lsb/nominal-1)*100, $cold_high)
let low_error_pct = min(minimum(lsb/nominal-1)*100, $cold_low)
let highest = max(maximum(lsb), $cold_max)
let lowest = min(minimum(lsb), $cold_min)
let drift_ppm = (highest-lowest)/$lsb_27/165*1e6
let lsb_27_mv = $lsb_27*1e3
print lsb_hot_mv lsb_27_mv error_pct high_error_pct low_error_pct drift_ppm
wrdata lsb_hot.txt lsb
.endc
.end
