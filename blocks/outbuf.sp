* outbuf: inverter from the line's output to the sampler clock
.subckt outbuf in out vdd vss
* pull-up makes STOP: 10-90% rise under 200 ps into clkbuf_4 + 20 fF at every corner for input falls up to 500 ps;
* the STOP buffer is now a buf_2, whose input is lighter (1.7 against 2.1 fF in the tt Liberty)
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-down only returns STOP low during the line reset, so it is kept small to load the line lightly
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends outbuf
