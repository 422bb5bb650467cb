* tsense_ctrl in d_cosim between the kit boundary cells and Icarus

.model ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=1p

* Result bits come back as 0 or 1 V, whatever the supply, so a post script can read them as logic.
.model ctrl_flag dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p t_fall=1p

* Logic input loads of the synthesised netlist: pin capacitance from the tt Liberty plus the
* wire estimate that rtl/netlist2spice.py gives each net, so the boundary cells see the same load
* as with the kit cells. The copies' clock gate sits on wire K_EDGE mod 3, set in ctrl_clock_wire.
.param ctrl_clock_wire=0
cctrl_ref ref_clk 0 57f
cctrl_sync ref_sync 0 16f
cctrl_rst_n rst_n_a 0 142f
cctrl_en en_a 0 6f
cctrl_p0 p0_s 0 {ctrl_clock_wire == 0 ? 12e-15 : 6e-15}
cctrl_p1 p1_s 0 {ctrl_clock_wire == 1 ? 12e-15 : 6e-15}
cctrl_p2 p2_s 0 {ctrl_clock_wire == 2 ? 12e-15 : 6e-15}
cctrl_stop stop_s 0 38f

* inputs
actrl_sense [ref_clk ref_sync rst_n_a en_a p2_s p1_s p0_s stop_s]
+ [ctrl_ref ctrl_sync ctrl_rst_n ctrl_en ctrl_p2 ctrl_p1 ctrl_p0 ctrl_stop] ctrl_sense

* Ports in the module's order, vectors most significant bit first
actrl_logic [ctrl_ref ctrl_sync ctrl_rst_n ctrl_en ctrl_p2 ctrl_p1 ctrl_p0 ctrl_stop]
+ [ctrl_start ctrl_lrst ctrl_aen ctrl_code10 ctrl_code9 ctrl_code8 ctrl_code7 ctrl_code6 ctrl_code5
+ ctrl_code4 ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_valid ctrl_ovf] ctrl_logic

* line control and analog enable
actrl_drive [ctrl_start ctrl_lrst ctrl_aen] [start_d rst_d aen_d] ctrl_drive

* result
actrl_flag [ctrl_code0 ctrl_code1 ctrl_code2 ctrl_code3 ctrl_code4 ctrl_code5 ctrl_code6
+ ctrl_code7 ctrl_code8 ctrl_code9 ctrl_code10 ctrl_valid ctrl_ovf]
+ [code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 valid ovf] ctrl_flag
