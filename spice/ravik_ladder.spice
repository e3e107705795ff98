* Written by spice/ravik_ladder.py; edit that script, not this file.
.subckt ravik_ladder top bot vset t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* FULL SEGMENTS
xrbot t1 bot vss rppd w=1u l=7.5u m=8
xrt1 t2 t1 vss rppd w=1u l=7.5u m=8
xrt2 t3 t2 vss rppd w=1u l=7.5u m=8
xrt3 t4 t3 vss rppd w=1u l=7.5u m=8
xrt4 t5 t4 vss rppd w=1u l=7.5u m=8
xrt5 t6 t5 vss rppd w=1u l=7.5u m=8
xrt6 t7 t6 vss rppd w=1u l=7.5u m=8
xrt7 t8 t7 vss rppd w=1u l=7.5u m=8
xrt9 t10 t9 vss rppd w=1u l=7.5u m=8
xrt10 t11 t10 vss rppd w=1u l=7.5u m=8
xrt11 t12 t11 vss rppd w=1u l=7.5u m=8
xrt12 t13 t12 vss rppd w=1u l=7.5u m=8
xrt13 t14 t13 vss rppd w=1u l=7.5u m=8
xrt14 t15 t14 vss rppd w=1u l=7.5u m=8
xrt15 top t15 vss rppd w=1u l=7.5u m=8

* HALF SEGMENTS AROUND VSET
xrt8 vset t8 vss rppd w=1u l=7.5u m=16
xrvset t9 vset vss rppd w=1u l=7.5u m=16
.ends ravik_ladder
