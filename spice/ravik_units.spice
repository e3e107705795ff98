* Written by spice/ravik_units.py; edit that script, not this file.

* 5 UNITS, 10 KOHM NOMINAL
.subckt ravik_res5 p n bn
xu1 p n1 bn rppd w=1u l=7.5u
xu2 n1 n2 bn rppd w=1u l=7.5u
xu3 n2 n3 bn rppd w=1u l=7.5u
xu4 n3 n4 bn rppd w=1u l=7.5u
xu5 n4 n bn rppd w=1u l=7.5u
.ends ravik_res5

* 8 UNITS, 16 KOHM NOMINAL
.subckt ravik_res8 p n bn
xu1 p n1 bn rppd w=1u l=7.5u
xu2 n1 n2 bn rppd w=1u l=7.5u
xu3 n2 n3 bn rppd w=1u l=7.5u
xu4 n3 n4 bn rppd w=1u l=7.5u
xu5 n4 n5 bn rppd w=1u l=7.5u
xu6 n5 n6 bn rppd w=1u l=7.5u
xu7 n6 n7 bn rppd w=1u l=7.5u
xu8 n7 n bn rppd w=1u l=7.5u
.ends ravik_res8

* 11 UNITS, 22 KOHM NOMINAL
.subckt ravik_res11 p n bn
xu1 p n1 bn rppd w=1u l=7.5u
xu2 n1 n2 bn rppd w=1u l=7.5u
xu3 n2 n3 bn rppd w=1u l=7.5u
xu4 n3 n4 bn rppd w=1u l=7.5u
xu5 n4 n5 bn rppd w=1u l=7.5u
xu6 n5 n6 bn rppd w=1u l=7.5u
xu7 n6 n7 bn rppd w=1u l=7.5u
xu8 n7 n8 bn rppd w=1u l=7.5u
xu9 n8 n9 bn rppd w=1u l=7.5u
xu10 n9 n10 bn rppd w=1u l=7.5u
xu11 n10 n bn rppd w=1u l=7.5u
.ends ravik_res11

* 19 UNITS, 38 KOHM NOMINAL
.subckt ravik_res19 p n bn
xu1 p n1 bn rppd w=1u l=7.5u
xu2 n1 n2 bn rppd w=1u l=7.5u
xu3 n2 n3 bn rppd w=1u l=7.5u
xu4 n3 n4 bn rppd w=1u l=7.5u
xu5 n4 n5 bn rppd w=1u l=7.5u
xu6 n5 n6 bn rppd w=1u l=7.5u
xu7 n6 n7 bn rppd w=1u l=7.5u
xu8 n7 n8 bn rppd w=1u l=7.5u
xu9 n8 n9 bn rppd w=1u l=7.5u
xu10 n9 n10 bn rppd w=1u l=7.5u
xu11 n10 n11 bn rppd w=1u l=7.5u
xu12 n11 n12 bn rppd w=1u l=7.5u
xu13 n12 n13 bn rppd w=1u l=7.5u
xu14 n13 n14 bn rppd w=1u l=7.5u
xu15 n14 n15 bn rppd w=1u l=7.5u
xu16 n15 n16 bn rppd w=1u l=7.5u
xu17 n16 n17 bn rppd w=1u l=7.5u
xu18 n17 n18 bn rppd w=1u l=7.5u
xu19 n18 n bn rppd w=1u l=7.5u
.ends ravik_res19

* 21 UNITS, 42 KOHM NOMINAL
.subckt ravik_res21 p n bn
xu1 p n1 bn rppd w=1u l=7.5u
xu2 n1 n2 bn rppd w=1u l=7.5u
xu3 n2 n3 bn rppd w=1u l=7.5u
xu4 n3 n4 bn rppd w=1u l=7.5u
xu5 n4 n5 bn rppd w=1u l=7.5u
xu6 n5 n6 bn rppd w=1u l=7.5u
xu7 n6 n7 bn rppd w=1u l=7.5u
xu8 n7 n8 bn rppd w=1u l=7.5u
xu9 n8 n9 bn rppd w=1u l=7.5u
xu10 n9 n10 bn rppd w=1u l=7.5u
xu11 n10 n11 bn rppd w=1u l=7.5u
xu12 n11 n12 bn rppd w=1u l=7.5u
xu13 n12 n13 bn rppd w=1u l=7.5u
xu14 n13 n14 bn rppd w=1u l=7.5u
xu15 n14 n15 bn rppd w=1u l=7.5u
xu16 n15 n16 bn rppd w=1u l=7.5u
xu17 n16 n17 bn rppd w=1u l=7.5u
xu18 n17 n18 bn rppd w=1u l=7.5u
xu19 n18 n19 bn rppd w=1u l=7.5u
xu20 n19 n20 bn rppd w=1u l=7.5u
xu21 n20 n bn rppd w=1u l=7.5u
.ends ravik_res21

