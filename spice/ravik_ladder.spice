* Written by spice/ravik_ladder.py; edit that script, not this file.
.subckt ravik_ladder top bot vset t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* FULL SEGMENTS
xrbot_1 t1 bot vss rppd w=1u l=7.5u
xrbot_2 t1 bot vss rppd w=1u l=7.5u
xrbot_3 t1 bot vss rppd w=1u l=7.5u
xrbot_4 t1 bot vss rppd w=1u l=7.5u
xrbot_5 t1 bot vss rppd w=1u l=7.5u
xrbot_6 t1 bot vss rppd w=1u l=7.5u
xrbot_7 t1 bot vss rppd w=1u l=7.5u
xrbot_8 t1 bot vss rppd w=1u l=7.5u
xrt1_1 t2 t1 vss rppd w=1u l=7.5u
xrt1_2 t2 t1 vss rppd w=1u l=7.5u
xrt1_3 t2 t1 vss rppd w=1u l=7.5u
xrt1_4 t2 t1 vss rppd w=1u l=7.5u
xrt1_5 t2 t1 vss rppd w=1u l=7.5u
xrt1_6 t2 t1 vss rppd w=1u l=7.5u
xrt1_7 t2 t1 vss rppd w=1u l=7.5u
xrt1_8 t2 t1 vss rppd w=1u l=7.5u
xrt2_1 t3 t2 vss rppd w=1u l=7.5u
xrt2_2 t3 t2 vss rppd w=1u l=7.5u
xrt2_3 t3 t2 vss rppd w=1u l=7.5u
xrt2_4 t3 t2 vss rppd w=1u l=7.5u
xrt2_5 t3 t2 vss rppd w=1u l=7.5u
xrt2_6 t3 t2 vss rppd w=1u l=7.5u
xrt2_7 t3 t2 vss rppd w=1u l=7.5u
xrt2_8 t3 t2 vss rppd w=1u l=7.5u
xrt3_1 t4 t3 vss rppd w=1u l=7.5u
xrt3_2 t4 t3 vss rppd w=1u l=7.5u
xrt3_3 t4 t3 vss rppd w=1u l=7.5u
xrt3_4 t4 t3 vss rppd w=1u l=7.5u
xrt3_5 t4 t3 vss rppd w=1u l=7.5u
xrt3_6 t4 t3 vss rppd w=1u l=7.5u
xrt3_7 t4 t3 vss rppd w=1u l=7.5u
xrt3_8 t4 t3 vss rppd w=1u l=7.5u
xrt4_1 t5 t4 vss rppd w=1u l=7.5u
xrt4_2 t5 t4 vss rppd w=1u l=7.5u
xrt4_3 t5 t4 vss rppd w=1u l=7.5u
xrt4_4 t5 t4 vss rppd w=1u l=7.5u
xrt4_5 t5 t4 vss rppd w=1u l=7.5u
xrt4_6 t5 t4 vss rppd w=1u l=7.5u
xrt4_7 t5 t4 vss rppd w=1u l=7.5u
xrt4_8 t5 t4 vss rppd w=1u l=7.5u
xrt5_1 t6 t5 vss rppd w=1u l=7.5u
xrt5_2 t6 t5 vss rppd w=1u l=7.5u
xrt5_3 t6 t5 vss rppd w=1u l=7.5u
xrt5_4 t6 t5 vss rppd w=1u l=7.5u
xrt5_5 t6 t5 vss rppd w=1u l=7.5u
xrt5_6 t6 t5 vss rppd w=1u l=7.5u
xrt5_7 t6 t5 vss rppd w=1u l=7.5u
xrt5_8 t6 t5 vss rppd w=1u l=7.5u
xrt6_1 t7 t6 vss rppd w=1u l=7.5u
xrt6_2 t7 t6 vss rppd w=1u l=7.5u
xrt6_3 t7 t6 vss rppd w=1u l=7.5u
xrt6_4 t7 t6 vss rppd w=1u l=7.5u
xrt6_5 t7 t6 vss rppd w=1u l=7.5u
xrt6_6 t7 t6 vss rppd w=1u l=7.5u
xrt6_7 t7 t6 vss rppd w=1u l=7.5u
xrt6_8 t7 t6 vss rppd w=1u l=7.5u
xrt7_1 t8 t7 vss rppd w=1u l=7.5u
xrt7_2 t8 t7 vss rppd w=1u l=7.5u
xrt7_3 t8 t7 vss rppd w=1u l=7.5u
xrt7_4 t8 t7 vss rppd w=1u l=7.5u
xrt7_5 t8 t7 vss rppd w=1u l=7.5u
xrt7_6 t8 t7 vss rppd w=1u l=7.5u
xrt7_7 t8 t7 vss rppd w=1u l=7.5u
xrt7_8 t8 t7 vss rppd w=1u l=7.5u
xrt9_1 t10 t9 vss rppd w=1u l=7.5u
xrt9_2 t10 t9 vss rppd w=1u l=7.5u
xrt9_3 t10 t9 vss rppd w=1u l=7.5u
xrt9_4 t10 t9 vss rppd w=1u l=7.5u
xrt9_5 t10 t9 vss rppd w=1u l=7.5u
xrt9_6 t10 t9 vss rppd w=1u l=7.5u
xrt9_7 t10 t9 vss rppd w=1u l=7.5u
xrt9_8 t10 t9 vss rppd w=1u l=7.5u
xrt10_1 t11 t10 vss rppd w=1u l=7.5u
xrt10_2 t11 t10 vss rppd w=1u l=7.5u
xrt10_3 t11 t10 vss rppd w=1u l=7.5u
xrt10_4 t11 t10 vss rppd w=1u l=7.5u
xrt10_5 t11 t10 vss rppd w=1u l=7.5u
xrt10_6 t11 t10 vss rppd w=1u l=7.5u
xrt10_7 t11 t10 vss rppd w=1u l=7.5u
xrt10_8 t11 t10 vss rppd w=1u l=7.5u
xrt11_1 t12 t11 vss rppd w=1u l=7.5u
xrt11_2 t12 t11 vss rppd w=1u l=7.5u
xrt11_3 t12 t11 vss rppd w=1u l=7.5u
xrt11_4 t12 t11 vss rppd w=1u l=7.5u
xrt11_5 t12 t11 vss rppd w=1u l=7.5u
xrt11_6 t12 t11 vss rppd w=1u l=7.5u
xrt11_7 t12 t11 vss rppd w=1u l=7.5u
xrt11_8 t12 t11 vss rppd w=1u l=7.5u
xrt12_1 t13 t12 vss rppd w=1u l=7.5u
xrt12_2 t13 t12 vss rppd w=1u l=7.5u
xrt12_3 t13 t12 vss rppd w=1u l=7.5u
xrt12_4 t13 t12 vss rppd w=1u l=7.5u
xrt12_5 t13 t12 vss rppd w=1u l=7.5u
xrt12_6 t13 t12 vss rppd w=1u l=7.5u
xrt12_7 t13 t12 vss rppd w=1u l=7.5u
xrt12_8 t13 t12 vss rppd w=1u l=7.5u
xrt13_1 t14 t13 vss rppd w=1u l=7.5u
xrt13_2 t14 t13 vss rppd w=1u l=7.5u
xrt13_3 t14 t13 vss rppd w=1u l=7.5u
xrt13_4 t14 t13 vss rppd w=1u l=7.5u
xrt13_5 t14 t13 vss rppd w=1u l=7.5u
xrt13_6 t14 t13 vss rppd w=1u l=7.5u
xrt13_7 t14 t13 vss rppd w=1u l=7.5u
xrt13_8 t14 t13 vss rppd w=1u l=7.5u
xrt14_1 t15 t14 vss rppd w=1u l=7.5u
xrt14_2 t15 t14 vss rppd w=1u l=7.5u
xrt14_3 t15 t14 vss rppd w=1u l=7.5u
xrt14_4 t15 t14 vss rppd w=1u l=7.5u
xrt14_5 t15 t14 vss rppd w=1u l=7.5u
xrt14_6 t15 t14 vss rppd w=1u l=7.5u
xrt14_7 t15 t14 vss rppd w=1u l=7.5u
xrt14_8 t15 t14 vss rppd w=1u l=7.5u
xrt15_1 top t15 vss rppd w=1u l=7.5u
xrt15_2 top t15 vss rppd w=1u l=7.5u
xrt15_3 top t15 vss rppd w=1u l=7.5u
xrt15_4 top t15 vss rppd w=1u l=7.5u
xrt15_5 top t15 vss rppd w=1u l=7.5u
xrt15_6 top t15 vss rppd w=1u l=7.5u
xrt15_7 top t15 vss rppd w=1u l=7.5u
xrt15_8 top t15 vss rppd w=1u l=7.5u

