# before the clock tree

source [file join [file dirname [info script]] padding.tcl]

# Nets made from the ring wire's net take its name, and with the brackets of p[0] OpenSTA
# can't match them in the final SPEF, so the net (not its port) is renamed first.
set ring_term [[ord::get_db_block] findBTerm "p\[$::env(TSENSE_RING_WIRE)\]"]
if {$ring_term eq "NULL"} { error "pre_cts.tcl: no ring port p\[$::env(TSENSE_RING_WIRE)\]" }
[$ring_term getNet] rename ring_wire

# The ring wire gets no tree. It also carries its own phase to the sampler, so CTS would split
# that pin off behind an extra buffer and give the count copies three levels to STOP's two.
# Every level on the ring side comes straight out of the 1.7 ns that the decode allows.
set_cts_config -skip_nets ring_wire

# ORFS copies a clock inverter next to each of its registers, which would hang an inverter input
# for each register on the copies' clock. Register B keeps the one shared inverter instead, and
# so does register A where it runs on the inverted ring wire.
set copy_inverter [get_cells -quiet copy_inverter.kit_inverter]
if {![llength $copy_inverter]} { error "pre_cts.tcl: no copy_inverter.kit_inverter" }
set_dont_touch [concat $copy_inverter [get_cells -quiet falling_edge.ring_inverter.kit_inverter]]
