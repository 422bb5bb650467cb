* core: oscillator with its bias generator
.include bias.sp
.include ilo.sp
.subckt core ref ibias vbn p0 p1 p2 vdd vss lbase=10.05 linj=9.85 lbn=11 ltop=10 losc=1
xbias ibias vbn vinjn vinjp voscn voscp vdd vss bias lbase={lbase} linj={linj} lbn={lbn} ltop={ltop} losc={losc}
xilo ref p0 p1 p2 vinjn vinjp voscn voscp vdd vss ilo
.ends core
