* bench IBIAS: 1.20 V across a kit res_high_po, copied into the pin through 50 Mohm and 0.5 pF
* The reference is 94 units of 2.85 by 10 um, the same unit as the bias ladder, so every tap is an exact
* resistor ratio over temperature and corners, and its mismatch (about 0.04%) stays inside the line's budget.
.subckt bench_ibias bandgap out gain=1
xrext1 bandgap rext1 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext2 rext1 rext2 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext3 rext2 rext3 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext4 rext3 rext4 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext5 rext4 rext5 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext6 rext5 rext6 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext7 rext6 rext7 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext8 rext7 rext8 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext9 rext8 rext9 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext10 rext9 rext10 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext11 rext10 rext11 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext12 rext11 rext12 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext13 rext12 rext13 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext14 rext13 rext14 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext15 rext14 rext15 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext16 rext15 rext16 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext17 rext16 rext17 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext18 rext17 rext18 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext19 rext18 rext19 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext20 rext19 rext20 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext21 rext20 rext21 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext22 rext21 rext22 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext23 rext22 rext23 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext24 rext23 rext24 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext25 rext24 rext25 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext26 rext25 rext26 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext27 rext26 rext27 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext28 rext27 rext28 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext29 rext28 rext29 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext30 rext29 rext30 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext31 rext30 rext31 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext32 rext31 rext32 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext33 rext32 rext33 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext34 rext33 rext34 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext35 rext34 rext35 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext36 rext35 rext36 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext37 rext36 rext37 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext38 rext37 rext38 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext39 rext38 rext39 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext40 rext39 rext40 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext41 rext40 rext41 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext42 rext41 rext42 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext43 rext42 rext43 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext44 rext43 rext44 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext45 rext44 rext45 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext46 rext45 rext46 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext47 rext46 rext47 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext48 rext47 rext48 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext49 rext48 rext49 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext50 rext49 rext50 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext51 rext50 rext51 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext52 rext51 rext52 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext53 rext52 rext53 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext54 rext53 rext54 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext55 rext54 rext55 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext56 rext55 rext56 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext57 rext56 rext57 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext58 rext57 rext58 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext59 rext58 rext59 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext60 rext59 rext60 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext61 rext60 rext61 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext62 rext61 rext62 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext63 rext62 rext63 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext64 rext63 rext64 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext65 rext64 rext65 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext66 rext65 rext66 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext67 rext66 rext67 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext68 rext67 rext68 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext69 rext68 rext69 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext70 rext69 rext70 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext71 rext70 rext71 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext72 rext71 rext72 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext73 rext72 rext73 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext74 rext73 rext74 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext75 rext74 rext75 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext76 rext75 rext76 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext77 rext76 rext77 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext78 rext77 rext78 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext79 rext78 rext79 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext80 rext79 rext80 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext81 rext80 rext81 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext82 rext81 rext82 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext83 rext82 rext83 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext84 rext83 rext84 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext85 rext84 rext85 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext86 rext85 rext86 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext87 rext86 rext87 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext88 rext87 rext88 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext89 rext88 rext89 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext90 rext89 rext90 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext91 rext90 rext91 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext92 rext91 rext92 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext93 rext92 rext93 0 sky130_fd_pr__res_high_po_2p85 l=10
xrext94 rext93 rsense 0 sky130_fd_pr__res_high_po_2p85 l=10
vsense rsense 0 0
fibias 0 out vsense {gain}
ribias out 0 50meg
cibias out 0 0.5p
.ends bench_ibias
