* core, extracted by Magic
.subckt core ref ibias vbn p0 p1 p2 vdd gnd
Cw0 xilo_n0 gnd 1.2f
Cw1 xilo_n1 gnd 1.2f
Cw2 xilo_n2 gnd 1.2f
.ends core
