* tsense: analog top with the kit boundary cells
.subckt tsense refin ibias start_d rst_d ref_clk p0_s p1_s p2_s stop_s vdd vss

* reference, also the logic clock
xref_buffer refin vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4
cref_clk ref_clk vss 30f $ estimated wire load: to the core and the logic clock tree

* oscillator core and its phase buffers
* The buffers sit at the core's edge, so the ring nodes carry only the wire inside ilo.
xcore ref_clk ibias vbn p0 p1 p2 vdd vss core
xp0_buffer p0 vss vss vdd vdd p0_s sky130_fd_sc_hd__clkbuf_4
xp1_buffer p1 vss vss vdd vdd p1_s sky130_fd_sc_hd__clkbuf_4
xp2_buffer p2 vss vss vdd vdd p2_s sky130_fd_sc_hd__clkbuf_4
cp0_s p0_s vss 15f $ estimated wire load: to the sampler
cp1_s p1_s vss 15f $ estimated wire load: to the sampler
cp2_s p2_s vss 15f $ estimated wire load: to the sampler

* delay line, launched and reset from the logic
xstart_buffer start_d vss vss vdd vdd line_in sky130_fd_sc_hd__buf_2
xreset_buffer rst_d vss vss vdd vdd line_rst sky130_fd_sc_hd__buf_2
xline line_in line_out line_rst vbn vdd vss dline
cline_in line_in vss 10f $ estimated wire load: logic to the line
cline_rst line_rst vss 15f $ estimated wire load: along the line's reset devices
cvbn vbn vss 10f $ estimated wire load: line bias from the core

* stop
xoutput line_out stop vdd vss outbuf
xstop_buffer stop vss vss vdd vdd stop_s sky130_fd_sc_hd__clkbuf_4
cstop stop vss 20f $ estimated wire load: to the stop boundary cell
cstop_s stop_s vss 15f $ estimated wire load: to the sampler

.ends tsense
