* core, extracted by Magic
.subckt core ref ibias vbn p0 p1 p2 vdd vss
Cw0 xilo_n0 vss 1.2f
Cw1 xilo_n0 xilo_n1 0.5f
.ends core
C9 xilo_n2 vss 1f
