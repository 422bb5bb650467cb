* dline, extracted by Magic
.subckt dline in out rst vbn vdd vss
C0 in vss 1f
.ends dline
