# tsense_ctrl constraints: REF gated and ungated, the ring wire that clocks the count copies, and STOP

source /opt/signoff/sdc.tcl

set period 8.0
set ring_port [get_ports "p\[$::env(TSENSE_RING_WIRE)\]"]
set phase_ports {}
foreach wire {0 1 2} {
  if {$wire != $::env(TSENSE_RING_WIRE)} { lappend phase_ports [get_ports "p\[$wire\]"] }
}
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# clocks
create_clock -name ref -period $period [get_ports ref_clk]
create_clock -name sync -period $period [get_ports ref_sync]
create_clock -name ring -period $period $ring_port

# ref_clk passes the analog top's dlclkp and clkbuf_4 and ref_sync a clkbuf_1, both from REF,
# so ref_sync leads by a few hundred ps. We allow 0.1 to 1.0 ns. The lead goes on sync,
# because the ring window below is measured from ref_clk.
set_clock_latency -source -early -1.0 [get_clocks sync]
set_clock_latency -source -late -0.1 [get_clocks sync]

# STOP rises once a frame. REF's period stands in for it, which is pessimistic for the only
# path it times on its own, from the seen flag to the sampler's enable.
create_clock -name stop -period $period [get_ports stop]

# The ring is locked to REF, so its wire has REF's period and lags REF by 2.0 to 7.0 ns at
# the ports, the window the transistor benches hold register A's edge to. The trees inside
# are added to it.
set ring_early 2.0
set ring_late 7.0
set_clock_latency -source -early $ring_early [get_clocks ring]
set_clock_latency -source -late $ring_late [get_clocks ring]

if {$tree_built} {
  set_propagated_clock [all_clocks]
}

# boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports ref_clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {p[*] stop}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports ref_sync]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n en}]
set_load 0.005 [get_ports {start lrst aen}]
set_load 0.010 [get_ports {code[*] valid ovf}]
set_max_transition 1.5 [current_design]

# MCU on REF: a quarter of the period each way, counted from the registers' mean clock
# arrival. start and lrst go to the line's buffers instead and get the same budget.
set mcu_inputs [get_ports {rst_n en}]
set mcu_outputs [get_ports {code[*] valid ovf start lrst}]
set outside [at_mean_arrival ref]
set_input_delay {*}$outside -max 2.0 $mcu_inputs
set_input_delay {*}$outside -min 0.2 $mcu_inputs
set_output_delay {*}$outside -max 2.0 $mcu_outputs
set_output_delay {*}$outside -min 0.0 $mcu_outputs

# aen goes through a buf_2 to the reference gate's latch, which takes it while REF is low, and
# to the analog. It gets the same budget on sync.
set_output_delay {*}[at_mean_arrival sync] -max 2.0 [get_ports aen]
set_output_delay {*}[at_mean_arrival sync] -min 0.0 [get_ports aen]

# registers
set sampler [get_cells -quiet {phase* sample_a* sample_b*}]
set seen_flag [get_cells -quiet {seen?_DFF*}]
set en_sync [get_cells -quiet {en_sync*}]
set sequencer [get_cells -quiet {aen?_DFF* clearing?_DFF* timer*}]
set run_flops [get_cells -quiet {run?_DFF* run_next?_DFF*}]
set results [get_cells -quiet {code* ovf*}]
foreach {name group} [list sampler $sampler seen $seen_flag "en synchroniser" $en_sync \
                          sequencer $sequencer run $run_flops result $results] {
  if {![llength $group]} { error "constraint.sdc: no $name registers in the netlist" }
}

# Register A takes the count on the ring edge 2 to 7 ns after the same REF edge, not on the
# next one. Hold stays one period earlier, so the ring edge at 7 ns is checked against the
# count's next change.
set_multicycle_path 0 -setup -from [get_clocks ref] -to [get_clocks ring]

# STOP is asynchronous to the ring. The decode reads the copy (A or B) that changed at least
# 1.7 ns before STOP, and the ring edge's late source latency is added to that bound because
# the path starts at it. No hold check, because the copy it reads doesn't change again for
# several nanoseconds and the other one is discarded.
set_max_delay [expr {$ring_late + 1.7}] -from [get_clocks ring] -to $sampler
set_false_path -hold -from [get_clocks ring] -to $sampler

# The sampler takes the ring phases as they stand at STOP, so the other two wires are referred
# to STOP. Each phase may reach its flop at most 0.5 ns (setup included) after STOP does,
# under half an LSB. The ring wire's own path starts at its clock's late source latency,
# which is added to the bound.
set_input_delay 0.0 -clock stop $phase_ports
set_max_delay 0.5 -from $phase_ports -to $sampler
set_max_delay [expr {$ring_late + 0.5}] -from $ring_port -to $sampler
set_false_path -hold -from [get_ports {p[*]}] -to $sampler

# The REF domain reads the sampler in cycle 243, at least 32 ns after any STOP, and the
# sampler holds until the next frame's STOP, so there is no hold check.
set_max_delay 32.0 -from $sampler -to [get_clocks ref]
set_false_path -hold -from $sampler -to [get_clocks ref]

# The seen flag crosses into REF through two flops, so one REF period bounds its first stage.
set_max_delay $period -ignore_clock_latency -from $seen_flag -to [get_clocks ref]
set_false_path -hold -from $seen_flag -to [get_clocks ref]

# The line reset clears the seen flag in cycles 243 to 247, while STOP is low, and must
# settle within the cycle.
set_max_delay $period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks stop]
set_false_path -hold -from [get_clocks ref] -to [get_clocks stop]

# en is asynchronous to both references and passes two flops on ref_sync.
set_false_path -from [get_ports en] -to $en_sync

# The release of rst_n is not timed. A release too close to REF can leave en_sync[0]
# metastable, and en_sync[1] gives it a cycle to settle while its own input is still 0. The
# sequencer's gated clock stays off until en_sync[1] is high, ref_clk stays stopped until aen
# has risen, and code and ovf can't load before the wake and the priming frames have passed.
set_false_path -from [get_ports rst_n] -to [concat $en_sync $sequencer $run_flops $results]

# The sequencer's awake reaches run_next, which takes it on ref_clk's falling edge, half a
# period after the sync edge that launched it. That path is timed as it stands.

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
