* The cells of bench lock_load
* core
.subckt core ref ibias vbn p0 p1 p2 vdd vss
xilo ref p0 p1 p2 vinjn vinjp voscn voscp vdd vss ilo
.ends core
