# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl build/gds/core.gds

set gds_path [lindex $argv end]
if {![string match *.gds $gds_path]} {
    puts stderr "usage: magic ... layout/core.tcl OUTPUT.gds"
    quit -noprompt
}

# helpers, all arguments in um

proc um {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Place a kit device with its origin (the centre of its diffusion) at x y.
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0
    select cell $name
    set def [instance list celldef $name]
    delete
    box position [um $x] [um $y]
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc mos {name type x y w l {nf 1}} {
    device $name $type $x $y w $w l $l nf $nf
}

# Resistor bar of any res_high_po width, with its lower end (marker edge) at y. Its marker is w + 0.4 wide
# (1.27 um at 0.35), and the heads are the same for every width.
proc bar {name x y l {w 0.35}} {
    set type res_high_po_[string map {. p} [format %.2f $w]]
    device $name $type $x [expr {$y + $l / 2.0 + 2.28}] l $l
}

# Source/drain strip k of a device, and its gate contact rows
proc strip {x l nf k} { return [expr {$x - $nf * ($l + 0.29) / 2.0 + $k * ($l + 0.29)}] }
proc gate_top {type y w} {
    set offset [expr {$type eq "pfet_01v8" ? 0.205 : 0.16}]
    return [expr {$y + $w / 2.0 + $offset + 0.115}]
}
proc gate_bottom {type y w} {
    set offset [expr {$type eq "pfet_01v8" ? 0.205 : 0.16}]
    return [expr {$y - $w / 2.0 - $offset - 0.115}]
}
proc bar_top {y l} { return [expr {$y + $l + 4.33}] }

# Wires: horizontal, vertical, and vias with their landing pads
proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# The metal3 pad is grown to the layer's minimum area for a via3 that lands on no wire.
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack {x y} { via1 $x $y; via2 $x $y }

# Substrate and well taps: diffusion, contact row, local interconnect, and optionally metal1
proc ptap {x1 y1 x2 y2 {metal 0}} { tap psubstratepdiff psubstratepcontact $x1 $y1 $x2 $y2 $metal }
proc ntap {x1 y1 x2 y2 {metal 0}} { tap nsubstratendiff nsubstratencontact $x1 $y1 $x2 $y2 $metal }
proc tap {diffusion contact x1 y1 x2 y2 metal} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect locali [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
        if {$metal} {
            rect viali [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
            rect metal1 [expr {$x1 + 0.2}] [expr {$yc - 0.14}] [expr {$x2 - 0.2}] [expr {$yc + 0.14}]
        }
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$xc - 0.085}] [expr {$y1 + 0.1}] [expr {$xc + 0.085}] [expr {$y2 - 0.1}]
    }
}

# Port label on a metal square
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    port make
}

# Join a diode-connected device's drain (right strip) to its top gate contact
proc tie_diode {type x y w l} {
    set inner [expr {$l >= 1.0 ? 0.3 : 0.0}]
    rect metal1 [expr {$x - $inner}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x + ($l + 0.29) / 2.0 + 0.115}] [expr {[gate_top $type $y $w] + 0.115}]
}

drc off
snap internal
cellname rename (UNNAMED) core
load core

# ---------------------------------------------------------------- ring sizes

# Total widths in um. A multi-finger device splits its width equally, so the width over the finger count must
# stay on the 5 nm grid. Note that the kit's models give narrow fingers a larger threshold shift at the slow
# and fast corners, so the finger count changes the ring's currents, not only its shape.
set w_starve_p 24.0
set w_starve_n 8.0
set nf_starve_p 5
set nf_starve_n 4
set w_switch_p 1.68
set w_switch_n 0.84
set w_inj_p 26.0
set w_inj_n 11.0
set nf_inj 5
set w_inj_switch_p 3.36
set w_inj_switch_n 1.68
set w_node_cap 2.0
set w_inverter_p 0.84
set w_inverter_n 0.42
set w_ref_p 0.84
set w_ref_n 0.42
set w_park 0.42
set l_starve 0.5
set l_inj 1.0
set l_switch 0.15
set l_node_cap 2.0
set l_park 0.15

# The strips on a ring node, and their neighbours in the same device, are drawn in li without metal1, and the
# node capacitors get small gate contacts, to keep the node's capacitance near the schematic's. The kit calls
# the right strip of a one-finger device its source.
set node_strip_right {viasrc 0}
set no_strip_metal {viasrc 0 viadrn 0}

proc finger {w nf} { return [format %.3f [expr {round($w / double($nf) / 0.005) * 0.005}]] }
proc half_width {l nf} { return [expr {($nf * ($l + 0.29) + 0.29) / 2.0}] }
proc gate_x {x l nf k} { return [expr {[strip $x $l $nf $k] + ($l + 0.29) / 2.0}] }
proc pad_half {l} { return [expr {max(0.145, ($l - 0.04) / 2.0)}] }

# Place a device by one diffusion edge (edge top or bottom at y_edge) with its gate contacts on one side only.
# The kit then centres the cell on its poly, 0.155 um (nfet) or 0.18 um (pfet) off the diffusion centre.
proc fet {name type x y_edge edge w l nf contact args} {
    set h [finger $w $nf]
    set yc [expr {$edge eq "top" ? $y_edge - $h / 2.0 : $y_edge + $h / 2.0}]
    set shift [expr {$type eq "pfet_01v8" ? 0.18 : 0.155}]
    if {$contact eq "none"} {
        device $name $type $x $yc w $h l $l nf $nf topc 0 botc 0 {*}$args
    } elseif {$contact eq "top"} {
        device $name $type $x [expr {$yc + $shift}] w $h l $l nf $nf botc 0 {*}$args
    } else {
        device $name $type $x [expr {$yc - $shift}] w $h l $l nf $nf topc 0 {*}$args
    }
}

# Contact on a strip drawn without metal1 (li only), under a via
proc strip_contact {x y} { rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

# Small gate contact for a wide gate drawn without contact rows, at the place of the kit's own contact. The kit's
# contact spans the whole gate length and would add its area to the node. The contact cut goes in before the
# poly and li, as the kit draws it, so that the stacked contact survives.
proc small_gate_contact {type x y_edge side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set near [expr {$type eq "pfet_01v8" ? 0.205 : 0.16}]
    set yc [expr {$y_edge + $sign * ($near + 0.115)}]
    rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect poly [expr {$x - 0.165}] [expr {$y_edge + $sign * 0.1}] [expr {$x + 0.165}] [expr {$yc + $sign * 0.165}]
    rect locali [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$yc - 0.115}] [expr {$x + 0.145}] [expr {$yc + 0.115}]
}

