* core: oscillator with its bias generator
.include bias.sp
.include ilo.sp
.subckt core ref aen ibias vbn p0 p1 p2 vdd vss lbase=10.05 linj=9.85 lbn=11 ltop=10 losc=1
xbias ibias aen aenb vbn vinjn vinjp voscn voscp vdd vss bias lbase={lbase} linj={linj} lbn={lbn} ltop={ltop} losc={losc}
xilo ref aenb p0 p1 p2 vinjn vinjp voscn voscp vdd vss ilo
.ends core
