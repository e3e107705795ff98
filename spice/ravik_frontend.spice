.subckt ravik_frontend vfb vset range clk therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 vg vc ready_a ready_d vdda vdd vss wires=1
.include ravik_mirror.spice
.include ravik_ladder.spice
.include ravik_comparator.spice

* MIRRORS AND LADDER
* The reference core stays outside this level, so that a bench probes and node-sets its inner
* nets from the top, where signoff renames them for the extracted core.
xmirror vg vc ready_a range top bot nb ready_d vdda vdd vss ravik_mirror
xladder top bot vset t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ravik_ladder

* COMPARATORS
xcmp1 vfb t1 clk nb therm1 vdd vss ravik_comparator
xcmp2 vfb t2 clk nb therm2 vdd vss ravik_comparator
xcmp3 vfb t3 clk nb therm3 vdd vss ravik_comparator
xcmp4 vfb t4 clk nb therm4 vdd vss ravik_comparator
xcmp5 vfb t5 clk nb therm5 vdd vss ravik_comparator
xcmp6 vfb t6 clk nb therm6 vdd vss ravik_comparator
xcmp7 vfb t7 clk nb therm7 vdd vss ravik_comparator
xcmp8 vfb t8 clk nb therm8 vdd vss ravik_comparator
xcmp9 vfb t9 clk nb therm9 vdd vss ravik_comparator
xcmp10 vfb t10 clk nb therm10 vdd vss ravik_comparator
xcmp11 vfb t11 clk nb therm11 vdd vss ravik_comparator
xcmp12 vfb t12 clk nb therm12 vdd vss ravik_comparator
xcmp13 vfb t13 clk nb therm13 vdd vss ravik_comparator
xcmp14 vfb t14 clk nb therm14 vdd vss ravik_comparator
xcmp15 vfb t15 clk nb therm15 vdd vss ravik_comparator

* WIRE LOADS
* Estimated from a floorplan with the core beside the ladder and the comparators in one row
* at a 20 um pitch: about 0.2 fF/um on Metal2 to Metal4. The reference core's own wiring comes
* with its extracted netlist, so vg and vc carry only the route to the mirror here. The clock's
* load sits with the clock buffer in ravik. wires=0 keeps the load on vg alone, for the stability
* bench.
xwvg vg vss cparasitic c=50f           ; about 250 um from the core to the mirror and along it
.if (wires > 0)
xwvc vc vss cparasitic c=40f
xwnb nb vss cparasitic c=80f           ; along the comparator row
xwvfb vfb vss cparasitic c=80f
xwvset vset vss cparasitic c=30f
xwtop top vss cparasitic c=30f
xwbot bot vss cparasitic c=30f
xwt1 t1 vss cparasitic c=10f
xwt2 t2 vss cparasitic c=10f
xwt3 t3 vss cparasitic c=10f
xwt4 t4 vss cparasitic c=10f
xwt5 t5 vss cparasitic c=10f
xwt6 t6 vss cparasitic c=10f
xwt7 t7 vss cparasitic c=10f
xwt8 t8 vss cparasitic c=10f
xwt9 t9 vss cparasitic c=10f
xwt10 t10 vss cparasitic c=10f
xwt11 t11 vss cparasitic c=10f
xwt12 t12 vss cparasitic c=10f
xwt13 t13 vss cparasitic c=10f
xwt14 t14 vss cparasitic c=10f
xwt15 t15 vss cparasitic c=10f
.endif
.ends ravik_frontend