# supply strips: via on the strip, metal2 to the rail
proc to_vdd {x y} { via1 $x $y; vwire metal2 $x $y $::y_vdd_rail }
proc to_vss {x y} { via1 $x $y; vwire metal2 $x $y $::y_ring_vss }

# Drains of a minimum inverter joined in metal1 on its right, clear of the gate contacts between the rows
proc drain_join {x w_n w_p} {
    global y_ntop y_pbot
    set y_low [expr {$y_ntop - $w_n / 2.0}]
    set y_high [expr {$y_pbot + $w_p / 2.0}]
    hwire metal1 [expr {$x + 0.22}] [expr {$x + 0.45}] $y_low 0.23
    hwire metal1 [expr {$x + 0.22}] [expr {$x + 0.45}] $y_high 0.23
    vwire metal1 [expr {$x + 0.45}] $y_low $y_high 0.3
    to_vss [expr {$x - 0.22}] $y_low
    to_vdd [expr {$x - 0.22}] $y_high
}
proc gate_column {x} {
    global y_band
    rect metal1 [expr {$x - 0.145}] [expr {$y_band - 0.3}] [expr {$x + 0.145}] [expr {$y_band + 0.3}]
}

# ---------------------------------------------------------------- ring rows

# From the top: the shared substrate tap of the bias block, the ring's well tap, the line of the pmos starving
# gates, the pmos row, the gate band, the nmos row, the line of the nmos starving gates, the bottom tap.
# Every nmos is aligned to the band by its top edge and every pmos by its bottom edge.
set h_starve_p [finger $w_starve_p $nf_starve_p]
set h_starve_n [finger $w_starve_n $nf_starve_n]
set h_inj_p [finger $w_inj_p $nf_inj]
set h_inj_n [finger $w_inj_n $nf_inj]
set h_pmos [tcl::mathfunc::max $h_starve_p $h_inj_p $w_inj_switch_p $w_node_cap $w_switch_p]
set h_nmos [tcl::mathfunc::max $h_starve_n $h_inj_n $w_inj_switch_n $w_node_cap $w_switch_n]

# The starving nmos fingers carry three via rows (sources, si4 passing over, drains), which need 1.35 um.
if {$h_starve_n < 1.35} { error "starving nmos fingers below 1.35 um" }

set y_top_tap 0.3
set y_vss_rail 0.55
set y_vdd_rail [expr {$y_top_tap - 0.9}]
set y_line_p [expr {$y_vdd_rail - 0.8}]
set y_pbot [expr {$y_line_p - 0.435 - $h_pmos}]
set y_band [expr {$y_pbot - 0.64}]
set y_ntop [expr {$y_band - 0.6}]
# the line clears the nmos strips and the vias on the dummies' gate contacts
set y_line_n [expr {$y_ntop - max($h_nmos + 0.29, $w_inj_switch_n + 0.96)}]
set y_ring_vss [expr {$y_line_n - 0.65}]
# parking nmos under each switch nmos, its gate dropping to metal4 just above the vss rail
set y_park [expr {$y_ntop - $w_switch_n - 0.5}]
set y_park_gate [gate_bottom nfet_01v8 [expr {$y_park - $w_park / 2.0}] $w_park]
set y_park_drop [expr {$y_ring_vss + 0.615}]
set y_port [expr {$y_ring_vss - 0.9}]
set y_nwell_bottom [expr {$y_band + 0.1}]

# wiring levels inside the rows
set y_drains_p [expr {$y_pbot + 0.2}]
set y_si1 [expr {$y_pbot + 1.2}]
set y_jump_p [expr {$y_pbot + $w_switch_p / 2.0}]
set y_drains_n [expr {$y_ntop - 0.2}]
set y_si4 [expr {$y_ntop - 0.72}]
set y_jump_n [expr {$y_ntop - $w_switch_n / 2.0}]
set y_gate_cp [expr {$y_pbot + $w_inj_switch_p + 0.55}]
set y_gate_cn [expr {$y_ntop - $w_inj_switch_n - 0.5}]
set y_refb_n [expr {$y_ntop - 1.0}]
set y_return [expr {$y_band + 1.0}]

# columns: bias lines coming down, REF inverter, injection, then stages c, a and b
set x_vdd -1.0
set x_vss -2.0
set x_channel(vinjn) 1.3
set x_channel(voscn) 2.05
set x_channel(vinjp) 2.8
set x_channel(voscp) 3.55
set y_channel_turn 1.3
set x_ref_inverter 4.6
set half_switch [half_width $l_switch 1]
set half_inj [half_width $l_inj $nf_inj]
set half_starve [expr {max([half_width $l_starve $nf_starve_p], [half_width $l_starve $nf_starve_n])}]
set half_cap [half_width $l_node_cap 1]
set x_inj [expr {$x_ref_inverter + $half_switch + 1.0 + $half_inj}]
set gap 0.5
set gap_stage 0.6
set stage_order {c a b}
array set node_of {a 1 b 2 c 0}

set x_left [expr {$x_inj + $half_inj + $gap_stage}]
foreach stage $stage_order {
    set col(A) [expr {$x_left + $half_starve}]
    set col(B) [expr {$col(A) + $half_starve + $gap + $half_switch}]
    set col(C) [expr {$col(B) + 2 * $half_switch + $gap}]
    set col(D) [expr {$col(C) + $half_switch + $gap + $half_cap}]
    set col(E) [expr {$col(D) + $half_cap + $gap + $half_switch}]
    set col(F) [expr {$col(E) + 2 * $half_switch + $gap}]
    foreach column {A B C D E F} { set x_column($stage,$column) $col($column) }
    set x_left [expr {$col(F) + $half_switch + $gap_stage}]
}
set ring_right [expr {$x_left + 0.7}]
set x_nwell_right [expr {$ring_right - 0.9}]

# ---------------------------------------------------------------- ring devices

fet xmr1 pfet_01v8 $x_ref_inverter $y_pbot bottom $w_ref_p $l_switch 1 bottom
fet xmr2 nfet_01v8 $x_ref_inverter $y_ntop top $w_ref_n $l_switch 1 top
fet xmi1 pfet_01v8 $x_inj $y_pbot bottom $w_inj_p $l_inj $nf_inj top
fet xmi4 nfet_01v8 $x_inj $y_ntop top $w_inj_n $l_inj $nf_inj bottom

