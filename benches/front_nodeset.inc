* Node set of the converter's front end and reference core for the AC benches (stability and
* psrr), included by both so that their operating points start from one place. It reads the
* deck's parameters vdda, vdd, vset, range and tk.
*
* Newton starts from every named node of the core, mirror and comparators. The values are the
* converged operating point at tt and 27 C, with slopes over temperature and, through vdd, over
* process read from the converged points of the three corners at -40, 27 and 125 C. The cascode
* sources sit about 1.19 V above vc whatever vdda. With the 27 C values alone and no comparator
* nodes, Newton failed at 10 of the 18 points, and ngspice's gmin and source stepping and its
* transient fallback then ended in singular matrices in the rppd strings or in false states
* (422 deg once). Every node keeps a 100 Gohm shunt; 1 Gohm moves the operating point.
.nodeset v(vg)={vdda-1.33+0.46*(vdd-1.2)+0.00094*(tk-27)}
+ v(vc)={0.987-0.35*(vdd-1.2)-0.00067*(tk-27)} v(xfront.nb)={0.402-0.28*(vdd-1.2)-0.00022*(tk-27)}
+ v(ready_a)={vdda} v(ready_d)={vdd}
.nodeset v(xcore.a)={0.698-0.00122*(tk-27)} v(xcore.b)={0.698-0.00122*(tk-27)}
+ v(xcore.e2)={0.643-0.00141*(tk-27)} v(xcore.ap)={1.142-0.00124*(tk-27)}
+ v(xcore.bp)={1.142-0.00124*(tk-27)}
.nodeset v(xcore.sa)={vdda-0.4} v(xcore.sb)={vdda-0.4} v(xcore.sv)={vdda-0.4} v(xcore.so)={vdda-0.4}
.nodeset v(xcore.ca)={2.182-0.0011*(tk-27)} v(xcore.cb)={2.182-0.0011*(tk-27)}
+ v(xcore.cv)={2.182-0.0011*(tk-27)}
.nodeset v(xcore.nv)=0.2 v(xcore.ib)={0.642-0.35*(vdd-1.2)-0.0009*(tk-27)}
.nodeset v(xcore.xota.first)={vdda-0.787+0.00102*(tk-27)}
+ v(xcore.xota.mirror)={vdda-0.78+0.00102*(tk-27)}
+ v(xcore.xota.tail)={0.433+0.25*(vdd-1.2)-0.00026*(tk-27)}
.nodeset v(xcore.xota.zero)={vdda-1.33+0.46*(vdd-1.2)+0.00094*(tk-27)}
.nodeset v(xcore.xstart.sp)={vdda-0.4} v(xcore.xstart.s)=1.04 v(xcore.xstart.t)=0.014
.nodeset v(xcore.xstart.u)={vdda} v(xcore.xstart.low)=0 v(xcore.xstart.w)=0.02
.nodeset v(xcore.xstart.sc)={vdda} v(xcore.xstart.d)={vdda} v(xcore.xstart.x)=0
.nodeset v(xcore.xstart.rn1)={vdda} v(xcore.xstart.rn2)={vdda}
.nodeset v(xfront.xmirror.s1)={vdda-0.4} v(xfront.xmirror.s2)={vdda-0.4} v(xfront.xmirror.sn)={vdda-0.4}
.nodeset v(xfront.xmirror.c1)={2.182-0.0011*(tk-27)} v(xfront.xmirror.c2)={2.182-0.0011*(tk-27)}
+ v(xfront.xmirror.cn)={2.182-0.0011*(tk-27)}
.nodeset v(xfront.xmirror.k1)=0.2 v(xfront.xmirror.k2s)=0.2
.nodeset v(xfront.top)={vset+0.076*(1+range)} v(xfront.bot)={vset-0.085*(1+range)}
.nodeset v(xfront.xmirror.xs)={vset+0.082+0.076*range} v(xfront.xmirror.xk)={vset-0.091-0.085*range}
.nodeset v(xfront.xmirror.h2)={0.9*(1-range)+(vset+0.168)*range} v(xfront.xmirror.ds)={0.89*(1-range)}
.nodeset v(xfront.xmirror.k2)={(vdda-1.21)*(1-range)+(vset-0.18)*range}
+ v(xfront.xmirror.dk)={vdda-0.9*(1-range)}
.nodeset v(xfront.xmirror.rh)={range*vdda} v(xfront.xmirror.rhb)={(1-range)*vdda}
+ v(xfront.xmirror.rangeb)={(1-range)*vdd}
.nodeset v(xfront.xmirror.vdn)=0 v(xfront.xmirror.rpb)=0 v(xfront.xmirror.rp)={vdda} v(xfront.xmirror.rpl)=0
.nodeset v(xfront.xmirror.ready_h)={vdda} v(xfront.xmirror.yd)=0 v(xfront.xmirror.ydn)=0 v(xfront.xmirror.ps)=0
+ v(xfront.xmirror.pk)={vdda}
* Every comparator is in reset with the clock low: its latch nodes sit at vdd, its tail floats
* one threshold below the preamp outputs, and its SR latch is set to hold a low q, so that Newton
* does not start from the latch's metastable point. Without these nodes Newton failed at 10 of
* the 18 points.
.nodeset v(q1)=0 v(xfront.xcmp1.qb)={vdd} v(xfront.xcmp1.pq)=0 v(xfront.xcmp1.pqb)={vdd}
+ v(xfront.xcmp1.la)={vdd} v(xfront.xcmp1.lb)={vdd} v(xfront.xcmp1.xa)={vdd} v(xfront.xcmp1.xb)={vdd}
+ v(xfront.xcmp1.set)=0 v(xfront.xcmp1.rst)=0 v(xfront.xcmp1.tail)={vdd-0.65}
+ v(xfront.xcmp1.om)={vdd-0.18} v(xfront.xcmp1.op)={vdd-0.18} v(xfront.xcmp1.cs)={vset-0.45}
.nodeset v(q2)=0 v(xfront.xcmp2.qb)={vdd} v(xfront.xcmp2.pq)=0 v(xfront.xcmp2.pqb)={vdd}
+ v(xfront.xcmp2.la)={vdd} v(xfront.xcmp2.lb)={vdd} v(xfront.xcmp2.xa)={vdd} v(xfront.xcmp2.xb)={vdd}
+ v(xfront.xcmp2.set)=0 v(xfront.xcmp2.rst)=0 v(xfront.xcmp2.tail)={vdd-0.65}
+ v(xfront.xcmp2.om)={vdd-0.18} v(xfront.xcmp2.op)={vdd-0.18} v(xfront.xcmp2.cs)={vset-0.45}
.nodeset v(q3)=0 v(xfront.xcmp3.qb)={vdd} v(xfront.xcmp3.pq)=0 v(xfront.xcmp3.pqb)={vdd}
+ v(xfront.xcmp3.la)={vdd} v(xfront.xcmp3.lb)={vdd} v(xfront.xcmp3.xa)={vdd} v(xfront.xcmp3.xb)={vdd}
+ v(xfront.xcmp3.set)=0 v(xfront.xcmp3.rst)=0 v(xfront.xcmp3.tail)={vdd-0.65}
+ v(xfront.xcmp3.om)={vdd-0.18} v(xfront.xcmp3.op)={vdd-0.18} v(xfront.xcmp3.cs)={vset-0.45}
.nodeset v(q4)=0 v(xfront.xcmp4.qb)={vdd} v(xfront.xcmp4.pq)=0 v(xfront.xcmp4.pqb)={vdd}
+ v(xfront.xcmp4.la)={vdd} v(xfront.xcmp4.lb)={vdd} v(xfront.xcmp4.xa)={vdd} v(xfront.xcmp4.xb)={vdd}
+ v(xfront.xcmp4.set)=0 v(xfront.xcmp4.rst)=0 v(xfront.xcmp4.tail)={vdd-0.65}
+ v(xfront.xcmp4.om)={vdd-0.18} v(xfront.xcmp4.op)={vdd-0.18} v(xfront.xcmp4.cs)={vset-0.45}
.nodeset v(q5)=0 v(xfront.xcmp5.qb)={vdd} v(xfront.xcmp5.pq)=0 v(xfront.xcmp5.pqb)={vdd}
+ v(xfront.xcmp5.la)={vdd} v(xfront.xcmp5.lb)={vdd} v(xfront.xcmp5.xa)={vdd} v(xfront.xcmp5.xb)={vdd}
+ v(xfront.xcmp5.set)=0 v(xfront.xcmp5.rst)=0 v(xfront.xcmp5.tail)={vdd-0.65}
+ v(xfront.xcmp5.om)={vdd-0.18} v(xfront.xcmp5.op)={vdd-0.18} v(xfront.xcmp5.cs)={vset-0.45}
.nodeset v(q6)=0 v(xfront.xcmp6.qb)={vdd} v(xfront.xcmp6.pq)=0 v(xfront.xcmp6.pqb)={vdd}
+ v(xfront.xcmp6.la)={vdd} v(xfront.xcmp6.lb)={vdd} v(xfront.xcmp6.xa)={vdd} v(xfront.xcmp6.xb)={vdd}
+ v(xfront.xcmp6.set)=0 v(xfront.xcmp6.rst)=0 v(xfront.xcmp6.tail)={vdd-0.65}
+ v(xfront.xcmp6.om)={vdd-0.18} v(xfront.xcmp6.op)={vdd-0.18} v(xfront.xcmp6.cs)={vset-0.45}
.nodeset v(q7)=0 v(xfront.xcmp7.qb)={vdd} v(xfront.xcmp7.pq)=0 v(xfront.xcmp7.pqb)={vdd}
+ v(xfront.xcmp7.la)={vdd} v(xfront.xcmp7.lb)={vdd} v(xfront.xcmp7.xa)={vdd} v(xfront.xcmp7.xb)={vdd}
+ v(xfront.xcmp7.set)=0 v(xfront.xcmp7.rst)=0 v(xfront.xcmp7.tail)={vdd-0.65}
+ v(xfront.xcmp7.om)={vdd-0.18} v(xfront.xcmp7.op)={vdd-0.18} v(xfront.xcmp7.cs)={vset-0.45}
.nodeset v(q8)=0 v(xfront.xcmp8.qb)={vdd} v(xfront.xcmp8.pq)=0 v(xfront.xcmp8.pqb)={vdd}
+ v(xfront.xcmp8.la)={vdd} v(xfront.xcmp8.lb)={vdd} v(xfront.xcmp8.xa)={vdd} v(xfront.xcmp8.xb)={vdd}
+ v(xfront.xcmp8.set)=0 v(xfront.xcmp8.rst)=0 v(xfront.xcmp8.tail)={vdd-0.65}
+ v(xfront.xcmp8.om)={vdd-0.18} v(xfront.xcmp8.op)={vdd-0.18} v(xfront.xcmp8.cs)={vset-0.45}
.nodeset v(q9)=0 v(xfront.xcmp9.qb)={vdd} v(xfront.xcmp9.pq)=0 v(xfront.xcmp9.pqb)={vdd}
+ v(xfront.xcmp9.la)={vdd} v(xfront.xcmp9.lb)={vdd} v(xfront.xcmp9.xa)={vdd} v(xfront.xcmp9.xb)={vdd}
+ v(xfront.xcmp9.set)=0 v(xfront.xcmp9.rst)=0 v(xfront.xcmp9.tail)={vdd-0.65}
+ v(xfront.xcmp9.om)={vdd-0.18} v(xfront.xcmp9.op)={vdd-0.18} v(xfront.xcmp9.cs)={vset-0.45}
.nodeset v(q10)=0 v(xfront.xcmp10.qb)={vdd} v(xfront.xcmp10.pq)=0 v(xfront.xcmp10.pqb)={vdd}
+ v(xfront.xcmp10.la)={vdd} v(xfront.xcmp10.lb)={vdd} v(xfront.xcmp10.xa)={vdd} v(xfront.xcmp10.xb)={vdd}
+ v(xfront.xcmp10.set)=0 v(xfront.xcmp10.rst)=0 v(xfront.xcmp10.tail)={vdd-0.65}
+ v(xfront.xcmp10.om)={vdd-0.18} v(xfront.xcmp10.op)={vdd-0.18} v(xfront.xcmp10.cs)={vset-0.45}
.nodeset v(q11)=0 v(xfront.xcmp11.qb)={vdd} v(xfront.xcmp11.pq)=0 v(xfront.xcmp11.pqb)={vdd}
+ v(xfront.xcmp11.la)={vdd} v(xfront.xcmp11.lb)={vdd} v(xfront.xcmp11.xa)={vdd} v(xfront.xcmp11.xb)={vdd}
+ v(xfront.xcmp11.set)=0 v(xfront.xcmp11.rst)=0 v(xfront.xcmp11.tail)={vdd-0.65}
+ v(xfront.xcmp11.om)={vdd-0.18} v(xfront.xcmp11.op)={vdd-0.18} v(xfront.xcmp11.cs)={vset-0.45}
.nodeset v(q12)=0 v(xfront.xcmp12.qb)={vdd} v(xfront.xcmp12.pq)=0 v(xfront.xcmp12.pqb)={vdd}
+ v(xfront.xcmp12.la)={vdd} v(xfront.xcmp12.lb)={vdd} v(xfront.xcmp12.xa)={vdd} v(xfront.xcmp12.xb)={vdd}
+ v(xfront.xcmp12.set)=0 v(xfront.xcmp12.rst)=0 v(xfront.xcmp12.tail)={vdd-0.65}
+ v(xfront.xcmp12.om)={vdd-0.18} v(xfront.xcmp12.op)={vdd-0.18} v(xfront.xcmp12.cs)={vset-0.45}
.nodeset v(q13)=0 v(xfront.xcmp13.qb)={vdd} v(xfront.xcmp13.pq)=0 v(xfront.xcmp13.pqb)={vdd}
+ v(xfront.xcmp13.la)={vdd} v(xfront.xcmp13.lb)={vdd} v(xfront.xcmp13.xa)={vdd} v(xfront.xcmp13.xb)={vdd}
+ v(xfront.xcmp13.set)=0 v(xfront.xcmp13.rst)=0 v(xfront.xcmp13.tail)={vdd-0.65}
+ v(xfront.xcmp13.om)={vdd-0.18} v(xfront.xcmp13.op)={vdd-0.18} v(xfront.xcmp13.cs)={vset-0.45}
.nodeset v(q14)=0 v(xfront.xcmp14.qb)={vdd} v(xfront.xcmp14.pq)=0 v(xfront.xcmp14.pqb)={vdd}
+ v(xfront.xcmp14.la)={vdd} v(xfront.xcmp14.lb)={vdd} v(xfront.xcmp14.xa)={vdd} v(xfront.xcmp14.xb)={vdd}
+ v(xfront.xcmp14.set)=0 v(xfront.xcmp14.rst)=0 v(xfront.xcmp14.tail)={vdd-0.65}
+ v(xfront.xcmp14.om)={vdd-0.18} v(xfront.xcmp14.op)={vdd-0.18} v(xfront.xcmp14.cs)={vset-0.45}
.nodeset v(q15)=0 v(xfront.xcmp15.qb)={vdd} v(xfront.xcmp15.pq)=0 v(xfront.xcmp15.pqb)={vdd}
+ v(xfront.xcmp15.la)={vdd} v(xfront.xcmp15.lb)={vdd} v(xfront.xcmp15.xa)={vdd} v(xfront.xcmp15.xb)={vdd}
+ v(xfront.xcmp15.set)=0 v(xfront.xcmp15.rst)=0 v(xfront.xcmp15.tail)={vdd-0.65}
+ v(xfront.xcmp15.om)={vdd-0.18} v(xfront.xcmp15.op)={vdd-0.18} v(xfront.xcmp15.cs)={vset-0.45}
