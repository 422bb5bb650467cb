* tsense: analog top with the kit boundary cells
.subckt tsense refin aen_d ibias start_d rst_d ref_clk ref_sync aen p0_s p1_s p2_s stop_s vdd vss

* analog enable, also an output of the IP for the MCU's IBIAS source
xaen_buffer aen_d vss vss vdd vdd aen sky130_fd_sc_hd__buf_2
caen aen vss 20f $ estimated wire load: to the core, the reference gate and the output pin

* reference, also the logic clock
* While off, REF stops at the gate ahead of the clkbuf_4, and only the enable synchroniser runs on ref_sync.
xref_gate refin aen vss vss vdd vdd ref_gated sky130_fd_sc_hd__dlclkp_1
xref_buffer ref_gated vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4
xsync_buffer refin vss vss vdd vdd ref_sync sky130_fd_sc_hd__clkbuf_1
cref_gated ref_gated vss 2f $ estimated wire load: abutted cells
cref_clk ref_clk vss 30f $ estimated wire load: to the core and the logic clock tree
cref_sync ref_sync vss 5f $ estimated wire load: to the synchroniser

* oscillator core and its phase buffers
* The buffers sit at the core's edge, so the ring nodes carry only the wire inside ilo. They are
* buf_2, not clkbuf_4: on their extracted layouts the clkbuf_4 turned p0's slow edge at ss and -20 C
* into 0.07 ns more state-width error with the ring load doubled, and buf_2 into 0.02 ns.
xcore ref_clk aen ibias vbn p0 p1 p2 vdd vss core
xp0_buffer p0 vss vss vdd vdd p0_s sky130_fd_sc_hd__buf_2
xp1_buffer p1 vss vss vdd vdd p1_s sky130_fd_sc_hd__buf_2
xp2_buffer p2 vss vss vdd vdd p2_s sky130_fd_sc_hd__buf_2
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

* stop, through the phases' buffer type so that both reach the sampler alike
xoutput line_out stop vdd vss outbuf
xstop_buffer stop vss vss vdd vdd stop_s sky130_fd_sc_hd__buf_2
cstop stop vss 20f $ estimated wire load: to the stop boundary cell
cstop_s stop_s vss 15f $ estimated wire load: to the sampler

.ends tsense