foreach stage $stage_order {
    set k $node_of($stage)
    foreach column {A B C D E F} { set col($column) $x_column($stage,$column) }
    set x_starve_right [expr {$col(A) + $half_starve}]
    fet xm${stage}1 pfet_01v8 [expr {$x_starve_right - [half_width $l_starve $nf_starve_p]}] $y_pbot bottom $w_starve_p $l_starve $nf_starve_p top
    fet xm${stage}4 nfet_01v8 [expr {$x_starve_right - [half_width $l_starve $nf_starve_n]}] $y_ntop top $w_starve_n $l_starve $nf_starve_n bottom
    fet xm${stage}2 pfet_01v8 $col(B) $y_pbot bottom $w_switch_p $l_switch 1 bottom {*}$node_strip_right
    fet xm${stage}3 nfet_01v8 $col(B) $y_ntop top $w_switch_n $l_switch 1 top {*}$node_strip_right
    if {$stage eq "c"} {
        set switch_p xmi2
        set switch_n xmi3
    } else {
        set switch_p xmd${k}p
        set switch_n xmd${k}n
    }
    fet $switch_p pfet_01v8 $col(C) $y_pbot bottom $w_inj_switch_p $l_switch 1 top {*}$no_strip_metal
    fet $switch_n nfet_01v8 $col(C) $y_ntop top $w_inj_switch_n $l_switch 1 bottom {*}$no_strip_metal
    fet xcp$k pfet_01v8 $col(D) $y_pbot bottom $w_node_cap $l_node_cap 1 none {*}$no_strip_metal
    fet xcn$k nfet_01v8 $col(D) $y_ntop top $w_node_cap $l_node_cap 1 none {*}$no_strip_metal
    fet xmq${k}p pfet_01v8 $col(E) $y_pbot bottom $w_inverter_p $l_switch 1 bottom
    fet xmq${k}n nfet_01v8 $col(E) $y_ntop top $w_inverter_n $l_switch 1 top
    fet xmt${k}p pfet_01v8 $col(F) $y_pbot bottom $w_inverter_p $l_switch 1 bottom
    fet xmt${k}n nfet_01v8 $col(F) $y_ntop top $w_inverter_n $l_switch 1 top
    fet xmk$k nfet_01v8 $col(B) $y_park top $w_park $l_park 1 bottom {*}$node_strip_right
}

# well, well tap and guard ring
rect nwell 1.2 $y_nwell_bottom $x_nwell_right [expr {$y_vdd_rail + 0.45}]
ntap 1.6 [expr {$y_vdd_rail - 0.25}] [expr {$x_nwell_right - 0.4}] [expr {$y_vdd_rail + 0.25}] 1
ptap 0.3 [expr {$y_ring_vss - 0.25}] $ring_right [expr {$y_ring_vss + 0.25}] 1
ptap 0.3 [expr {$y_ring_vss - 0.25}] 0.8 0.8
ptap [expr {$ring_right - 0.5}] [expr {$y_ring_vss - 0.25}] $ring_right 0.8

# supply rails in metal2 over the taps
hwire metal2 $x_vdd [expr {$x_nwell_right - 0.4}] $y_vdd_rail 0.6
hwire metal2 $x_vss $ring_right $y_ring_vss 0.5
for {set x 2.0} {$x < $x_nwell_right - 0.6} {set x [expr {$x + 2.0}]} { via1 $x $y_vdd_rail }
for {set x 1.0} {$x < $ring_right - 0.5} {set x [expr {$x + 2.0}]} { via1 $x $y_ring_vss }

# ---------------------------------------------------------------- REF inverter and injection

set x $x_ref_inverter
gate_column $x
drain_join $x $w_ref_n $w_ref_p
via1 $x $y_band
hwire metal2 -2.6 $x $y_band
set x_refb [expr {$x + 0.45}]
stack $x_refb [expr {$y_band + 0.6}]
vwire metal3 $x_refb $y_refb_n $y_gate_cp

# injection pair: even strips to the rails, odd strips (si1, si4) along metal2 lines to xmi2 and xmi3
for {set k 0} {$k <= $nf_inj} {incr k} {
    set xs [strip $x_inj $l_inj $nf_inj $k]
    if {$k % 2} {
        via1 $xs $y_si1
        via1 $xs $y_si4
    } else {
        to_vdd $xs [expr {$y_pbot + $h_inj_p - 0.16}]
        to_vss $xs [expr {$y_ntop - $h_inj_n + 0.16}]
    }
}
set x_first_gate [expr {[gate_x $x_inj $l_inj $nf_inj 0] - [pad_half $l_inj]}]
set x_last_gate [expr {[gate_x $x_inj $l_inj $nf_inj [expr {$nf_inj - 1}]] + [pad_half $l_inj]}]
rect metal1 $x_first_gate [expr {$y_pbot + $h_inj_p + 0.205}] $x_last_gate $y_line_p
rect metal1 $x_first_gate $y_line_n $x_last_gate [expr {$y_ntop - $h_inj_n - 0.16}]
hwire metal1 $x_channel(vinjp) $x_last_gate $y_line_p
hwire metal1 $x_channel(vinjn) $x_last_gate $y_line_n
set x_si [expr {$x_column(c,C) + 0.22}]
hwire metal2 [strip $x_inj $l_inj $nf_inj 1] $x_si $y_si1
hwire metal2 [strip $x_inj $l_inj $nf_inj 1] $x_si $y_si4
strip_contact $x_si $y_si1
strip_contact $x_si $y_si4
via1 $x_si $y_si1
via1 $x_si $y_si4

# refb to the injection switches' outer gate contacts
hwire metal3 $x_refb $x_column(c,C) $y_gate_cp
hwire metal3 $x_refb $x_column(c,C) $y_refb_n
vwire metal3 $x_column(c,C) $y_refb_n $y_gate_cn
stack $x_column(c,C) $y_gate_cp
stack $x_column(c,C) $y_gate_cn

# ---------------------------------------------------------------- stages

