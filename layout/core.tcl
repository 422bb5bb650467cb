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

# Minimum-length switch with its one gate contact facing the other row (nfet above, pfet below). Without the
# second contact the cell is no longer centred on its diffusion, so it is placed off by the kit's offset.
proc short_switch {name type x y w} {
    if {$type eq "nfet_01v8"} {
        device $name $type $x [expr {$y + 0.155}] w $w l 0.15 nf 1 botc 0
    } else {
        device $name $type $x [expr {$y - 0.18}] w $w l 0.15 nf 1 topc 0
    }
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

# Inverter of minimum switches: sources out to the left and down to the rails, drains joined in metal2 on the
# right, gate column between the contact rows
proc inverter {x} {
    global y_sn y_sp y_vss_rail y_vdd_rail inverter_out
    set x_supply [expr {$x - 0.9}]
    foreach y [list $y_sp $y_sn] rail [list $y_vdd_rail $y_vss_rail] {
        hwire metal1 $x_supply [expr {$x - 0.22}] $y 0.23
        via1 $x_supply $y
        vwire metal2 $x_supply $y $rail
    }
    set x_out [expr {$x + $inverter_out}]
    via1 $x_out $y_sn
    via1 $x_out [expr {$y_sp - 0.26}]
    vwire metal2 $x_out $y_sn [expr {$y_sp - 0.26}] 0.26
    rect metal1 [expr {$x - 0.145}] [expr {[gate_top nfet_01v8 $y_sn 0.42] - 0.115}] \
        [expr {$x + 0.145}] [expr {[gate_bottom pfet_01v8 $y_sp 0.84] + 0.115}]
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

# ---------------------------------------------------------------- parameters

# sizes: ilo's defaults (winj=4 wosc=1.5 kp=2.5 ki=2.5)
set wosc 1.5
set kp 2.5
set winj 4.0
set ki 2.5
set w_ring_p [expr {$kp * $wosc}]
set w_ring_n [expr {0.5 * $wosc}]
set l_inj 1.0
set l_starve 0.5
set l_switch 0.15
set w_inj_p [expr {$ki * $winj / 4.0}]
set w_inj_n [expr {$winj / 2.0}]

# ring rows and columns: stage c sits next to the injection, so n0 and n1 meet end to end on one bus track
set ring_right 25.5
set ring_top 13.5
set y_n 3.6
set y_p 8.4
# The switches sit at the inner edges of the starving rows, so the ring nodes' gate columns and drain risers stay short.
set y_sn [expr {$y_n + $w_ring_n / 2.0 - 0.21}]
set y_sp [expr {$y_p - $w_ring_p / 2.0 + 0.42}]
set y_inj_sp [expr {$y_sp + 0.42}]
set y_inj_sn [expr {$y_sn - 0.21}]
set riser_offset 0.45
set input_offset 0.6
set inverter_out 0.4
set x_ref_inverter 2.0
set x_inj 5.8
set inj_fingers_p 4
set inj_fingers_n 2
set inj_switch_offset 3.4
set stage_pitch 4.5
set stage_order {c a b}
set switch_offset 1.3
set phase_offset 3.2
set y_bus(n0) 5.7
set y_bus(n1) 5.7
set y_bus(n2) 4.7
set y_phase_input 5.7
set y_port -0.6
set y_ref 6.0
set y_vss_rail 0.55
set y_vdd_rail 12.0
set y_vinjn_line 1.3
set y_voscn_line 2.2
set y_vinjp_line 11.2

# the ring's bias lines climb in metal2 just right of the ring
set x_chan(voscn) 28.8
set x_chan(vinjp) 29.7
set x_chan(voscp) 30.6
set x_chan(vinjn) 31.5
set x_vdd -1.0
set x_vss -2.0

# ---------------------------------------------------------------- ring

# REF inverter at the left edge
short_switch xmr1 pfet_01v8 $x_ref_inverter $y_sp 0.84
short_switch xmr2 nfet_01v8 $x_ref_inverter $y_sn 0.42

# injection into n0
set x_inj_sw [expr {$x_inj + $inj_switch_offset}]
mos xmi1 pfet_01v8 $x_inj $y_p $w_inj_p $l_inj $inj_fingers_p
mos xmi2 pfet_01v8 $x_inj_sw $y_inj_sp 1.68 $l_switch
mos xmi3 nfet_01v8 $x_inj_sw $y_inj_sn 0.84 $l_switch
mos xmi4 nfet_01v8 $x_inj $y_n $w_inj_n $l_inj $inj_fingers_n

# ring stages a (n0 to n1), b (n1 to n2), c (n2 to n0), each followed by the phase inverter of its output
set position 0
foreach stage $stage_order {
    set x_stage($stage) [expr {$x_inj_sw + 1.6 + $position * $stage_pitch}]
    incr position
}
foreach stage {a b c} {
    set x $x_stage($stage)
    mos xm${stage}1 pfet_01v8 $x $y_p $w_ring_p $l_starve
    short_switch xm${stage}2 pfet_01v8 [expr {$x + $switch_offset}] $y_sp 0.84
    short_switch xm${stage}3 nfet_01v8 [expr {$x + $switch_offset}] $y_sn 0.42
    mos xm${stage}4 nfet_01v8 $x $y_n $w_ring_n $l_starve
}
foreach stage {a b c} index {1 2 0} {
    set driver($index) $stage
    set x_phase($index) [expr {$x_stage($stage) + $phase_offset}]
    short_switch xmq${index}p pfet_01v8 $x_phase($index) $y_sp 0.84
    short_switch xmq${index}n nfet_01v8 $x_phase($index) $y_sn 0.42
}

# well, well tap and guard ring
rect nwell 1.2 [expr {$y_sp - 1.1}] [expr {$ring_right - 1.0}] [expr {$y_vdd_rail + 0.6}]
ntap 1.6 [expr {$y_vdd_rail - 0.25}] [expr {$ring_right - 1.4}] [expr {$y_vdd_rail + 0.25}] 1
ptap 0.3 0.3 $ring_right 0.8 1
ptap 0.3 [expr {$ring_top - 0.5}] $ring_right $ring_top
ptap 0.3 0.3 0.8 $ring_top
ptap [expr {$ring_right - 0.5}] 0.3 $ring_right $ring_top

# supply rails in metal2 over the taps
hwire metal2 $x_vss $ring_right $y_vss_rail 0.5
hwire metal2 $x_vdd [expr {$ring_right - 1.6}] $y_vdd_rail 0.6
for {set x 1.0} {$x < $ring_right - 0.5} {set x [expr {$x + 2.0}]} { via1 $x $y_vss_rail }
for {set x 2.0} {$x < $ring_right - 1.8} {set x [expr {$x + 2.0}]} { via1 $x $y_vdd_rail }

# injection pmos: even strips to vdd, odd strips (si1) to the switch in metal2
for {set k 0} {$k <= $inj_fingers_p} {incr k} {
    set x [strip $x_inj $l_inj $inj_fingers_p $k]
    if {$k % 2} {
        via1 $x [expr {$y_inj_sp + 0.25}]
    } else {
        set y [expr {$y_p + $w_inj_p / 2.0 - 0.16}]
        via1 $x $y
        vwire metal2 $x $y $y_vdd_rail
    }
}
via1 [expr {$x_inj_sw - 0.22}] [expr {$y_inj_sp + 0.25}]
hwire metal2 [strip $x_inj $l_inj $inj_fingers_p 1] [expr {$x_inj_sw - 0.22}] [expr {$y_inj_sp + 0.25}]
# injection nmos: outer strips to vss, the middle one (si4) to the switch in metal2
for {set k 0} {$k <= $inj_fingers_n} {incr k} {
    set x [strip $x_inj $l_inj $inj_fingers_n $k]
    if {$k % 2} {
        via1 $x [expr {$y_inj_sn - 0.25}]
    } else {
        set y [expr {$y_n - $w_inj_n / 2.0 + 0.16}]
        via1 $x $y
        vwire metal2 $x $y $y_vss_rail
    }
}
# the switch's two strips are too close for vias side by side, so they are staggered
via1 [expr {$x_inj_sw - 0.22}] [expr {$y_inj_sn - 0.25}]
hwire metal2 [strip $x_inj $l_inj $inj_fingers_n 1] [expr {$x_inj_sw - 0.22}] [expr {$y_inj_sn - 0.25}]
# output n0
set x_inj_out [expr {$x_inj_sw + $riser_offset}]
via1 $x_inj_out [expr {$y_inj_sn + 0.25}]
via1 $x_inj_out [expr {$y_inj_sp - 0.25}]
vwire metal2 $x_inj_out [expr {$y_inj_sn + 0.25}] [expr {$y_inj_sp - 0.25}] 0.26
via2 $x_inj_out $y_bus(n0)
# refb from the REF inverter, ref from the left edge
inverter $x_ref_inverter
rect metal1 [expr {$x_inj_sw - 0.145}] [gate_top nfet_01v8 $y_inj_sn 0.84] [expr {$x_inj_sw + 0.145}] [gate_bottom pfet_01v8 $y_inj_sp 1.68]
hwire metal1 [expr {$x_inj_sw - 0.7}] $x_inj_sw $y_ref 0.3
via1 [expr {$x_inj_sw - 0.7}] $y_ref
hwire metal2 [expr {$x_ref_inverter + $inverter_out}] [expr {$x_inj_sw - 0.7}] $y_ref
hwire metal1 [expr {$x_ref_inverter - 0.7}] $x_ref_inverter $y_ref 0.3
via1 [expr {$x_ref_inverter - 0.7}] $y_ref
hwire metal2 -2.6 [expr {$x_ref_inverter - 0.7}] $y_ref
# vinjp from the top gate row, vinjn from the bottom row, both out to the channel
set x1 [expr {$x_inj - $inj_fingers_p * ($l_inj + 0.29) / 2.0 + 0.3}]
hwire metal1 $x1 [expr {-$x1 + 2 * $x_inj}] [gate_top pfet_01v8 $y_p $w_inj_p] 0.23
vwire metal1 $x_inj [expr {[gate_top pfet_01v8 $y_p $w_inj_p] + 0.1}] $y_vinjp_line 0.3
hwire metal1 $x_inj $x_chan(vinjp) $y_vinjp_line
set x1 [expr {$x_inj - $inj_fingers_n * ($l_inj + 0.29) / 2.0 + 0.3}]
hwire metal1 $x1 [expr {-$x1 + 2 * $x_inj}] [gate_bottom nfet_01v8 $y_n $w_inj_n] 0.23
vwire metal1 $x_inj [expr {[gate_bottom nfet_01v8 $y_n $w_inj_n] - 0.1}] $y_vinjn_line 0.3
hwire metal1 $x_inj $x_chan(vinjn) $y_vinjn_line
set y_vinjp $y_vinjp_line
set y_vinjn $y_vinjn_line

# stage wiring
set inputs {a n0 b n1 c n2}
set outputs {a n1 b n2 c n0}
foreach stage {a b c} {
    set x $x_stage($stage)
    set x_sw [expr {$x + $switch_offset}]
    # supplies
    set y [expr {$y_p + $w_ring_p / 2.0 - 0.16}]
    via1 [expr {$x - 0.395}] $y
    vwire metal2 [expr {$x - 0.395}] $y $y_vdd_rail
    via1 [expr {$x - 0.395}] $y_n
    vwire metal2 [expr {$x - 0.395}] $y_n $y_vss_rail
    # starved sources
    hwire metal1 [expr {$x + 0.395}] [expr {$x_sw - 0.22}] $y_sp 0.23
    hwire metal1 [expr {$x + 0.395}] [expr {$x_sw - 0.22}] $y_sn 0.23
    # output, its riser kept clear of the input column
    set x_out [expr {$x_sw + $riser_offset}]
    set x_riser($stage) $x_out
    via1 $x_out $y_sn
    via1 $x_out [expr {$y_sp - 0.26}]
    vwire metal2 $x_out $y_sn [expr {$y_sp - 0.26}] 0.26
    set node [dict get $outputs $stage]
    via2 $x_out $y_bus($node)
    lappend taps($node) $x_out
    # input
    set node [dict get $inputs $stage]
    rect metal1 [expr {$x_sw - 0.145}] [expr {[gate_top nfet_01v8 $y_sn 0.42] - 0.115}] \
        [expr {$x_sw + 0.145}] [expr {[gate_bottom pfet_01v8 $y_sp 0.84] + 0.115}]
    set x_in [expr {$x + $input_offset}]
    hwire metal1 $x_in $x_sw $y_bus($node) 0.3
    stack $x_in $y_bus($node)
    lappend taps($node) $x_in
    # starving gates
    vwire metal1 $x $y_voscn_line [gate_bottom nfet_01v8 $y_n $w_ring_n] 0.29
}
lappend taps(n0) $x_inj_out

# phase inverters: input straight from the driving stage's riser, output down to its port at the bottom edge
foreach index {0 1 2} {
    set x $x_phase($index)
    inverter $x
    set x_from $x_riser($driver($index))
    set x_via [expr {$x_from + 0.3}]
    rect metal2 $x_from [expr {$y_phase_input - 0.16}] $x_via [expr {$y_phase_input + 0.16}]
    via1 $x_via $y_phase_input
    hwire metal1 $x_via $x $y_phase_input 0.3
    via2 [expr {$x + $inverter_out}] $y_sn
    vwire metal3 [expr {$x + $inverter_out}] $y_sn $y_port
}
set y_voscp [gate_top pfet_01v8 $y_p $w_ring_p]
set x_first $x_stage([lindex $stage_order 0])
hwire metal1 [expr {$x_first - 0.2}] $x_chan(voscp) $y_voscp 0.23
hwire metal1 $x_first $x_chan(voscn) $y_voscn_line 0.3

# The injection switches' unused gate contacts are below metal1's minimum area on their own, so they are lengthened.
set y [gate_top pfet_01v8 $y_inj_sp 1.68]
rect metal1 [expr {$x_inj_sw - 0.145}] [expr {$y - 0.115}] [expr {$x_inj_sw + 0.145}] [expr {$y + 0.25}]
set y [gate_bottom nfet_01v8 $y_inj_sn 0.84]
rect metal1 [expr {$x_inj_sw - 0.145}] [expr {$y - 0.25}] [expr {$x_inj_sw + 0.145}] [expr {$y + 0.115}]

# ring node buses, each from its first tap to its last
foreach node {n0 n1 n2} {
    hwire metal3 [tcl::mathfunc::min {*}$taps($node)] [tcl::mathfunc::max {*}$taps($node)] $y_bus($node) 0.3
}

set y_line(vinjn) $y_vinjn
set y_line(voscn) $y_voscn_line
set y_line(vinjp) $y_vinjp
set y_line(voscp) $y_voscp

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
set w_mp(xmp5) 6.0
set w_mp(xmp6) 3.0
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
foreach name {xmn5 xmn6 xmn4} w {1.0 0.5 0.5} l {1.0 0.5 0.5} {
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
vwire metal1 $x [gate_top nfet_01v8 $y_caps 0.5] 5.0 0.29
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
rect nwell 43.5 $y_nwell 61.0 [expr {$y_ntap + 0.65}]
ntap 44.0 [expr {$y_ntap - 0.25}] 60.5 [expr {$y_ntap + 0.25}] 1
hwire metal2 44.0 60.5 $y_ntap 0.6
for {set x 45.0} {$x < 60.3} {set x [expr {$x + 2.0}]} { via1 $x $y_ntap }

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
via1 $x_chan(vinjn) $y_vinjn_tap
set x_ibias [column_x 0]

# vbn to the capacitor, the xmn7 gate and the port
hwire metal3 $x_vbn $x_vbn_drop $y_net(vbn_top)
vwire metal3 $x_vbn_drop $y_net(vbn) $y_net(vbn_top)
hwire metal3 $x_cap(xcbn) $x_vbn_drop $y_net(vbn)
hwire metal3 $x_vbn_gate $x_vbn_drop $y_net(vbn_gate)

# the ring's bias lines
hwire metal3 $x_chan(vinjn) $x_small(xmn5) $y_net(vinjn)
hwire metal3 $x_chan(voscn) $x_rosc $y_net(voscn)
hwire metal3 $x_chan(vinjp) [strip $x_mp(xmp5) 1.0 1 1] $y_net(vinjp)
hwire metal3 $x_chan(voscp) [strip $x_mp(xmp6) 0.5 1 1] $y_net(voscp)
foreach net {voscn vinjp voscp} {
    via1 $x_chan($net) $y_line($net)
    vwire metal2 $x_chan($net) $y_line($net) $y_net($net) 0.4
    via2 $x_chan($net) $y_net($net)
}
via1 $x_chan(vinjn) $y_line(vinjn)
vwire metal2 $x_chan(vinjn) $y_line(vinjn) $y_vinjn_tap
via2 $x_chan(vinjn) $y_net(vinjn)

# vss: the rail along the bottom, the left dummy column through x_vss, the right ones through a metal2 riser
set x_right [expr {$x_rep_dummy + 0.7}]
ptap $ring_right 0.3 $x_right 0.8 1
for {set x [expr {$ring_right + 1.0}]} {$x < $x_right - 0.5} {set x [expr {$x + 2.0}]} { via1 $x $y_vss_rail }
hwire metal2 $x_vss $x_rep_dummy $y_vss_rail 0.5
set y_vss_top [expr {$y_array - 1.2}]
vwire metal2 $x_rep_dummy $y_vss_rail $y_vss_top
foreach x [list [column_x $bars_per_row] $x_rep_dummy] {
    vwire metal1 $x $y_vss_top $y_low_pad 0.3
    stack $x $y_vss_top
}
hwire metal3 [column_x $bars_per_row] $x_rep_dummy $y_vss_top
vwire metal3 $x_vss $y_vss_rail $y_low_pad 0.4
via2 $x_vss $y_low_pad
hwire metal2 $x_vss [column_x -1] $y_low_pad
via1 [column_x -1] $y_low_pad

# vdd: from the left riser over to the pmos row
vwire metal3 $x_vdd $y_vdd_rail $y_ntap 0.4
hwire metal3 $x_vdd 44.3 $y_ntap
via2 44.3 $y_ntap
via2 $x_vdd $y_vdd_rail
via2 $x_vss $y_vss_rail

# ---------------------------------------------------------------- ports

pin ref metal2 -2.45 $y_ref
foreach index {0 1 2} { pin p$index metal3 [expr {$x_phase($index) + $inverter_out}] $y_port }
pin ibias metal1 $x_ibias $y_low_pad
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