* HALF SEGMENTS AROUND VSET
xrt8_1 vset t8 vss rppd w=1u l=7.5u
xrt8_2 vset t8 vss rppd w=1u l=7.5u
xrt8_3 vset t8 vss rppd w=1u l=7.5u
xrt8_4 vset t8 vss rppd w=1u l=7.5u
xrt8_5 vset t8 vss rppd w=1u l=7.5u
xrt8_6 vset t8 vss rppd w=1u l=7.5u
xrt8_7 vset t8 vss rppd w=1u l=7.5u
xrt8_8 vset t8 vss rppd w=1u l=7.5u
xrt8_9 vset t8 vss rppd w=1u l=7.5u
xrt8_10 vset t8 vss rppd w=1u l=7.5u
xrt8_11 vset t8 vss rppd w=1u l=7.5u
xrt8_12 vset t8 vss rppd w=1u l=7.5u
xrt8_13 vset t8 vss rppd w=1u l=7.5u
xrt8_14 vset t8 vss rppd w=1u l=7.5u
xrt8_15 vset t8 vss rppd w=1u l=7.5u
xrt8_16 vset t8 vss rppd w=1u l=7.5u
xrvset_1 t9 vset vss rppd w=1u l=7.5u
xrvset_2 t9 vset vss rppd w=1u l=7.5u
xrvset_3 t9 vset vss rppd w=1u l=7.5u
xrvset_4 t9 vset vss rppd w=1u l=7.5u
xrvset_5 t9 vset vss rppd w=1u l=7.5u
xrvset_6 t9 vset vss rppd w=1u l=7.5u
xrvset_7 t9 vset vss rppd w=1u l=7.5u
xrvset_8 t9 vset vss rppd w=1u l=7.5u
xrvset_9 t9 vset vss rppd w=1u l=7.5u
xrvset_10 t9 vset vss rppd w=1u l=7.5u
xrvset_11 t9 vset vss rppd w=1u l=7.5u
xrvset_12 t9 vset vss rppd w=1u l=7.5u
xrvset_13 t9 vset vss rppd w=1u l=7.5u
xrvset_14 t9 vset vss rppd w=1u l=7.5u
xrvset_15 t9 vset vss rppd w=1u l=7.5u
xrvset_16 t9 vset vss rppd w=1u l=7.5u
.ends ravik_ladder