foreach stage $stage_order {
    set k $node_of($stage)
    foreach column {A B C D E F} { set col($column) $x_column($stage,$column) }

    # starving pair, right-aligned: sources to the rails, drains joined in metal2 and on to the switch
    set x_starve_right [expr {$col(A) + $half_starve}]
    set x_switch_source [expr {$col(B) - 0.22}]
    foreach type {pfet_01v8 nfet_01v8} nf [list $nf_starve_p $nf_starve_n] h [list $h_starve_p $h_starve_n] \
            y_drains [list $y_drains_p $y_drains_n] {
        set x [expr {$x_starve_right - [half_width $l_starve $nf]}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [strip $x $l_starve $nf $j]
            if {$j % 2} {
                via1 $xs $y_drains
            } elseif {$type eq "pfet_01v8"} {
                to_vdd $xs [expr {$y_pbot + $h - 0.16}]
            } else {
                to_vss $xs [expr {$y_ntop - $h + 0.16}]
            }
        }
        hwire metal2 [strip $x $l_starve $nf 1] $x_switch_source $y_drains
        via1 $x_switch_source $y_drains
        set x_first [expr {[gate_x $x $l_starve $nf 0] - [pad_half $l_starve]}]
        set x_last [expr {$x_starve_right + 0.015}]
        if {$type eq "pfet_01v8"} {
            rect metal1 $x_first [expr {$y_pbot + $h + 0.205}] $x_last $y_line_p
        } else {
            rect metal1 $x_first $y_line_n $x_last [expr {$y_ntop - $h - 0.16}]
        }
        lappend x_starve_gates($type) $x_first $x_last
        # the bias line lands on the last drain column, which carries no riser through the gate line
        if {$stage eq "c"} { set x_feed($type) [strip $x $l_starve $nf [expr {$nf % 2 ? $nf : $nf - 1}]] }
    }

    # switches and the injection switches (or their dummies) meet drain to drain
    gate_column $col(B)
    stack $col(B) $y_band
    foreach y [list $y_jump_p $y_jump_n] {
        rect locali [expr {$col(B) + 0.135}] [expr {$y - 0.085}] [expr {$col(C) - 0.135}] [expr {$y + 0.085}]
    }
    rect locali [expr {$col(C) - 0.305}] [expr {$y_ntop - 0.1}] [expr {$col(C) - 0.135}] [expr {$y_pbot + 0.1}]
    strip_contact [expr {$col(C) - 0.22}] $y_band
    # The outer gate contacts are lengthened so that their vias keep clear of the strips.
    rect metal1 [expr {$col(C) - 0.145}] [expr {$y_pbot + $w_inj_switch_p + 0.205}] [expr {$col(C) + 0.145}] [expr {$y_gate_cp + 0.16}]
    rect metal1 [expr {$col(C) - 0.145}] [expr {$y_gate_cn - 0.16}] [expr {$col(C) + 0.145}] [expr {$y_ntop - $w_inj_switch_n - 0.16}]
    if {$stage ne "c"} {
        via1 $col(C) $y_gate_cp
        vwire metal2 $col(C) $y_gate_cp $y_vdd_rail
        via1 $col(C) $y_gate_cn
        vwire metal2 $col(C) $y_gate_cn $y_ring_vss
        strip_contact [expr {$col(C) + 0.22}] [expr {$y_pbot + $w_inj_switch_p / 2.0}]
        strip_contact [expr {$col(C) + 0.22}] [expr {$y_ntop - $w_inj_switch_n / 2.0}]
        to_vdd [expr {$col(C) + 0.22}] [expr {$y_pbot + $w_inj_switch_p / 2.0}]
        to_vss [expr {$col(C) + 0.22}] [expr {$y_ntop - $w_inj_switch_n / 2.0}]
    }

    # parking nmos
    # Its drain meets the switch drain in li, so the node gains no metal. The gate drops to the aenb line
    # in metal4 along the bottom edge, which stays clear of the node.
    set x_drain [expr {$col(B) + 0.22}]
    rect locali [expr {$x_drain - 0.085}] [expr {$y_park - $w_park / 2.0}] [expr {$x_drain + 0.085}] [expr {$y_ntop - $w_switch_n / 2.0}]
    to_vss [expr {$col(B) - 0.22}] [expr {$y_park - $w_park / 2.0}]
    set x_park_gate($k) [expr {$col(B) + 0.45}]
    rect metal1 $col(B) [expr {$y_park_gate - 0.16}] [expr {$x_park_gate($k) + 0.16}] [expr {$y_park_gate + 0.16}]
    via1 $x_park_gate($k) $y_park_gate
    vwire metal2 $x_park_gate($k) $y_park_gate $y_park_drop
    via2 $x_park_gate($k) $y_park_drop
    via3 $x_park_gate($k) $y_park_drop

    # node capacitors
    foreach side {-1 1} {
        set xs [expr {$col(D) + $side * ($l_node_cap + 0.29) / 2.0}]
        strip_contact $xs [expr {$y_pbot + $w_node_cap / 2.0}]
        strip_contact $xs [expr {$y_ntop - $w_node_cap / 2.0}]
        to_vdd $xs [expr {$y_pbot + $w_node_cap / 2.0}]
        to_vss $xs [expr {$y_ntop - $w_node_cap / 2.0}]
    }
    small_gate_contact pfet_01v8 $col(D) $y_pbot bottom
    small_gate_contact nfet_01v8 $col(D) $y_ntop top

    # The node runs along the gate band from the switch drains to the phase inverter's gate.
    rect metal1 [expr {$col(C) - 0.335}] [expr {$y_band - 0.25}] [expr {$col(E) + 0.145}] [expr {$y_band + 0.25}]

    # phase inverter to the port and the ring inverter
    gate_column $col(E)
    drain_join $col(E) $w_inverter_n $w_inverter_p
    set x_phase [expr {$col(E) + 0.45}]
    hwire metal1 $x_phase $col(F) $y_band
    stack $x_phase $y_band
    vwire metal3 $x_phase $y_band $y_port
    set x_port($k) $x_phase
    gate_column $col(F)
    drain_join $col(F) $w_inverter_n $w_inverter_p
    set x_ring($k) [expr {$col(F) + 0.45}]
    stack $x_ring($k) $y_band
}

# ring inverter outputs to the next stage's switches, the last one back over the pmos row
hwire metal3 $x_ring(0) $x_column(a,B) $y_band
hwire metal3 $x_ring(1) $x_column(b,B) $y_band
vwire metal3 $x_ring(2) $y_band $y_return
hwire metal3 $x_column(c,B) $x_ring(2) $y_return
vwire metal3 $x_column(c,B) $y_band $y_return