* 38 UNITS, 76 KOHM NOMINAL
.subckt ravik_res38 p n bn
xu1 p n1 bn rppd w=1u l=7.5u
xu2 n1 n2 bn rppd w=1u l=7.5u
xu3 n2 n3 bn rppd w=1u l=7.5u
xu4 n3 n4 bn rppd w=1u l=7.5u
xu5 n4 n5 bn rppd w=1u l=7.5u
xu6 n5 n6 bn rppd w=1u l=7.5u
xu7 n6 n7 bn rppd w=1u l=7.5u
xu8 n7 n8 bn rppd w=1u l=7.5u
xu9 n8 n9 bn rppd w=1u l=7.5u
xu10 n9 n10 bn rppd w=1u l=7.5u
xu11 n10 n11 bn rppd w=1u l=7.5u
xu12 n11 n12 bn rppd w=1u l=7.5u
xu13 n12 n13 bn rppd w=1u l=7.5u
xu14 n13 n14 bn rppd w=1u l=7.5u
xu15 n14 n15 bn rppd w=1u l=7.5u
xu16 n15 n16 bn rppd w=1u l=7.5u
xu17 n16 n17 bn rppd w=1u l=7.5u
xu18 n17 n18 bn rppd w=1u l=7.5u
xu19 n18 n19 bn rppd w=1u l=7.5u
xu20 n19 n20 bn rppd w=1u l=7.5u
xu21 n20 n21 bn rppd w=1u l=7.5u
xu22 n21 n22 bn rppd w=1u l=7.5u
xu23 n22 n23 bn rppd w=1u l=7.5u
xu24 n23 n24 bn rppd w=1u l=7.5u
xu25 n24 n25 bn rppd w=1u l=7.5u
xu26 n25 n26 bn rppd w=1u l=7.5u
xu27 n26 n27 bn rppd w=1u l=7.5u
xu28 n27 n28 bn rppd w=1u l=7.5u
xu29 n28 n29 bn rppd w=1u l=7.5u
xu30 n29 n30 bn rppd w=1u l=7.5u
xu31 n30 n31 bn rppd w=1u l=7.5u
xu32 n31 n32 bn rppd w=1u l=7.5u
xu33 n32 n33 bn rppd w=1u l=7.5u
xu34 n33 n34 bn rppd w=1u l=7.5u
xu35 n34 n35 bn rppd w=1u l=7.5u
xu36 n35 n36 bn rppd w=1u l=7.5u
xu37 n36 n37 bn rppd w=1u l=7.5u
xu38 n37 n bn rppd w=1u l=7.5u
.ends ravik_res38

* 49 UNITS, 98 KOHM NOMINAL
.subckt ravik_res49 p n bn
xu1 p n1 bn rppd w=1u l=7.5u
xu2 n1 n2 bn rppd w=1u l=7.5u
xu3 n2 n3 bn rppd w=1u l=7.5u
xu4 n3 n4 bn rppd w=1u l=7.5u
xu5 n4 n5 bn rppd w=1u l=7.5u
xu6 n5 n6 bn rppd w=1u l=7.5u
xu7 n6 n7 bn rppd w=1u l=7.5u
xu8 n7 n8 bn rppd w=1u l=7.5u
xu9 n8 n9 bn rppd w=1u l=7.5u
xu10 n9 n10 bn rppd w=1u l=7.5u
xu11 n10 n11 bn rppd w=1u l=7.5u
xu12 n11 n12 bn rppd w=1u l=7.5u
xu13 n12 n13 bn rppd w=1u l=7.5u
xu14 n13 n14 bn rppd w=1u l=7.5u
xu15 n14 n15 bn rppd w=1u l=7.5u
xu16 n15 n16 bn rppd w=1u l=7.5u
xu17 n16 n17 bn rppd w=1u l=7.5u
xu18 n17 n18 bn rppd w=1u l=7.5u
xu19 n18 n19 bn rppd w=1u l=7.5u
xu20 n19 n20 bn rppd w=1u l=7.5u
xu21 n20 n21 bn rppd w=1u l=7.5u
xu22 n21 n22 bn rppd w=1u l=7.5u
xu23 n22 n23 bn rppd w=1u l=7.5u
xu24 n23 n24 bn rppd w=1u l=7.5u
xu25 n24 n25 bn rppd w=1u l=7.5u
xu26 n25 n26 bn rppd w=1u l=7.5u
xu27 n26 n27 bn rppd w=1u l=7.5u
xu28 n27 n28 bn rppd w=1u l=7.5u
xu29 n28 n29 bn rppd w=1u l=7.5u
xu30 n29 n30 bn rppd w=1u l=7.5u
xu31 n30 n31 bn rppd w=1u l=7.5u
xu32 n31 n32 bn rppd w=1u l=7.5u
xu33 n32 n33 bn rppd w=1u l=7.5u
xu34 n33 n34 bn rppd w=1u l=7.5u
xu35 n34 n35 bn rppd w=1u l=7.5u
xu36 n35 n36 bn rppd w=1u l=7.5u
xu37 n36 n37 bn rppd w=1u l=7.5u
xu38 n37 n38 bn rppd w=1u l=7.5u
xu39 n38 n39 bn rppd w=1u l=7.5u
xu40 n39 n40 bn rppd w=1u l=7.5u
xu41 n40 n41 bn rppd w=1u l=7.5u
xu42 n41 n42 bn rppd w=1u l=7.5u
xu43 n42 n43 bn rppd w=1u l=7.5u
xu44 n43 n44 bn rppd w=1u l=7.5u
xu45 n44 n45 bn rppd w=1u l=7.5u
xu46 n45 n46 bn rppd w=1u l=7.5u
xu47 n46 n47 bn rppd w=1u l=7.5u
xu48 n47 n48 bn rppd w=1u l=7.5u
xu49 n48 n bn rppd w=1u l=7.5u
.ends ravik_res49
