# nectar bandgap core layout

# The offsets of pads, strips and guard rings below copy the kit generators' geometry for
# these sizes, so they must be checked again whenever a size or the PDK changes.
set pitch 1.17
set length 106
set short_length 102.8

proc at {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]]um [at [expr {min($y1, $y2)}]]um \
        [at [expr {max($x1, $x2)}]]um [at [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.43
    square m2 $x $y 0.43
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.45
    square m3 $x $y 0.45
    square via2 $x $y 0.28
}

proc pin {name layer x y} {
    square $layer $x $y 0.3
    square $layer $x $y 0.1
    label $name c $layer
    port make
}

proc device {name args} {
    return [magic::gencell_makecell sky130::$name {*}$args]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [at $x]um [at $y]um
}

# Locate resistor units, pad rows and guard ring sides
proc unit_x {centre count position} {
    global pitch
    return [expr {$centre + ($position - ($count - 1) / 2.0) * $pitch}]
}

proc ring_x {centre count side} {
    global pitch
    return [expr {$centre + $side * (($count - 1) * $pitch / 2.0 + 0.345 + 0.565)}]
}

proc pad_rows {centre_y unit_length side} {
    set half [expr {($unit_length - 0.16) / 2.0}]
    set near [expr {$centre_y + $side * ($half + 0.025)}]
    set far [expr {$centre_y + $side * ($half + 2.13)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

proc pad_tie {x rows ring} {
    lassign $rows low high
    if {$ring < $x} {
        rect m1 [expr {$ring - 0.115}] $low [expr {$x + 0.295}] $high
    } else {
        rect m1 [expr {$x - 0.295}] $low [expr {$ring + 0.115}] $high
    }
}

proc pad_bridge {x1 x2 rows} {
    lassign $rows low high
    rect m1 [expr {min($x1, $x2) - 0.295}] $low [expr {max($x1, $x2) + 0.295}] $high
}

# Join units first to last of an array in series, alternating the pad rows
proc chain {centre count first last rows_first rows_next} {
    for {set k $first} {$k < $last} {incr k} {
        set rows [expr {($k - $first) % 2 == 0 ? $rows_first : $rows_next}]
        pad_bridge [unit_x $centre $count $k] [unit_x $centre $count [expr {$k + 1}]] $rows
    }
}

# Tie the first unit of an array to its left ring, and the given last units to its right ring
proc tie_ends {centre count top bottom left right top_last bottom_last} {
    pad_tie [unit_x $centre $count 0] $top $left
    pad_tie [unit_x $centre $count 0] $bottom $left
    pad_tie [unit_x $centre $count $top_last] $top $right
    pad_tie [unit_x $centre $count $bottom_last] $bottom $right
}

proc pad_stub {x rows y} {
    lassign $rows low high
    vwire m1 $x [expr {($low + $high) / 2.0}] $y 0.3
}

proc ring_to_supply {x centre_y unit_length supply_y} {
    set y [expr {$centre_y + ($unit_length - 0.16) / 2.0 - 1.0}]
    via1 $x $y
    vwire m2 $x $y $supply_y
}

proc draw {} {
    global pitch length short_length
    drc off
    file mkdir build/layout
    cellname create nectar_bandgap_core
    load nectar_bandgap_core
    box 0 0 0 0

    # Generate the devices
    set r3_count 98
    set r4_count 33
    set r1_count 7
    set r3_cell [device sky130_fd_pr__res_high_po_0p69 l $length nx $r3_count guard 1 viagl 100 viagr 100]
    set r4_cell [device sky130_fd_pr__res_high_po_0p69 l $length nx $r4_count guard 1 viagl 100 viagr 100]
    set r1_cell [device sky130_fd_pr__res_high_po_0p69 l $short_length nx $r1_count guard 1 viagl 100 viagr 100]
    set pair_cell [device sky130_fd_pr__nfet_01v8_lvt w 7.5 l 20 nf 6 guard 1 viagl 100 viagr 100]
    set load_cell [device sky130_fd_pr__pfet_01v8 w 10 l 10 nf 10 guard 1 viagl 100 viagr 100]
    set tail_cell [device sky130_fd_pr__nfet_01v8 w 1 l 5 nf 1 guard 1 viagb 100]
    load nectar_bandgap_core

    # Set the floor plan: resistor arrays on top, OTA, tail and pnp array below
    set r3_x 0.0
    set r4_x 81.0
    set r1_x 109.0
    set pair_y -70.0
    set load_y -83.0
    set tail_x 67.5
    set pnp_x 101.91
    set pnp_y -75.0

    # Set the routing rows below and above the arrays
    set level_a 4.08
    set level_b 5.28
    set va_y -59.6
    set vb_y -60.8
    set terminal_y -62.0
    set vss_top_y 59.6
    set vss_low_y [expr {$pnp_y + 2.0}]
    set vss_x 116.5

    # Place the resistor arrays
    place $r3_cell $r3_x 0
    place $r4_cell $r4_x 0
    place $r1_cell $r1_x 0
    set half [expr {($length - 0.16) / 2.0}]
    set short_half [expr {($short_length - 0.16) / 2.0}]
    set r3_top [pad_rows 0 $length 1]
    set r3_bottom [pad_rows 0 $length -1]
    set r1_top [pad_rows 0 $short_length 1]
    set r1_bottom [pad_rows 0 $short_length -1]
    set r3_left [ring_x $r3_x $r3_count -1]
    set r3_right [ring_x $r3_x $r3_count 1]
    set r4_left [ring_x $r4_x $r4_count -1]
    set r4_right [ring_x $r4_x $r4_count 1]
    set r1_left [ring_x $r1_x $r1_count -1]
    set r1_right [ring_x $r1_x $r1_count 1]

    # Interleave the two R3 legs: leg A (VA) on odd positions, leg B (VB) on even ones.
    # Unit k enters at the bottom when k is even, which puts each leg's start and tap there.
    # Leg A jumps on the inner jumper row and leg B on the outer one, which keeps them apart.
    foreach leg {A B} offset {1 2} level [list $level_a $level_b] {
        for {set k 0} {$k < 47} {incr k} {
            set here [unit_x $r3_x $r3_count [expr {2 * $k + $offset}]]
            set next [unit_x $r3_x $r3_count [expr {2 * $k + 2 + $offset}]]
            if {$k % 2 == 0} {
                set rows $r3_top
                set y [expr {$half + $level}]
            } else {
                set rows $r3_bottom
                set y [expr {-$half - $level}]
            }
            pad_stub $here $rows $y
            pad_stub $next $rows $y
            via1 $here $y
            via1 $next $y
            hwire m2 $y $here $next
        }
    }

    # Tie the R3 dummies and both leg ends to the guard ring
    tie_ends $r3_x $r3_count $r3_top $r3_bottom $r3_left $r3_right 97 95

    # Bring out VA, VB and the two taps
    set va_x [unit_x $r3_x $r3_count 1]
    set vb_x [unit_x $r3_x $r3_count 2]
    pad_stub $va_x $r3_bottom $va_y
    via1 $va_x $va_y
    pad_stub $vb_x $r3_bottom $vb_y
    via1 $vb_x $vb_y
    set vat_x [unit_x $r3_x $r3_count 24]
    set vbt_x [unit_x $r3_x $r3_count 25]
    via2 $vat_x [expr {-$half - $level_a}]
    via2 $vbt_x [expr {-$half - $level_b}]

    # Chain the R4 units at their pads, unit k at position k + 1
    chain $r4_x $r4_count 1 31 $r3_top $r3_bottom
    tie_ends $r4_x $r4_count $r3_top $r3_bottom $r4_left $r4_right 31 32
    set vref_x [unit_x $r4_x $r4_count 1]
    set vcmp_x [unit_x $r4_x $r4_count 8]
    pad_stub $vref_x $r3_bottom $terminal_y
    pad_stub $vcmp_x $r3_bottom $terminal_y

    # Chain R1 from VB up to QE
    chain $r1_x $r1_count 1 5 $r1_top $r1_bottom
    tie_ends $r1_x $r1_count $r1_top $r1_bottom $r1_left $r1_right 6 6
    set r1_vb_x [unit_x $r1_x $r1_count 1]
    set qe_x [unit_x $r1_x $r1_count 5]
    set qe_top [expr {$short_half + $level_a}]
    pad_stub $r1_vb_x $r1_bottom $vb_y
    via1 $r1_vb_x $vb_y
    pad_stub $qe_x $r1_top $qe_top
    via1 $qe_x $qe_top
    via2 $qe_x $qe_top

    # Join the resistor guard rings to the VSS row above them
    foreach x [list $r3_left $r3_right $r4_left $r4_right] {
        ring_to_supply $x 0 $length $vss_top_y
    }
    foreach x [list $r1_left $r1_right] {
        ring_to_supply $x 0 $short_length $vss_top_y
    }
    hwire m2 $vss_top_y $r3_left $vss_x 0.8
    via2 $vss_x $vss_top_y
    vwire m3 $vss_x $vss_top_y $vss_low_y 0.8
    via2 $vss_x $vss_low_y

    # Place the input pair: fingers dummy, A, B, B, A, dummy on one diffusion.
    # A is MN7 (gate VBT, drain X) and B is MN8 (gate VAT, drain OUT). Each dummy shares an
    # X strip with an A finger. Its gate and outer strip go to VSS, because tied to X its
    # gate would add about 2.5 pF to the load's diode node.
    place $pair_cell 0 $pair_y
    set strips {}
    for {set i 0} {$i <= 6} {incr i} {
        lappend strips [expr {($i - 3) * 20.29}]
    }
    set fingers {}
    for {set i 0} {$i < 6} {incr i} {
        lappend fingers [expr {($i - 2.5) * 20.29}]
    }
    set x_y [expr {$pair_y + 2.4}]
    set out_y [expr {$pair_y - 2.4}]
    set pair_gate_top [expr {$pair_y + 4.025}]
    set pair_gate_bottom [expr {$pair_y - 4.025}]
    foreach i {1 5} {
        via1 [lindex $strips $i] $x_y
    }
    hwire m2 $x_y [lindex $strips 1] [lindex $strips 5]
    foreach i {2 4} {
        via1 [lindex $strips $i] $pair_y
    }
    hwire m2 $pair_y [lindex $strips 2] [expr {$tail_x - 2.645}]
    via1 [lindex $strips 3] $out_y
    via2 [lindex $strips 3] $out_y

    # Join the pair's gates: VBT above, VAT below
    foreach i {1 4} {
        via1 [lindex $fingers $i] $pair_gate_top
    }
    hwire m2 $pair_gate_top [lindex $fingers 1] [lindex $fingers 4]
    foreach i {2 3} {
        via1 [lindex $fingers $i] $pair_gate_bottom
    }
    hwire m2 $pair_gate_bottom $vat_x [lindex $fingers 3]
    vwire m3 $vbt_x [expr {-$half - $level_b}] $pair_gate_top
    via2 $vbt_x $pair_gate_top
    vwire m3 $vat_x [expr {-$half - $level_a}] $pair_gate_bottom
    via2 $vat_x $pair_gate_bottom

    # Tie the pair's dummy gates and outer strips to the guard ring
    set s0 [lindex $strips 0]
    set s6 [lindex $strips 6]
    rect m1 [expr {$s0 - 0.115}] [expr {$pair_y + 3.5}] [expr {$s0 + 0.5}] [expr {$pair_y + 4.14}]
    rect m1 [expr {$s6 - 0.5}] [expr {$pair_y + 3.5}] [expr {$s6 + 0.115}] [expr {$pair_y + 4.14}]
    rect m1 [expr {$s0 - 0.685}] [expr {$pair_y - 3.5}] [expr {$s0 + 0.115}] [expr {$pair_y + 3.5}]
    rect m1 [expr {$s6 - 0.115}] [expr {$pair_y - 3.5}] [expr {$s6 + 0.685}] [expr {$pair_y + 3.5}]

    # Place the tail and join it to TAIL, IBN and VSS
    place $tail_cell $tail_x $pair_y
    via1 [expr {$tail_x - 2.645}] $pair_y
    set ibn_y [expr {$pair_y + 0.775}]
    via1 $tail_x $ibn_y
    vwire m2 $tail_x $ibn_y [expr {$pair_y + 3.5}]
    set source_x [expr {$tail_x + 2.645}]
    via1 $source_x $pair_y
    via1 $source_x [expr {$pair_y - 1.285}]
    vwire m2 $source_x $pair_y $vss_low_y

    # Run VSS from the pair's ring through the tail to the pnp array
    set pair_ring [expr {3 * 20.29 + 0.57}]
    via1 $pair_ring $vss_low_y
    hwire m2 $vss_low_y $pair_ring [expr {$pnp_x + 0.4}]

    # Place the loads: fingers dummy, A, A, B, B, B, B, A, A, dummy on one diffusion.
    # A is MP9 (drain X) and B is MP10 (drain OUT); all eight gates are X.
    place $load_cell 0 $load_y
    set load_strips {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend load_strips [expr {($i - 5) * 10.29}]
    }
    set load_x_y [expr {$load_y + 3.5}]
    set load_vdd_y [expr {$load_y - 3.5}]
    set load_gate_y [expr {$load_y + 5.32}]
    set load_ring [expr {5 * 10.29 + 0.57}]
    set load_fingers {}
    for {set i 0} {$i < 10} {incr i} {
        lappend load_fingers [expr {($i - 4.5) * 10.29}]
    }
    foreach i {2 8} {
        via1 [lindex $load_strips $i] $load_x_y
    }
    set x_drop [lindex $strips 1]
    hwire m2 $load_x_y $x_drop [lindex $load_strips 8]
    foreach i {4 6} {
        via1 [lindex $load_strips $i] $load_y
    }
    hwire m2 $load_y [lindex $load_strips 4] [lindex $load_strips 6]
    foreach i {0 1 3 5 7 9 10} {
        via1 [lindex $load_strips $i] $load_vdd_y
    }
    via1 [expr {-$load_ring}] $load_vdd_y
    via1 $load_ring $load_vdd_y
    hwire m2 $load_vdd_y [expr {-$load_ring}] $load_ring

    # Join the load gates to X
    rect m1 [expr {[lindex $load_strips 1] + 0.165}] [expr {$load_y + 5.205}] \
        [expr {[lindex $load_strips 9] - 0.165}] [expr {$load_y + 5.435}]
    foreach i {2 7} {
        set x [lindex $load_fingers $i]
        via1 $x $load_gate_y
        vwire m2 $x $load_x_y $load_gate_y
    }

    # Tie the load dummy gates to VDD
    set l0 [lindex $load_strips 0]
    set l10 [lindex $load_strips 10]
    rect m1 [expr {$l0 - 0.115}] [expr {$load_y + 4.7}] [expr {$l0 + 0.5}] [expr {$load_y + 5.435}]
    rect m1 [expr {$l10 - 0.5}] [expr {$load_y + 4.7}] [expr {$l10 + 0.115}] [expr {$load_y + 5.435}]

    # Drop X and OUT from the pair to the loads
    via2 $x_drop $x_y
    vwire m3 $x_drop $x_y $load_x_y
    via2 $x_drop $load_x_y
    vwire m3 0 $out_y $load_y
    via2 0 $load_y

    # Place the pnp array, Q1 in the centre and the eight QE units around it
    box [at $pnp_x]um [at $pnp_y]um [at $pnp_x]um [at $pnp_y]um
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 pnp_array nx 3 ny 3
    load nectar_bandgap_core
    set step 3.72
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set ox [expr {$pnp_x + $i * $step}]
            set oy [expr {$pnp_y + $j * $step}]

            # Cover the collector and base rings with metal 1 on VSS
            rect m1 [expr {$ox + 0.13}] [expr {$oy + 0.13}] [expr {$ox + 3.85}] [expr {$oy + 1.30}]
            rect m1 [expr {$ox + 0.13}] [expr {$oy + 2.68}] [expr {$ox + 3.85}] [expr {$oy + 3.85}]
            rect m1 [expr {$ox + 0.13}] [expr {$oy + 1.30}] [expr {$ox + 1.30}] [expr {$oy + 2.68}]
            rect m1 [expr {$ox + 2.68}] [expr {$oy + 1.30}] [expr {$ox + 3.85}] [expr {$oy + 2.68}]
            rect mcon [expr {$ox + 0.30}] [expr {$oy + 0.80}] [expr {$ox + 0.47}] [expr {$oy + 3.18}]
            rect mcon [expr {$ox + 3.51}] [expr {$oy + 0.80}] [expr {$ox + 3.68}] [expr {$oy + 3.18}]
            rect mcon [expr {$ox + 0.80}] [expr {$oy + 0.30}] [expr {$ox + 3.18}] [expr {$oy + 0.47}]
            rect mcon [expr {$ox + 0.80}] [expr {$oy + 3.51}] [expr {$ox + 3.18}] [expr {$oy + 3.68}]
            rect mcon [expr {$ox + 1.04}] [expr {$oy + 1.05}] [expr {$ox + 1.21}] [expr {$oy + 2.93}]
            rect mcon [expr {$ox + 2.77}] [expr {$oy + 1.05}] [expr {$ox + 2.94}] [expr {$oy + 2.93}]

            # Lift each emitter to metal 2
            via1 [expr {$ox + 1.99}] [expr {$oy + 1.99}]
        }
    }

    # Join the eight outer emitters into a ring on QE
    set near 1.99
    set far [expr {2 * $step + 1.99}]
    hwire m2 [expr {$pnp_y + $near}] [expr {$pnp_x + $near}] [expr {$pnp_x + $far}]
    hwire m2 [expr {$pnp_y + $far}] [expr {$pnp_x + $near}] [expr {$pnp_x + $far}]
    vwire m2 [expr {$pnp_x + $near}] [expr {$pnp_y + $near}] [expr {$pnp_y + $far}]
    vwire m2 [expr {$pnp_x + $far}] [expr {$pnp_y + $near}] [expr {$pnp_y + $far}]
    vwire m3 $qe_x $qe_top [expr {$pnp_y + $far}]
    via2 $qe_x [expr {$pnp_y + $far}]

    # Take Q1's emitter up to VA
    set q1_x [expr {$pnp_x + $step + 1.99}]
    set q1_y [expr {$pnp_y + $step + 1.99}]
    via2 $q1_x $q1_y
    vwire m3 $q1_x $q1_y $va_y
    via2 $q1_x $va_y
    hwire m2 $va_y $va_x $q1_x
    hwire m2 $vb_y $vb_x $r1_vb_x

    # Tie the pnp rings to VSS on both sides
    via1 [expr {$pnp_x + 0.4}] $vss_low_y
    via1 [expr {$pnp_x + 3 * $step - 0.4}] $vss_low_y
    hwire m2 $vss_low_y [expr {$pnp_x + 3 * $step - 0.4}] $vss_x

    # Label the ports in the schematic's order
    pin VDD m2 [expr {-$load_ring}] $load_vdd_y
    pin VSS m3 $vss_x 0
    pin VA m2 $va_x $va_y
    pin VB m2 $vb_x $vb_y
    pin VAT m3 $vat_x [expr {$pair_y + 6.0}]
    pin VREF m1 $vref_x $terminal_y
    pin VCMP m1 $vcmp_x $terminal_y
    pin IBN m2 $tail_x [expr {$pair_y + 3.5}]
    pin X m2 [lindex $strips 1] $x_y
    pin OUT m3 0 [expr {$pair_y - 6.0}]

    # Write the GDS
    select top cell
    gds write build/layout/nectar_bandgap_core.gds
    puts "wrote build/layout/nectar_bandgap_core.gds"
}

if {[catch draw message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