# starving gate lines, fed from the channel through stage c
set ends $x_starve_gates(pfet_01v8)
hwire metal1 [lindex $ends 0] [lindex $ends end] $y_line_p
set ends $x_starve_gates(nfet_01v8)
hwire metal1 [lindex $ends 0] [lindex $ends end] $y_line_n
stack $x_feed(pfet_01v8) $y_line_p
stack $x_feed(nfet_01v8) $y_line_n

# bias lines down from the channel
foreach net {vinjn voscn vinjp voscp} line [list $y_line_n $y_line_n $y_line_p $y_line_p] {
    vwire metal3 $x_channel($net) $line $y_channel_turn
}
stack $x_channel(vinjn) $y_line_n
stack $x_channel(vinjp) $y_line_p
hwire metal3 $x_channel(voscn) $x_feed(nfet_01v8) $y_line_n
hwire metal3 $x_channel(voscp) $x_feed(pfet_01v8) $y_line_p

# ---------------------------------------------------------------- bias devices

# row of decoupling capacitors and small nmos replicas, the voscn replica above it, the pmos row on top
set y_caps 3.6
set y_mn7 9.0
set y_pmos 17.0
set y_nwell 12.2
set y_ntap 21.55
set x_cap(xcinj) 38.0
set x_cap(xcosc) 44.5
set x_cap(xcbn) 51.0
set x_small(xmn5) 56.0
set x_small(xmn6) 58.5
set x_small(xmn4) 61.0
set x_rosc 63.5
set x_mp(xmp8_1) 46.0
set x_mp(xmp7) 49.6
set x_mp(xmp8_2) 53.2
set x_mp(xmp5) 57.0
set x_mp(xmp6) 59.5
set w_mp(xmp8_1) 6.25
set w_mp(xmp7) 4.0
set w_mp(xmp8_2) 6.25
set w_mp(xmp5) 2.0
set w_mp(xmp6) 6.0
set l_mp(xmp8_1) 2.0
set l_mp(xmp7) 2.0
set l_mp(xmp8_2) 2.0
set l_mp(xmp5) 1.0
set l_mp(xmp6) 0.5

# horizontal metal3 buses
set y_net(vbn) 6.6
set y_net(vinjn) 7.4
set y_net(voscn) 11.2
set y_net(vbn_gate) 11.9
set y_net(vinjp) 12.6
set y_net(voscp) 13.3
set y_net(vbn_top) 23.0
set y_nrep 12.9
set x_vbn_drop 76.5

# resistor array: 21 ladder bars a row between 2.85 um dummies, the degeneration bars of xrrep on the right
set x_array 0.0
set y_array 25.2
set bar_pitch 3.25
set thin_pitch 1.27
set bars_per_row 21
set row_gap 0.9
set length(top) 10.0
set length(bn) 11.0
set length(inj) 9.85
set length(base) 10.05
set length(rep) 10.0
set rep_bars_per_row 5

# capacitors: both strips to vss, gate from the top contact row
foreach name {xcinj xcosc xcbn} net {vinjn voscn vbn} {
    set x $x_cap($name)
    mos $name nfet_01v8 $x $y_caps 4.0 4.0
    foreach k {0 1} {
        set xs [strip $x 4.0 1 $k]
        via1 $xs $y_caps
        vwire metal2 $xs $y_caps $y_vss_rail
    }
    vwire metal1 $x [gate_top nfet_01v8 $y_caps 4.0] $y_net($net) 0.3
    stack $x $y_net($net)
}

# small replicas: source left, drain right
foreach name {xmn5 xmn6 xmn4} w {1.0 2.0 0.5} l {1.0 0.5 0.5} {
    set x $x_small($name)
    mos $name nfet_01v8 $x $y_caps $w $l
    set xs [strip $x $l 1 0]
    via1 $xs $y_caps
    vwire metal2 $xs $y_caps $y_vss_rail
}
tie_diode nfet_01v8 $x_small(xmn4) $y_caps 0.5 0.5
# xmn5: gate vinjn, drain vinjp
set x $x_small(xmn5)
vwire metal1 $x [gate_top nfet_01v8 $y_caps 1.0] $y_net(vinjn) 0.3
stack $x $y_net(vinjn)
set xs [strip $x 1.0 1 1]
via1 $xs $y_caps
vwire metal2 $xs $y_caps $y_net(vinjp)
via2 $xs $y_net(vinjp)
# xmn6: gate voscn, up in metal2 left of the device to stay clear of its drain riser
set x $x_small(xmn6)
set x_gate_xmn6 [expr {$x - 0.9}]
vwire metal1 $x [gate_top nfet_01v8 $y_caps 2.0] 5.0 0.29
hwire metal1 $x_gate_xmn6 $x 5.0 0.3
via1 $x_gate_xmn6 5.0
vwire metal2 $x_gate_xmn6 5.0 $y_net(voscn)
via2 $x_gate_xmn6 $y_net(voscn)
set xs [strip $x 0.5 1 1]
via1 $xs $y_caps
vwire metal2 $xs $y_caps $y_net(voscp)
via2 $xs $y_net(voscp)

# xrosc between voscn and the xmn4 diode
bar xrosc $x_rosc 1.3 1.0
hwire metal1 [strip $x_small(xmn4) 0.5 1 1] $x_rosc [expr {$y_caps - 0.1}] 0.3
set y [expr {[bar_top 1.3 1.0] - 0.7}]
via1 $x_rosc $y
vwire metal2 $x_rosc $y $y_net(voscn)
via2 $x_rosc $y_net(voscn)

# xmn7, its right strip under the first xrrep bar
set x_rep_first [expr {$x_array + ($bars_per_row + 1) * $bar_pitch + $bar_pitch / 2.0 + 0.635}]
set x_mn7 [expr {$x_rep_first - 10.145}]
mos xmn7 nfet_01v8 $x_mn7 $y_mn7 1.67 20.0
set x_nrep [strip $x_mn7 20.0 1 0]
via1 $x_nrep $y_mn7
vwire metal2 $x_nrep $y_mn7 $y_nrep
via1 $x_nrep $y_nrep
via1 $x_rep_first $y_mn7
set x_vbn_gate [expr {$x_mn7 + 8.0}]
via1 $x_vbn_gate [gate_top nfet_01v8 $y_mn7 1.67]
vwire metal2 $x_vbn_gate [gate_top nfet_01v8 $y_mn7 1.67] $y_net(vbn_gate)
via2 $x_vbn_gate $y_net(vbn_gate)

