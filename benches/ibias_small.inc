* bench IBIAS from a small reference: 1.20 V across one 0.35 by 118 um res_high_po, as in the first cut
* Kept as a listed case. Its mismatch (about 0.3% a seed) moves V_BN by about 3 mV.
.subckt bench_ibias bandgap out gain=1
xrext bandgap rsense 0 sky130_fd_pr__res_high_po_0p35 l=118
vsense rsense 0 0
fibias 0 out vsense {gain}
ribias out 0 50meg
cibias out 0 0.5p
.ends bench_ibias