# pmos row: xmp8 split on both sides of xmp7, then the replicas' diodes
foreach name {xmp8_1 xmp7 xmp8_2 xmp5 xmp6} {
    set x $x_mp($name)
    set w $w_mp($name)
    set l $l_mp($name)
    mos $name pfet_01v8 $x $y_pmos $w $l
    set xs [strip $x $l 1 0]
    set y [expr {$y_pmos + $w / 2.0 - 0.16}]
    via1 $xs $y
    vwire metal2 $xs $y $y_ntap
}
foreach name {xmp7 xmp5 xmp6} { tie_diode pfet_01v8 $x_mp($name) $y_pmos $w_mp($name) $l_mp($name) }
foreach name {xmp8_1 xmp7 xmp8_2} {
    vwire metal1 $x_mp($name) [gate_bottom pfet_01v8 $y_pmos $w_mp($name)] $y_nrep 0.3
}
hwire metal1 $x_mp(xmp8_1) $x_nrep $y_nrep
foreach name {xmp8_1 xmp8_2 xmp5 xmp6} net {voscn voscn vinjp voscp} {
    set xs [strip $x_mp($name) $l_mp($name) 1 1]
    set y [expr {$y_pmos - $w_mp($name) / 2.0 + 0.16}]
    via1 $xs $y
    vwire metal2 $xs $y $y_net($net)
    via2 $xs $y_net($net)
}
rect nwell 38.0 $y_nwell 61.0 [expr {$y_ntap + 0.65}]
ntap 38.4 [expr {$y_ntap - 0.25}] 60.5 [expr {$y_ntap + 0.25}] 1
hwire metal2 38.4 60.5 $y_ntap 0.6
for {set x 39.0} {$x < 60.3} {set x [expr {$x + 2.0}]} { via1 $x $y_ntap }

# ---------------------------------------------------------------- resistor array

# Rows snake left to right and back. Each row holds an odd count, so it ends at the top, under the next row's first bar.
set ladder {}
foreach {group first} {top 5 bn 5 inj 13 base 60} {
    set prefix [dict get {top xrtop bn xrbn inj xrinj base xrbase} $group]
    for {set j $first} {$j >= 1} {incr j -1} { lappend ladder $prefix$j $length($group) }
}
proc column_x {column} { return [expr {$::x_array + ($column + 1) * $::bar_pitch}] }
proc pad_low {y} { return [list [expr {$y + 0.26}] [expr {$y + 2.305}]] }
proc pad_high {y l} { return [list [expr {$y + $l + 2.255}] [expr {$y + $l + 4.3}]] }
proc pad_centre {y l end} {
    lassign [expr {$end eq "top" ? [pad_high $y $l] : [pad_low $y]}] low high
    return [expr {($low + $high) / 2.0}]
}
# metal1 joining two head pads at the same end
proc bridge {x1 x2 pad1 pad2} {
    lassign $pad1 low1 high1
    lassign $pad2 low2 high2
    rect metal1 $x1 [expr {max($low1, $low2)}] $x2 [expr {min($high1, $high2)}]
}

set rows [expr {([llength $ladder] / 2 + $bars_per_row - 1) / $bars_per_row}]
set y_row(0) $y_array
set k 0
foreach {name l} $ladder {
    set row [expr {$k / $bars_per_row}]
    set position [expr {$k % $bars_per_row}]
    set column [expr {$row % 2 ? $bars_per_row - 1 - $position : $position}]
    set slot($row,$column) [list $name $l]
    set row_length($row) [expr {max([info exists row_length($row)] ? $row_length($row) : 0.0, $l)}]
    incr k
}
for {set row 1} {$row <= $rows} {incr row} {
    set previous [expr {$row - 1}]
    set y_row($row) [expr {$y_row($previous) + $row_length($previous) + 4.56 + $row_gap}]
}

# bars, with dummies at both ends of every row and in any empty slot
for {set row 0} {$row < $rows} {incr row} {
    set y $y_row($row)
    for {set column -1} {$column <= $bars_per_row} {incr column} {
        set x [column_x $column]
        if {[info exists slot($row,$column)]} {
            lassign $slot($row,$column) name l
            bar $name $x $y $l 2.85
        } else {
            bar xdr${row}_[expr {$column + 1}] $x $y $length(base) 2.85
            vwire metal1 $x [lindex [pad_low $y] 0] [lindex [pad_high $y $length(base)] 1] 1.0
        }
    }
}

# series links: within a row at the exit end, between rows straight up at the row's end
set k 0
set total [expr {[llength $ladder] / 2}]
foreach {name l} $ladder {
    set row [expr {$k / $bars_per_row}]
    set position [expr {$k % $bars_per_row}]
    set column [expr {$row % 2 ? $bars_per_row - 1 - $position : $position}]
    set exit [expr {$position % 2 ? "bottom" : "top"}]
    set y $y_row($row)
    set pad [expr {$exit eq "top" ? [pad_high $y $l] : [pad_low $y]}]
    set next [expr {$k + 1}]
    if {$next == $total} {
        # vss end: through the dummies beside it to the dummy column
        set step [expr {$row % 2 ? -1 : 1}]
        set last [expr {$row % 2 ? -1 : $bars_per_row}]
        set pad_dummy [expr {$exit eq "top" ? [pad_high $y $length(base)] : [pad_low $y]}]
        bridge [column_x $column] [column_x $last] $pad $pad_dummy
    } elseif {$next % $bars_per_row == 0} {
        set y_next $y_row([expr {$row + 1}])
        set x [column_x $column]
        rect metal1 [expr {$x - 1.0}] [lindex $pad 0] [expr {$x + 1.0}] [lindex [pad_low $y_next] 1]
    } else {
        set step [expr {$row % 2 ? -1 : 1}]
        set l_next [lindex $ladder [expr {2 * $next + 1}]]
        set pad_next [expr {$exit eq "top" ? [pad_high $y $l_next] : [pad_low $y]}]
        bridge [column_x $column] [column_x [expr {$column + $step}]] $pad $pad_next
    }
    set end_of($name) [list [column_x $column] [pad_centre $y $l $exit]]
    incr k
}

# dummy columns at the array's ends, joined through the row gaps
foreach column [list -1 $bars_per_row] {
    set x [column_x $column]
    vwire metal1 $x [lindex [pad_low $y_row(0)] 0] [lindex [pad_high $y_row([expr {$rows - 1}]) $length(base)] 1] 1.0
}

# xrrep: ten 0.35 um bars in two rows right of the ladder, then a dummy
set x_rep_dummy [expr {$x_rep_first + $rep_bars_per_row * $thin_pitch}]
set j 1
for {set row 0} {$row < 2} {incr row} {
    set y $y_row($row)
    for {set position 0} {$position < $rep_bars_per_row} {incr position} {
        set column [expr {$row % 2 ? $rep_bars_per_row - 1 - $position : $position}]
        set x [expr {$x_rep_first + $column * $thin_pitch}]
        bar xrrep_$j $x $y $length(rep)
        set exit [expr {$position % 2 ? "bottom" : "top"}]
        set pad [expr {$exit eq "top" ? [pad_high $y $length(rep)] : [pad_low $y]}]
        if {$position < $rep_bars_per_row - 1} {
            set step [expr {$row % 2 ? -1 : 1}]
            bridge $x [expr {$x + $step * $thin_pitch}] $pad $pad
        } elseif {$row == 0} {
            rect metal1 [expr {$x - 0.125}] [lindex $pad 0] [expr {$x + 0.125}] [lindex [pad_low $y_row(1)] 1]
        } else {
            # vss end: to the ladder's right dummy column
            bridge [column_x $bars_per_row] $x [pad_high $y $length(base)] $pad
        }
        incr j
    }
    bar xdrr$row $x_rep_dummy $y $length(rep)
}
vwire metal1 $x_rep_dummy [lindex [pad_low $y_row(0)] 0] [lindex [pad_high $y_row(1) $length(rep)] 1] 0.25
set y_rep_tap [pad_centre $y_row(0) $length(rep) bottom]
vwire metal2 $x_rep_first $y_mn7 $y_rep_tap
via1 $x_rep_first $y_rep_tap

# ---------------------------------------------------------------- taps and supplies

# ladder taps, all in row 0
set y_low_pad [pad_centre $y_array 0 bottom]
lassign $end_of(xrtop1) x_vbn y_vbn
set y_vinjn_tap [lindex $end_of(xrbn1) 1]
via1 $x_vbn $y_vbn
vwire metal2 $x_vbn $y_vbn $y_net(vbn_top)
via2 $x_vbn $y_net(vbn_top)

# vbn to the capacitor, the xmn7 gate and the port
hwire metal3 $x_vbn $x_vbn_drop $y_net(vbn_top)
vwire metal3 $x_vbn_drop $y_net(vbn) $y_net(vbn_top)
hwire metal3 $x_cap(xcbn) $x_vbn_drop $y_net(vbn)
hwire metal3 $x_vbn_gate $x_vbn_drop $y_net(vbn_gate)

# the ring's bias lines: metal3 buses, metal2 down the channel left of the bias block
hwire metal3 $x_channel(vinjn) $x_small(xmn5) $y_net(vinjn)
hwire metal3 $x_channel(voscn) $x_rosc $y_net(voscn)
hwire metal3 $x_channel(vinjp) [strip $x_mp(xmp5) 1.0 1 1] $y_net(vinjp)
hwire metal3 $x_channel(voscp) [strip $x_mp(xmp6) 0.5 1 1] $y_net(voscp)
foreach net {vinjn voscn vinjp voscp} {
    via2 $x_channel($net) $y_net($net)
    vwire metal2 $x_channel($net) $y_channel_turn $y_net($net)
    via2 $x_channel($net) $y_channel_turn
}
set x_ladder_vinjn 31.5
via1 $x_ladder_vinjn $y_vinjn_tap
vwire metal2 $x_ladder_vinjn $y_net(vinjn) $y_vinjn_tap
via2 $x_ladder_vinjn $y_net(vinjn)

# vss: the rail along the top of the ring, the left dummy column through x_vss, the right ones through a metal2 riser
set x_right [expr {$x_rep_dummy + 0.7}]
ptap 0.3 0.3 $x_right 0.8 1
for {set x 1.0} {$x < $x_right - 0.5} {set x [expr {$x + 2.0}]} { via1 $x $y_vss_rail }
hwire metal2 $x_vss $x_rep_dummy $y_vss_rail 0.5
set y_vss_top [expr {$y_array - 1.2}]
vwire metal2 $x_rep_dummy $y_vss_rail $y_vss_top
foreach x [list [column_x $bars_per_row] $x_rep_dummy] {
    vwire metal1 $x $y_vss_top $y_low_pad 0.3
    stack $x $y_vss_top
}
hwire metal3 [column_x $bars_per_row] $x_rep_dummy $y_vss_top
vwire metal3 $x_vss $y_ring_vss $y_low_pad 0.4
via2 $x_vss $y_low_pad
hwire metal2 $x_vss [column_x -1] $y_low_pad
via1 [column_x -1] $y_low_pad
via2 $x_vss $y_ring_vss

# vdd: from the left riser over to the pmos row
vwire metal3 $x_vdd $y_vdd_rail $y_ntap 0.4
hwire metal3 $x_vdd 44.3 $y_ntap
via2 44.3 $y_ntap
via2 $x_vdd $y_vdd_rail
via2 $x_vss $y_vss_rail

# ---------------------------------------------------------------- power-down

# Under the ladder's first column, drawn like a ring row: the switch and the enable pmos above a metal1 band
# of aenb, xmclamp with xmtop, xmnosc and the enable nmos below it. Every gate on the band is aenb.
set y_enable_band 15.2
set y_enable_p [expr {$y_enable_band + 0.64}]
set y_enable_n [expr {$y_enable_band - 0.6}]
set y_enable_tap [expr {$y_enable_n - 1.6}]
set x_switch [column_x 0]
set x_long [expr {$x_switch + 4.55}]
set x_nosc [expr {$x_long + 3.4}]
set x_enable [expr {$x_nosc + 1.6}]
set x_aenb [expr {$x_switch + 1.2}]
set y_ltop 19.5
set y_ibias 16.2
set y_aen 17.2
set x_aen 0.0
set x_trunk 0.55
set x_pull(xmpinj) 39.2
set x_pull(xmposc) 40.9
set x_pull(xmprep) 42.6
set y_pull [expr {$y_aen + 0.32}]
set x_aen_stack 37.9

# xmclamp and xmtop are the two fingers of one device around a shared vss strip.
fet xmsw pfet_01v8 $x_switch $y_enable_p bottom 8.0 0.15 1 bottom
fet xmclamp nfet_01v8 $x_long $y_enable_n top 2.0 2.0 2 top
fet xmnosc nfet_01v8 $x_nosc $y_enable_n top 0.42 0.5 1 top
fet xmenp pfet_01v8 $x_enable $y_enable_p bottom 0.84 0.15 1 bottom
fet xmenn nfet_01v8 $x_enable $y_enable_n top 0.42 0.15 1 top
rect nwell 1.5 [expr {$y_enable_band + 0.1}] [expr {$x_enable + 1.0}] [expr {$y_ntap + 0.65}]
ntap [expr {$x_switch + 1.05}] [expr {$y_ntap - 0.25}] [expr {$x_enable + 0.6}] [expr {$y_ntap + 0.25}] 1
ptap [expr {$x_long - 2.2}] [expr {$y_enable_tap - 0.25}] [expr {$x_enable + 0.6}] [expr {$y_enable_tap + 0.25}] 1
rect metal1 [expr {$x_switch - 0.4}] [expr {$y_enable_band - 0.25}] [expr {$x_enable - 0.3}] [expr {$y_enable_band + 0.25}]

# ltop: the switch's left strip, up to the ladder's top and over to xmtop
set xs [strip $x_switch 0.15 1 0]
via1 $xs $y_ltop
hwire metal2 $xs [strip $x_long 2.0 2 2] $y_ltop
vwire metal2 $xs $y_ltop $y_low_pad
via1 $xs $y_low_pad
vwire metal2 [strip $x_long 2.0 2 2] $y_ltop [expr {$y_enable_n - 0.5}]
via1 [strip $x_long 2.0 2 2] [expr {$y_enable_n - 0.5}]

# ibias: the switch's right strip to xmclamp
set xs [strip $x_switch 0.15 1 1]
via1 $xs $y_ibias
hwire metal2 $xs [strip $x_long 2.0 2 0] $y_ibias
vwire metal2 [strip $x_long 2.0 2 0] $y_ibias [expr {$y_enable_n - 0.5}]
via1 [strip $x_long 2.0 2 0] [expr {$y_enable_n - 0.5}]

# vss from the shared strip to the rail, the others onto the tap
via1 $x_long [expr {$y_enable_n - 0.5}]
vwire metal2 $x_long [expr {$y_enable_n - 0.5}] $y_vss_rail
via1 $x_long $y_enable_tap
foreach xs [list [strip $x_nosc 0.5 1 1] [expr {$x_enable + 0.22}]] {
    via1 $xs [expr {$y_enable_n - 0.21}]
    vwire metal2 $xs [expr {$y_enable_n - 0.21}] $y_enable_tap
    via1 $xs $y_enable_tap
}

# xmnosc drain down to the voscn bus
set xs [strip $x_nosc 0.5 1 0]
via1 $xs [expr {$y_enable_n - 0.21}]
vwire metal2 $xs [expr {$y_enable_n - 0.21}] $y_net(voscn)
via2 $xs $y_net(voscn)

# enable inverter, mirrored so that its drains meet the band on the left
set y_low [expr {$y_enable_n - 0.21}]
set y_high [expr {$y_enable_p + 0.42}]
hwire metal1 [expr {$x_enable - 0.45}] [expr {$x_enable - 0.22}] $y_low 0.23
hwire metal1 [expr {$x_enable - 0.45}] [expr {$x_enable - 0.22}] $y_high 0.23
vwire metal1 [expr {$x_enable - 0.45}] $y_low $y_high 0.3
rect metal1 [expr {$x_enable - 0.145}] [expr {$y_enable_band - 0.3}] [expr {$x_enable + 0.145}] [expr {$y_enable_band + 0.3}]
via1 [expr {$x_enable + 0.22}] $y_high
vwire metal2 [expr {$x_enable + 0.22}] $y_high $y_ntap
stack [expr {$x_enable + 0.22}] $y_ntap
stack [expr {$x_switch + 2.0}] $y_ntap

# aen: from the port to the inverter's gate and on to the pull-ups
stack $x_enable $y_enable_band
vwire metal3 $x_enable $y_enable_band $y_aen
hwire metal3 $x_aen $x_aen_stack $y_aen
stack $x_aen_stack $y_aen

# pull-ups left of the pmos row, gates on one metal1 line, drains down to vinjp, voscp and nrep
hwire metal1 $x_aen_stack $x_pull(xmprep) $y_aen
foreach name {xmpinj xmposc xmprep} {
    set x $x_pull($name)
    fet $name pfet_01v8 $x $y_pull bottom 0.42 0.5 1 bottom
    set xs [strip $x 0.5 1 1]
    via1 $xs [expr {$y_pull + 0.21}]
    vwire metal2 $xs [expr {$y_pull + 0.21}] $y_ntap
    via1 [strip $x 0.5 1 0] [expr {$y_pull + 0.21}]
}
foreach name {xmpinj xmposc} net {vinjp voscp} {
    set xs [strip $x_pull($name) 0.5 1 0]
    vwire metal2 $xs [expr {$y_pull + 0.21}] $y_net($net)
    via2 $xs $y_net($net)
}
set xs [strip $x_pull(xmprep) 0.5 1 0]
vwire metal2 $xs [expr {$y_pull + 0.21}] $y_nrep
via1 $xs $y_nrep
hwire metal1 $xs $x_mp(xmp8_1) $y_nrep

# aenb: metal4 from the band down the left edge and along under the ring's parking gates
stack $x_aenb $y_enable_band
via3 $x_aenb $y_enable_band
hwire metal4 $x_trunk $x_aenb $y_enable_band
vwire metal4 $x_trunk $y_port $y_enable_band
hwire metal4 $x_trunk $x_park_gate(2) $y_port
foreach k {0 1 2} { vwire metal4 $x_park_gate($k) $y_port $y_park_drop }

# ---------------------------------------------------------------- ports

pin ref metal2 -2.45 $y_band
foreach index {0 1 2} { pin p$index metal3 $x_port($index) $y_port }
pin aen metal3 $x_aen $y_aen
pin ibias metal2 [expr {($x_switch + [strip $x_long 2.0 2 0]) / 2.0}] $y_ibias
pin vbn metal3 $x_vbn $y_net(vbn_top)
pin vdd metal3 $x_vdd $y_ntap
pin vss metal3 $x_vss $y_vss_rail

# ---------------------------------------------------------------- output

select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total] errors"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
