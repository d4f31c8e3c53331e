# nectar bandgap core layout

# Kit generator geometry
# These offsets copy what the kit's Magic generators draw for res_high_po arrays, MOS
# fingers, the pnp_05v5 cell and cap_mim_m3_1. Check them again after a PDK update.
set res_space 0.48
set res_ring 0.565
set res_body_end 0.08
set res_pad_near 0.025
set res_pad_far 2.13
set res_pad_inset 0.05
set strip_offset 0.145
set gate_contact(n) 0.275
set gate_contact(p) 0.32
set gate_metal_inset 0.02
set ring_side 0.425
set top_contact_shift 0.18
set edge 0.115
set pnp_step 3.72
set pnp_cell 3.98
set pnp_emitter 1.99
set pnp_cover {0.13 1.30 2.68 3.85}
set pnp_contacts {
    {0.30 0.80 0.47 3.18} {3.51 0.80 3.68 3.18} {0.80 0.30 3.18 0.47}
    {0.80 3.51 3.18 3.68} {1.04 1.05 1.21 2.93} {2.77 1.05 2.94 2.93}
}
set mim_shift 0.73
set mim_margin 0.93
set mim_plate 0.2
set mim_strip 0.67

# Guard ring side metal of a res_high_po array, from the instance bounds that Magic reports.
# Those bounds lie 0.055 um outside the drawn shapes.
set res_ring_metal {0.15 0.38}
set res_ring_end 0.29

# Input table and output file
# A Tcl variable set before this script is sourced wins, then the environment.
if {![info exists units_file]} {
    set units_file cells/nectar_bandgap_core.units
    if {[info exists env(NECTAR_CORE_UNITS)]} {
        set units_file $env(NECTAR_CORE_UNITS)
    }
}
if {![info exists gds_file]} {
    set gds_file build/layout/nectar_bandgap_core.gds
    if {[info exists env(NECTAR_CORE_GDS)]} {
        set gds_file $env(NECTAR_CORE_GDS)
    }
}

# Layout settings
set r3_dummies 2
set end_dummies 1
set array_gap 3.0
set track_pitch 0.75
set track_order {VB {} VBT VAT {} VA {} VCMP IBN VREF PGM VAM VBM VREFM PG VDD}
set slot_pitch 21.0
set mirror_unit 20
set mirror_ring 0.6
set mirror_order {P A B R R B A P}
set mim_gap 1.6
set balance_size 12
set cc_width 30
set cc_length 26
set cf_size 22
set filter_size 30
set driver_finger 6

# Ports by cell edge, each on the metal of its lead
set left_ports {VBT VAT VCMP VREF PG VDD}
set port_width 0.3

# OTA side columns as offsets from the OTA centre, TAIL on both sides
set ota_columns [dict create TAIL 103.6 X -105.1 OUT 105.1 GATES 106.0 VSS -107.6 IBN 107.6 \
    PG 109.1 STB 107.1 VBT -110.6 VDD 111.0 VAT -112.1]

# Floor plan, in um
# The mirror row is centred on the span from x = 0 to mirror_reach right of the OTA centre.
# Offsets named *_rise lie above their reference and *_drop below it.
array set plan {
    left_margin 1.5
    ota_gap 2.5
    mirror_reach 112.8
    jumper_rise {4.08 5.28}
    track_rise 7.98
    mirror_clearance 0.85
    bias_rise 8.0
    pg_clearance 1.2
    pair_y 38.5
    load_y 51.5
    pair_row 2.0
    load_row 3.0
    vss_drop 6.68
    pnp_rise 2.9
    pnp_tie {0.5 0.7}
    qe_drop 2.9
    ring_tie_rise 1.0
    tail_bus_drop 9.5
    ibn_drop 11.0
    tail_drop 13.5
    vss_right_drop 17.0
    diode_offset 12.0
    balance_offset 4.25
    balance_drop 12.0
    switch_offset 11.25
    hold_offset 9.0
    switch_drop 6.0
    gate_line_drop {3.1 2.1}
    band_clearance 0.6
    band_drop 1.7
    band_ties {-100 0 100}
    driver_offset 16.5
    driver_rise 11.5
    drv_lead_rise 1.85
    ndg_lead_rise 6.2
    feed_offset 4.0
    feed_rise 15.0
    sink_offset 12.0
    ndg_offset 2.6
    zero_switch {4.8 5.38}
    zero_turn 2.5
    mim_clearance 12.0
    mim_rise 4.0
    vdd_bar_rise 1.5
    cz_offset 1.6
    cz_rise 1.5
    cz_drop_offset 5.0
    cf_clearance 2.0
    cf_rise 1.5
    filter_offset 60.0
    filter_drop 22.0
    out_lead_drop 6.0
    label_offset 3.0
}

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

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc mcon {x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc tag {name layer x y {size 0.3}} {
    square $layer $x $y $size
    square $layer $x $y 0.1
    label $name c $layer
}

# Read the current box in um
proc box_um {} {
    units microns
    set values [box values]
    units default
    return $values
}

proc device {name args} {
    return [magic::gencell_makecell sky130::$name {*}$args]
}

proc res_cell {width length count} {
    return [device sky130_fd_pr__res_high_po_[string map {. p} $width] l $length nx $count guard 1 viagl 100 viagr 100]
}

# Place a cell and return its bounds in um
proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [at $x]um [at $y]um
    return [box_um]
}

# Read the resistor unit table that the netlist writer reads
proc read_units {path} {
    set table {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 5} {
            error "$path: unparsed line: $line"
        }
        lassign $fields name count tap length width
        dict set table $name [dict create count $count tap $tap length $length width $width]
    }
    close $file
    return $table
}

proc unit {name key} {
    global units
    return [dict get $units $name $key]
}

# Stop when a count or tap no longer has the parity that puts its ends where they are drawn
proc expect {name key parity where} {
    if {[unit $name $key] % 2 != $parity} {
        error "$name $key [unit $name $key] would move $where; redraw the chain"
    }
}

# Locate resistor units, pad rows and guard ring sides
proc res_pitch {width} {
    global res_space
    return [expr {$width + $res_space}]
}

proc unit_x {centre count position width} {
    return [expr {$centre + ($position - ($count - 1) / 2.0) * [res_pitch $width]}]
}

proc ring_x {centre count side width} {
    global res_ring
    return [expr {$centre + $side * (($count - 1) * [res_pitch $width] / 2.0 + $width / 2.0 + $res_ring)}]
}

proc pad_rows {length side} {
    global res_body_end res_pad_near res_pad_far
    set half [expr {$length / 2.0 - $res_body_end}]
    set near [expr {$side * ($half + $res_pad_near)}]
    set far [expr {$side * ($half + $res_pad_far)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

proc pad_half {width} {
    global res_pad_inset
    return [expr {$width / 2.0 - $res_pad_inset}]
}

# Place a resistor array about y = 0 and keep what its ties need
proc place_array {name cell x count width length} {
    global arrays
    set bounds [place $cell $x 0]
    dict set arrays $name [dict create x $x count $count width $width length $length bounds $bounds]
}

proc array_get {name key} {
    global arrays
    return [dict get $arrays $name $key]
}

# Return the x of a guard ring side, and stop when a tie from y - half to y + half would
# miss that side's metal as the generator drew it
proc ring_side {name side y half} {
    global res_ring_metal res_ring_end
    lassign [array_get $name bounds] left bottom right top
    set x [ring_x [array_get $name x] [array_get $name count] $side [array_get $name width]]
    lassign $res_ring_metal inner outer
    set from [expr {$side < 0 ? $left + $inner : $right - $outer}]
    set to [expr {$side < 0 ? $left + $outer : $right - $inner}]
    set low [expr {$bottom + $res_ring_end}]
    set high [expr {$top - $res_ring_end}]
    if {$x < $from || $x > $to || $y - $half < $low || $y + $half > $high} {
        error [format "a tie to %s's ring at (%.3f, %.3f) um misses its metal, x %.3f to %.3f and y %.3f to %.3f um" \
            $name $x $y $from $to $low $high]
    }
    return $x
}

proc pad_tie {name x rows side} {
    global edge
    lassign $rows low high
    set half [pad_half [array_get $name width]]
    set ring [ring_side $name $side [expr {($low + $high) / 2.0}] [expr {($high - $low) / 2.0}]]
    if {$ring < $x} {
        rect m1 [expr {$ring - $edge}] $low [expr {$x + $half}] $high
    } else {
        rect m1 [expr {$x - $half}] $low [expr {$ring + $edge}] $high
    }
}

proc pad_bridge {x1 x2 rows width} {
    lassign $rows low high
    set half [pad_half $width]
    rect m1 [expr {min($x1, $x2) - $half}] $low [expr {max($x1, $x2) + $half}] $high
}

proc pad_stub {x rows y} {
    lassign $rows low high
    vwire m1 $x [expr {($low + $high) / 2.0}] $y 0.3
}

# Join units first to last of a vertical array in series, alternating the pad rows
proc chain {centre count first last rows_first rows_next width} {
    for {set k $first} {$k < $last} {incr k} {
        set rows [expr {($k - $first) % 2 == 0 ? $rows_first : $rows_next}]
        pad_bridge [unit_x $centre $count $k $width] [unit_x $centre $count [expr {$k + 1}] $width] $rows $width
    }
}

# Tie a ring side to the supply row near the array's own lower end
proc ring_to_supply {name side supply_y} {
    global res_body_end plan
    set y [expr {-[array_get $name length] / 2.0 + $res_body_end + $plan(ring_tie_rise)}]
    set x [ring_side $name $side $y 0.215]
    via1 $x $y
    vwire m2 $x $y $supply_y
}

# Units of the turned RD and RZ array count down from its top
proc band_unit_y {centre count width u} {
    return [expr {$centre - ($u - ($count - 1) / 2.0) * [res_pitch $width]}]
}

# Locate MOS fingers, contact strips, gate contacts and guard ring sides
proc strip_x {x length fingers index} {
    global strip_offset
    return [expr {$x + ($index - $fingers / 2.0) * ($length + 2 * $strip_offset)}]
}

proc finger_x {x length fingers index} {
    global strip_offset
    return [expr {$x + ($index - ($fingers - 1) / 2.0) * ($length + 2 * $strip_offset)}]
}

proc gate_y {y width type side} {
    global gate_contact
    return [expr {$y + $side * ($width / 2.0 + $gate_contact($type))}]
}

proc gate_half {length} {
    global gate_metal_inset
    return [expr {$length / 2.0 - $gate_metal_inset}]
}

proc mos_ring_x {x length fingers side} {
    global strip_offset ring_side
    return [expr {$x + $side * ($fingers * ($length + 2 * $strip_offset) / 2.0 + $strip_offset + $ring_side)}]
}

# Locate the OTA's side columns
proc column {net {side 1}} {
    global ota_x ota_columns
    return [expr {$ota_x + $side * [dict get $ota_columns $net]}]
}

# Connect to the channel tracks, which are drawn last from end to end of their connections
proc track_y {net} {
    global track_base track_pitch track_order
    set index [lsearch -exact $track_order $net]
    if {$index < 0} {
        error "no channel track for $net"
    }
    return [expr {$track_base + $index * $track_pitch}]
}

proc track_join {net x} {
    global track_ends
    dict lappend track_ends $net $x
    via1 $x [track_y $net]
}

proc riser {net x y} {
    global track_ends
    via2 $x $y
    vwire m3 $x $y [track_y $net]
    dict lappend track_ends $net $x
    via2 $x [track_y $net]
}

# Run a port's lead from x out to the left or right cell edge, and label it there
proc edge_port {name layer side y x {width 0.3}} {
    global bounds port_width ports
    lassign $bounds left bottom right top
    set outside [expr {$side eq "left" ? $left : $right}]
    set half [expr {$width / 2.0}]
    rect $layer $x [expr {$y - $half}] $outside [expr {$y + $half}]
    set inside [expr {$side eq "left" ? $left + $port_width : $right - $port_width}]
    rect $layer $inside [expr {$y - $port_width / 2.0}] $outside [expr {$y + $port_width / 2.0}]
    label $name c $layer
    port make
    lappend ports [list $name $layer [expr {($inside + $outside) / 2.0}] $y]
}

proc draw {} {
    global units units_file gds_file r3_dummies end_dummies array_gap edge plan
    global track_base track_ends slot_pitch mirror_ring mirror_order
    global res_body_end strip_offset top_contact_shift
    global pnp_step pnp_cell pnp_emitter pnp_cover pnp_contacts
    global mim_shift mim_margin mim_plate mim_strip mim_gap balance_size cf_size driver_finger filter_size
    global cc_width cc_length arrays ota_x ota_columns bounds ports left_ports mirror_unit
    drc off
    file mkdir [file dirname $gds_file]

    # Read the unit table and check what the drawing assumes of it
    set units [read_units $units_file]
    foreach key {count tap length width} {
        if {[unit R3A $key] != [unit R3B $key]} {
            error "R3A and R3B differ in $key, but the layout interleaves them unit by unit"
        }
    }
    foreach key {length width} {
        if {[unit RD $key] != [unit RZ $key]} {
            error "RD and RZ differ in $key, but the layout draws them in one array"
        }
    }
    expect R3A count 0 "the VSS end of R3 off its top row"
    expect R3A tap 0 "VAT and VBT off the top jumpers"
    expect R4 count 1 "the VSS end of R4 off its bottom row"
    expect R4 tap 0 "VCMP off the top bridges"
    expect R1 count 1 "QE off the bottom of R1"
    expect RD count 0 "DS off the right end of the band"
    expect RZ count 0 "OUT off the right end of the band"

    # Open the top cell
    cellname create nectar_bandgap_core
    load nectar_bandgap_core
    box 0 0 0 0
    set arrays {}
    set ports {}

    # Size the arrays from the unit table
    set leg [unit R3A count]
    set r3_count [expr {2 * $leg + 2 * $r3_dummies}]
    set r4_count [expr {[unit R4 count] + 2 * $end_dummies}]
    set r1_count [expr {[unit R1 count] + 2 * $end_dummies}]
    set rd_units [unit RD count]
    set rz_units [unit RZ count]
    set band_count [expr {$rd_units + $rz_units + 2 * $end_dummies}]
    lassign [list [unit R3A width] [unit R4 width] [unit R1 width] [unit RD width]] w3 w4 w1 wb
    lassign [list [unit R3A length] [unit R4 length] [unit R1 length] [unit RD length]] l3 l4 l1 lb

    # Generate the devices
    set r3_cell [res_cell $w3 $l3 $r3_count]
    set r4_cell [res_cell $w4 $l4 $r4_count]
    set r1_cell [res_cell $w1 $l1 $r1_count]
    set band_cell [res_cell $wb $lb $band_count]
    set pair_cell [device sky130_fd_pr__nfet_01v8_lvt w 7.5 l 20 nf 10 guard 1 viagl 100 viagr 100]
    set load_cell [device sky130_fd_pr__pfet_01v8 w 10 l 10 nf 10 guard 1 botc 0 viagl 100 viagr 100]
    set unit_cell [device sky130_fd_pr__pfet_01v8 w $mirror_unit l $mirror_unit nf 1 guard 0 botc 0]
    set bias_cell [device sky130_fd_pr__pfet_01v8 w 4 l 20 nf 1 guard 0 botc 0]
    set tail_cell [device sky130_fd_pr__nfet_01v8 w 1 l 5 nf 1 guard 1 viagl 100 viagr 100]
    set diode_cell [device sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 1 viagl 100 viagr 100]
    set driver_cell [device sky130_fd_pr__pfet_01v8 w $driver_finger l 2 nf 2 guard 1 viagl 100 viagr 100]
    set sink_cell [device sky130_fd_pr__nfet_01v8 w 1 l 2 nf 1 guard 1 viagl 100 viagr 100]
    set feed_cell [device sky130_fd_pr__nfet_01v8 w 5 l 2 nf 5 guard 1 viagl 100 viagr 100]
    set switch_cell [device sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1 viagl 100 viagr 100]
    set hold_cell [device sky130_fd_pr__nfet_01v8 w 0.42 l 4 nf 1 guard 1 viagl 100 viagr 100]
    set comp_cell [device sky130_fd_pr__cap_mim_m3_1 w $cc_width l $cc_length]
    set balance_cell [device sky130_fd_pr__cap_mim_m3_1 w $balance_size l $balance_size]
    set cf_cell [device sky130_fd_pr__cap_mim_m3_1 w $cf_size l $cf_size]
    set filter_cell [device sky130_fd_pr__cap_mim_m3_1 w $filter_size l $filter_size]
    load nectar_bandgap_core

    # Set the floor plan from left to right: R3, R4, pnp array, R1, then the OTA
    set pnp_size [expr {4 * $pnp_step + $pnp_cell}]
    set r3_half [expr {[ring_x 0 $r3_count 1 $w3] + $edge}]
    set r4_half [expr {[ring_x 0 $r4_count 1 $w4] + $edge}]
    set r1_half [expr {[ring_x 0 $r1_count 1 $w1] + $edge}]
    set r3_x [expr {$plan(left_margin) + $r3_half}]
    set r4_x [expr {$r3_x + $r3_half + $array_gap + $r4_half}]
    set pnp_x [expr {$r4_x + $r4_half + $array_gap}]
    set r1_x [expr {$pnp_x + $pnp_size + $array_gap + $r1_half}]
    set ota_x [expr {$r1_x + $r1_half + $plan(ota_gap) - [dict get $ota_columns VAT]}]
    set mirror_x [expr {($ota_x + $plan(mirror_reach)) / 2.0}]
    set gap_x [expr {$pnp_x + $pnp_size + $array_gap / 2.0}]

    # Set the rows: the arrays about y = 0, the channel tracks above them, the mirror on top
    set half3 [expr {$l3 / 2.0}]
    lassign $plan(jumper_rise) rise_a rise_b
    set jumper_a [expr {$half3 - $res_body_end + $rise_a}]
    set jumper_b [expr {$half3 - $res_body_end + $rise_b}]
    set track_base [expr {$half3 + $plan(track_rise)}]
    set track_ends {}
    set vdd_y [track_y VDD]
    set unit_half [expr {$mirror_unit / 2.0}]
    set row_y [expr {$vdd_y + $plan(mirror_clearance) + $mirror_ring + $unit_half + $top_contact_shift}]
    set pair_y $plan(pair_y)
    set load_y $plan(load_y)
    set vss_y [expr {-$half3 - $plan(vss_drop)}]
    set pnp_y [expr {$half3 + $plan(pnp_rise) - $pnp_size}]

    # Place the resistor arrays
    place_array R3 $r3_cell $r3_x $r3_count $w3 $l3
    place_array R4 $r4_cell $r4_x $r4_count $w4 $l4
    place_array R1 $r1_cell $r1_x $r1_count $w1 $l1
    set r3_top [pad_rows $l3 1]
    set r3_bottom [pad_rows $l3 -1]
    set r4_top [pad_rows $l4 1]
    set r4_bottom [pad_rows $l4 -1]
    set r1_top [pad_rows $l1 1]
    set r1_bottom [pad_rows $l1 -1]
    set r3_left [ring_x $r3_x $r3_count -1 $w3]

    # Interleave the two R3 legs: leg A (VA) on even positions, leg B (VB) on odd ones.
    # Unit k of a leg joins unit k + 1 at the bottom when k is even, so each leg starts,
    # taps and ends at the top. Leg A jumps on the inner row and leg B on the outer one.
    set first $r3_dummies
    foreach offset {0 1} jumper [list $jumper_a $jumper_b] {
        for {set k 0} {$k < $leg - 1} {incr k} {
            set here [unit_x $r3_x $r3_count [expr {$first + 2 * $k + $offset}] $w3]
            set next [unit_x $r3_x $r3_count [expr {$first + 2 * $k + 2 + $offset}] $w3]
            set side [expr {$k % 2 == 0 ? -1 : 1}]
            set rows [pad_rows $l3 $side]
            set y [expr {$side * $jumper}]
            foreach x [list $here $next] {
                pad_stub $x $rows $y
                via1 $x $y
            }
            hwire m2 $y $here $next
        }
    }

    # Tie the R3 dummies and both leg ends to the guard ring
    set last_a [expr {$first + 2 * ($leg - 1)}]
    foreach rows [list $r3_top $r3_bottom] {
        pad_tie R3 [unit_x $r3_x $r3_count [expr {$first - 1}] $w3] $rows -1
    }
    pad_tie R3 [unit_x $r3_x $r3_count $last_a $w3] $r3_top 1
    pad_tie R3 [unit_x $r3_x $r3_count [expr {$last_a + 2}] $w3] $r3_bottom 1

    # Bring VA and VB up to the channel, and the two taps up from their jumpers
    set va_x [unit_x $r3_x $r3_count $first $w3]
    set vb_x [unit_x $r3_x $r3_count [expr {$first + 1}] $w3]
    pad_stub $va_x $r3_top [track_y VA]
    track_join VA $va_x
    pad_stub $vb_x $r3_top [track_y VB]
    track_join VB $vb_x
    set vat_x [unit_x $r3_x $r3_count [expr {$first + 2 * [unit R3A tap] - 1}] $w3]
    set vbt_x [unit_x $r3_x $r3_count [expr {$first + 2 * [unit R3A tap]}] $w3]
    riser VAT $vat_x $jumper_a
    riser VBT $vbt_x $jumper_b

    # Chain R4 from VREF at the top, tap VCMP on a top bridge, end at the bottom
    set r4_last [expr {$end_dummies + [unit R4 count] - 1}]
    chain $r4_x $r4_count $end_dummies $r4_last $r4_bottom $r4_top $w4
    foreach rows [list $r4_top $r4_bottom] {
        pad_tie R4 [unit_x $r4_x $r4_count [expr {$end_dummies - 1}] $w4] $rows -1
    }
    pad_tie R4 [unit_x $r4_x $r4_count [expr {$r4_last + 1}] $w4] $r4_top 1
    pad_tie R4 [unit_x $r4_x $r4_count $r4_last $w4] $r4_bottom 1
    set vref_x [unit_x $r4_x $r4_count $end_dummies $w4]
    pad_stub $vref_x $r4_top [track_y VREF]
    track_join VREF $vref_x
    set vcmp_x [unit_x $r4_x $r4_count [expr {$end_dummies + [unit R4 tap] - 0.5}] $w4]
    pad_stub $vcmp_x $r4_top [track_y VCMP]
    track_join VCMP $vcmp_x

    # Chain R1 from VB at the top down to QE at the bottom
    set r1_last [expr {$end_dummies + [unit R1 count] - 1}]
    chain $r1_x $r1_count $end_dummies $r1_last $r1_bottom $r1_top $w1
    foreach rows [list $r1_top $r1_bottom] {
        pad_tie R1 [unit_x $r1_x $r1_count [expr {$end_dummies - 1}] $w1] $rows -1
        pad_tie R1 [unit_x $r1_x $r1_count [expr {$r1_last + 1}] $w1] $rows 1
    }
    set r1_vb_x [unit_x $r1_x $r1_count $end_dummies $w1]
    pad_stub $r1_vb_x $r1_top [track_y VB]
    track_join VB $r1_vb_x

    # Join the resistor guard rings to the VSS row, each at its own lower end. R1's left
    # side stays off it, because QE passes under it.
    foreach name {R3 R4} {
        foreach side {-1 1} {
            ring_to_supply $name $side $vss_y
        }
    }
    ring_to_supply R1 1 $vss_y

    # Place the pnp array: Q1 in the centre, the eight QE units around it, a dummy ring outside
    box [at $pnp_x]um [at $pnp_y]um [at $pnp_x]um [at $pnp_y]um
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 pnp_array nx 5 ny 5
    load nectar_bandgap_core
    lassign $pnp_cover outer inner hole far
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set ox [expr {$pnp_x + $i * $pnp_step}]
            set oy [expr {$pnp_y + $j * $pnp_step}]

            # Cover the collector and base rings with metal 1 on VSS
            rect m1 [expr {$ox + $outer}] [expr {$oy + $outer}] [expr {$ox + $far}] [expr {$oy + $inner}]
            rect m1 [expr {$ox + $outer}] [expr {$oy + $hole}] [expr {$ox + $far}] [expr {$oy + $far}]
            rect m1 [expr {$ox + $outer}] [expr {$oy + $inner}] [expr {$ox + $inner}] [expr {$oy + $hole}]
            rect m1 [expr {$ox + $hole}] [expr {$oy + $inner}] [expr {$ox + $far}] [expr {$oy + $hole}]
            foreach contact $pnp_contacts {
                lassign $contact x1 y1 x2 y2
                rect mcon [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
            }

            # Short each dummy's emitter to its base, and lift each active emitter to metal 2
            if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
                hwire m1 [expr {$oy + $pnp_emitter}] [expr {$ox + $inner}] [expr {$ox + $pnp_emitter}] 0.3
            } else {
                via1 [expr {$ox + $pnp_emitter}] [expr {$oy + $pnp_emitter}]
            }
        }
    }

    # Join the eight QE emitters into a ring and take it down to R1's last unit, below R1's
    # own lower end
    set near [expr {$pnp_step + $pnp_emitter}]
    set far [expr {3 * $pnp_step + $pnp_emitter}]
    foreach offset [list $near $far] {
        hwire m2 [expr {$pnp_y + $offset}] [expr {$pnp_x + $near}] [expr {$pnp_x + $far}]
        vwire m2 [expr {$pnp_x + $offset}] [expr {$pnp_y + $near}] [expr {$pnp_y + $far}]
    }
    set qe_x [expr {$pnp_x + $near}]
    set qe_y [expr {-$l1 / 2.0 - $plan(qe_drop)}]
    set r1_qe_x [unit_x $r1_x $r1_count $r1_last $w1]
    pad_stub $r1_qe_x $r1_bottom $qe_y
    via1 $r1_qe_x $qe_y
    hwire m2 $qe_y $qe_x $r1_qe_x
    via2 $qe_x $qe_y
    vwire m3 $qe_x $qe_y [expr {$pnp_y + $near}]
    via2 $qe_x [expr {$pnp_y + $near}]

    # Take Q1's emitter up to VA, and tie the pnp rings to the rings of R4 and R1
    riser VA [expr {$pnp_x + 2 * $pnp_step + $pnp_emitter}] [expr {$pnp_y + 2 * $pnp_step + $pnp_emitter}]
    lassign $plan(pnp_tie) tie_reach tie_rise
    set pnp_tie [expr {$pnp_y + $tie_rise}]
    hwire m1 $pnp_tie [ring_side R4 1 $pnp_tie 0.2] [expr {$pnp_x + $tie_reach}]
    hwire m1 $pnp_tie [expr {$pnp_x + $pnp_size - $tie_reach}] [ring_side R1 -1 $pnp_tie 0.2]

    # Place the PMOS mirror in one row of equal units, all drains on the left: the master's
    # and the legs' units mirrored about MP4 in the centre, a dummy at each end. Each leg's
    # inner pair of units runs from VDD to its middle net and the outer pair below it.
    set legs [dict create P {PG PGM} A {VA VAM} B {VB VBM} R {VREF VREFM}]
    set outer [expr {[llength $mirror_order] + 1}]
    set slots [dict create $outer {VDD VDD} -$outer {VDD VDD}]
    set seen {}
    for {set s 1} {$s < $outer} {incr s} {
        set name [lindex $mirror_order [expr {$s - 1}]]
        lassign [dict get $legs $name] output middle
        if {$name ni $seen} {
            lappend seen $name
            set nets [list $middle VDD]
        } else {
            set nets [list $output $middle]
        }
        dict set slots $s $nets
        dict set slots -$s $nets
    }
    dict set slots 0 {IBN VDD}
    set gate_bar [gate_y [expr {$row_y - $top_contact_shift}] $mirror_unit p 1]
    set strip_half [expr {$unit_half + $strip_offset}]
    dict for {s nets} $slots {
        set sx [expr {$mirror_x + $s * $slot_pitch}]
        if {$s == 0} {
            place $bias_cell $sx [expr {$row_y + $plan(bias_rise)}]
            set low [expr {$row_y + $plan(bias_rise) - 2.0 - $top_contact_shift}]
        } else {
            place $unit_cell $sx $row_y
            set low [expr {$row_y - $unit_half - $top_contact_shift}]
        }
        foreach net $nets side {-1 1} {
            set x [expr {$sx + $side * $strip_half}]
            vwire m1 $x $low [track_y $net] [expr {2 * $edge}]
            track_join $net $x
        }

        # Tie each end dummy's gate to its outer strip, and lift every other gate to metal 2
        if {abs($s) == $outer} {
            set side [expr {$s < 0 ? -1 : 1}]
            rect m1 [expr {$sx + $side * ($unit_half - 0.1)}] [expr {$gate_bar - 0.5}] [expr {$sx + $side * ($strip_half + $edge)}] [expr {$gate_bar + $edge}]
        } else {
            via1 $sx $gate_bar
        }
    }

    # Join the mirror gates and take them down to PG at both ends
    set inner [expr {($outer - 1) * $slot_pitch + [gate_half $mirror_unit] - $edge}]
    hwire m1 $gate_bar [expr {$mirror_x - $inner}] [expr {$mirror_x + $inner}] [expr {2 * $edge}]
    set mirror_half [expr {$outer * $slot_pitch + $strip_half + $strip_offset + $mirror_ring}]
    set pg_ends [list [expr {$mirror_x - $mirror_half - $plan(pg_clearance)}] [expr {$mirror_x + $mirror_half + $plan(pg_clearance)}]]
    hwire m2 $gate_bar {*}$pg_ends
    foreach x $pg_ends {
        riser PG $x $gate_bar
    }

    # Draw the mirror's n-well and its VDD ring, tied down to the VDD track at every unit
    set ring_low [expr {$row_y - $unit_half - $top_contact_shift - $mirror_ring}]
    set ring_high [expr {$gate_bar + $mirror_ring + 0.1}]
    set ring_left [expr {$mirror_x - $mirror_half}]
    set ring_right [expr {$mirror_x + $mirror_half}]
    rect nwell [expr {$ring_left - 0.4}] [expr {$ring_low - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_high + 0.4}]
    box [at $ring_left]um [at $ring_low]um [at $ring_right]um [at $ring_high]um
    sky130::guard_ring_draw nsc nsd
    for {set s -$outer} {$s <= $outer} {incr s} {
        set x [expr {$mirror_x + $s * $slot_pitch}]
        mcon $x $ring_low
        vwire m1 $x $ring_low $vdd_y [expr {2 * $edge}]
        track_join VDD $x
    }

    # Place the input pair like the loads: fingers dummy, A, A, B, B, B, B, A, A, dummy.
    # A is MN7 (gate VBT, drain X) and B is MN8 (gate VAT, drain OUT). Rows of X, TAIL and
    # OUT and both gate rows run over every finger, and every wire leaves outside the ring.
    place $pair_cell $ota_x $pair_y
    set pair_nets {TAIL TAIL X TAIL OUT TAIL OUT TAIL X TAIL TAIL}
    set pair_rows [dict create X [expr {$pair_y + $plan(pair_row)}] TAIL $pair_y OUT [expr {$pair_y - $plan(pair_row)}]]
    set pair_left [strip_x $ota_x 20 10 0]
    set pair_right [strip_x $ota_x 20 10 10]
    set pair_ring [mos_ring_x $ota_x 20 10 1]
    set x_x [column X]
    set out_x [column OUT]
    set pair_reach [dict create X [list $x_x $pair_right] TAIL [list [column TAIL -1] [column TAIL]] \
        OUT [list $pair_left $out_x]]
    dict for {net y} $pair_rows {
        hwire m2 $y {*}[dict get $pair_reach $net] 0.46
    }
    foreach net $pair_nets index {0 1 2 3 4 5 6 7 8 9 10} {
        via1 [strip_x $ota_x 20 10 $index] [dict get $pair_rows $net]
    }

    # Join the A gates on the upper row and the B gates on the lower one
    set vbt_y [gate_y $pair_y 7.5 n 1]
    set vat_y [gate_y $pair_y 7.5 n -1]
    foreach net {VBT VAT} y [list $vbt_y $vat_y] fingers {{1 2 7 8} {3 4 5 6}} {
        hwire m2 $y [column GATES] [column $net]
        foreach index $fingers {
            via1 [finger_x $ota_x 20 10 $index] $y
        }
    }

    # Tie each dummy's gate to its outer TAIL strip, above and below.
    # LVS drops a dummy only when its drain, gate and source share a net; with its gate on
    # VSS a dummy stays in the extracted netlist as a third pair device.
    foreach y [list $vbt_y $vat_y] side {1 -1} {
        foreach x [list $pair_left $pair_right] inward {1 -1} {
            rect m1 [expr {$x - $edge}] [expr {$y - $side * 0.4}] [expr {$x + $edge}] [expr {$y + $side * $edge}]
            rect m1 [expr {$x - $inward * $edge}] [expr {$y - $edge}] [expr {$x + $inward * 0.6}] [expr {$y + $edge}]
        }
    }

    # Shield both gate rows alike with VSS in metal 1 over the ring and in metal 2 outside it.
    # Without them VAT sees the TAIL bus below, and the inner gates face the loads above.
    foreach side {1 -1} {
        set y [expr {$pair_y + $side * 5.2}]
        foreach x [list [expr {2 * $ota_x - $pair_ring}] $pair_ring] {
            vwire m1 $x [expr {$pair_y + $side * 4.0}] $y [expr {2 * $edge}]
            via1 $x $y
        }
        hwire m2 $y [expr {2 * $ota_x - $pair_ring}] $pair_ring 0.3
        hwire m1 [expr {$pair_y + $side * 4.535}] [expr {2 * $ota_x - $pair_ring}] $pair_ring [expr {2 * $edge}]
    }

    # Bring both inputs down outside the ring on the left
    riser VBT [column VBT] $vbt_y
    riser VAT [column VAT] $vat_y

    # Place the loads: fingers dummy, A, A, B, B, B, B, A, A, dummy on one diffusion.
    # A is MP9 (drain X) and B is MP10 (drain OUT); all eight gates are X, each with its own
    # riser from the X row. The loads have no lower gate contacts, which would face the pair.
    place $load_cell $ota_x [expr {$load_y + $top_contact_shift}]
    set load_nets {VDD VDD X VDD OUT VDD OUT VDD X VDD VDD}
    set load_rows [dict create X [expr {$load_y + $plan(load_row)}] VDD $load_y OUT [expr {$load_y - $plan(load_row)}]]
    set load_ring [mos_ring_x $ota_x 10 10 1]
    set load_left [expr {2 * $ota_x - $load_ring}]
    hwire m2 [dict get $load_rows X] $x_x [strip_x $ota_x 10 10 10] 0.46
    hwire m2 [dict get $load_rows VDD] $load_left $load_ring 0.46
    hwire m2 [dict get $load_rows OUT] [strip_x $ota_x 10 10 0] $out_x 0.46
    foreach net $load_nets index {0 1 2 3 4 5 6 7 8 9 10} {
        via1 [strip_x $ota_x 10 10 $index] [dict get $load_rows $net]
    }
    set load_gate [gate_y $load_y 10 p 1]
    hwire m1 $load_gate [expr {[finger_x $ota_x 10 10 1] - [gate_half 10] + $edge}] \
        [expr {[finger_x $ota_x 10 10 8] + [gate_half 10] - $edge}] [expr {2 * $edge}]
    foreach index {1 2 3 4 5 6 7 8} {
        set x [finger_x $ota_x 10 10 $index]
        via1 $x $load_gate
        vwire m2 $x [dict get $load_rows X] $load_gate
    }

    # Tie the load dummy gates to the VDD ring, and the ring up to the VDD track
    rect m1 [expr {$load_left - $edge}] [expr {$load_gate - $edge}] [expr {[strip_x $ota_x 10 10 0] + 0.6}] [expr {$load_gate + $edge}]
    rect m1 [expr {[strip_x $ota_x 10 10 10] - 0.6}] [expr {$load_gate - $edge}] [expr {$load_ring + $edge}] [expr {$load_gate + $edge}]
    foreach x [list $load_left $load_ring] {
        via1 $x $load_y
        riser VDD $x $load_y
    }

    # Join X and OUT of the pair and the loads on either side
    foreach rows [list $pair_rows $load_rows] {
        via2 $x_x [dict get $rows X]
        via2 $out_x [dict get $rows OUT]
    }

    # Place the tail and its bias diode below the pair, and bring TAIL down on both sides
    set tail_y [expr {$pair_y - $plan(tail_drop)}]
    set tail_bus [expr {$pair_y - $plan(tail_bus_drop)}]
    set ibn_y [expr {$pair_y - $plan(ibn_drop)}]
    set vss_right [expr {$pair_y - $plan(vss_right_drop)}]
    set diode_x [expr {$ota_x + $plan(diode_offset)}]
    place $tail_cell $ota_x $tail_y
    place $diode_cell $diode_x $tail_y
    foreach side {-1 1} {
        set x [column TAIL $side]
        via2 $x $pair_y
        vwire m3 $x $pair_y $tail_bus
        via2 $x $tail_bus
    }
    hwire m2 $tail_bus [column TAIL -1] [column TAIL]
    set tail_drain [strip_x $ota_x 5 1 0]
    via1 $tail_drain $tail_y
    vwire m2 $tail_drain $tail_y $tail_bus

    # Join the tail gate, the diode's gate and drain to IBN
    set diode_drain [strip_x $diode_x 4 1 0]
    foreach x [list $ota_x $diode_x $diode_drain] y [list [gate_y $tail_y 1 n 1] [gate_y $tail_y 2 n 1] [expr {$tail_y - 0.3}]] {
        via1 $x $y
        vwire m2 $x $y $ibn_y
    }
    set ibn_x [column IBN]
    hwire m2 $ibn_y $ota_x $ibn_x
    riser IBN $ibn_x $ibn_y

    # Tie the sources to their rings and the rings to the VSS row under the OTA
    foreach x [list $ota_x $diode_x] length {5 4} {
        set ring [mos_ring_x $x $length 1 1]
        rect m1 [expr {[strip_x $x $length 1 1] - $edge}] [expr {$tail_y - 0.3}] [expr {$ring + $edge}] [expr {$tail_y + 0.3}]
        via1 $ring $tail_y
        vwire m2 $ring $tail_y $vss_right
    }
    foreach x [list [expr {2 * $ota_x - $pair_ring}] $pair_ring] {
        vwire m1 $x [expr {$pair_y - 4.0}] $vss_right [expr {2 * $edge}]
        via1 $x $vss_right
    }
    set vss_join [column VSS]
    hwire m2 $vss_right $vss_join [expr {$pair_ring + 0.5}]
    via2 $vss_join $vss_right
    vwire m3 $vss_join $vss_right $vss_y
    via2 $vss_join $vss_y

    # Place the balance capacitor on X below the OTA's left side, its top plate reached in metal 4
    set balance_half [expr {$balance_size / 2.0}]
    set balance_x [expr {$x_x + $balance_half + $plan(balance_offset)}]
    set balance_y [expr {$vss_right - $plan(balance_drop)}]
    set plate_x [expr {$balance_x - $mim_shift}]
    place $balance_cell $balance_x $balance_y
    vwire m3 $x_x [dict get $load_rows X] [expr {$balance_y - 2.0}]
    via3 $x_x [expr {$balance_y - 2.0}]
    hwire m4 [expr {$balance_y - 2.0}] $x_x $plate_x 1.0
    vwire m4 $plate_x [expr {$balance_y - 2.0}] $balance_y 1.0
    vwire m3 [expr {$balance_x + 3.0}] [expr {$balance_y + $balance_half + $mim_plate}] $vss_right
    via2 [expr {$balance_x + 3.0}] $vss_right

    # Place the precharge pair beside it: MN11 from X to XQ, MN12 from XQ to VSS
    set switch_x [expr {$balance_x + $balance_half + $plan(switch_offset)}]
    set hold_x [expr {$switch_x + $plan(hold_offset)}]
    set switch_y [expr {$vss_right - $plan(switch_drop)}]
    place $switch_cell $switch_x $switch_y
    place $hold_cell $hold_x $switch_y
    set switch_drain [strip_x $switch_x 0.5 1 0]
    via2 $x_x [expr {$switch_y + 2.5}]
    hwire m2 [expr {$switch_y + 2.5}] $x_x $switch_drain
    vwire m2 $switch_drain [expr {$switch_y + 2.5}] $switch_y
    via1 $switch_drain $switch_y
    set xq_from [strip_x $switch_x 0.5 1 1]
    set xq_to [strip_x $hold_x 4 1 0]
    via1 $xq_from $switch_y
    via1 $xq_to $switch_y
    hwire m2 $switch_y $xq_from $xq_to
    set hold_ring [mos_ring_x $hold_x 4 1 1]
    rect m1 [expr {[strip_x $hold_x 4 1 1] - $edge}] [expr {$switch_y - 0.2}] [expr {$hold_ring + $edge}] [expr {$switch_y + 0.2}]
    hwire m1 [expr {$switch_y + 0.7}] [mos_ring_x $switch_x 0.5 1 1] [mos_ring_x $hold_x 4 1 -1] [expr {2 * $edge}]
    via1 $hold_ring $switch_y
    vwire m2 $hold_ring $switch_y $vss_right

    # Take STB and WB from the lower gate contacts down out of the rings, onto metal 2
    # lines that run right under the OTA to the cell edge
    lassign $plan(gate_line_drop) stb_drop wb_drop
    set stb_y [expr {$switch_y - $stb_drop}]
    set wb_y [expr {$switch_y - $wb_drop}]
    foreach x [list $switch_x $hold_x] from [list [gate_y $switch_y 1 n -1] [gate_y $switch_y 0.42 n -1]] y [list $stb_y $wb_y] {
        vwire m1 $x $from $y [expr {2 * $edge}]
        via1 $x $y
    }
    set stb_x [column STB]
    hwire m2 $stb_y $switch_x $stb_x
    via2 $stb_x $stb_y

    # Place the band of RD and RZ along the bottom, turned so that its ends face left and
    # right, its units counting down from the top and every terminal on the right end
    lassign [pad_rows $lb 1] pad_in pad_out
    set band_x [expr {[column TAIL] - $pad_out - $plan(band_clearance)}]
    set band_y [expr {$vss_y - $plan(band_drop) - [ring_x 0 $band_count 1 $wb]}]
    place $band_cell $band_x $band_y 90
    set pad_in [expr {$band_x + $pad_in}]
    set pad_out [expr {$band_x + $pad_out}]
    set pad_left [list [expr {2 * $band_x - $pad_out}] [expr {2 * $band_x - $pad_in}]]
    set pad_right [list $pad_in $pad_out]
    set band_ring [expr {$band_y + [ring_x 0 $band_count 1 $wb]}]
    set pad [pad_half $wb]
    foreach ends [list $pad_left $pad_right] {
        lassign $ends low high
        rect m1 $low [expr {[band_unit_y $band_y $band_count $wb 0] - $pad}] $high [expr {$band_ring + $edge}]
        rect m1 $low [expr {2 * $band_y - $band_ring - $edge}] $high [expr {[band_unit_y $band_y $band_count $wb [expr {$band_count - 1}]] + $pad}]
    }
    foreach start [list 1 [expr {$rd_units + 1}]] count [list $rd_units $rz_units] {
        for {set k 0} {$k < $count - 1} {incr k} {
            set u [expr {$start + $k}]
            lassign [expr {$k % 2 == 0 ? $pad_left : $pad_right}] low high
            rect m1 $low [expr {[band_unit_y $band_y $band_count $wb [expr {$u + 1}]] - $pad}] $high [expr {[band_unit_y $band_y $band_count $wb $u] + $pad}]
        }
    }
    set band_vdd [band_unit_y $band_y $band_count $wb 1]
    set band_ds [band_unit_y $band_y $band_count $wb $rd_units]
    set band_cz [band_unit_y $band_y $band_count $wb [expr {$rd_units + 1}]]
    set band_out [band_unit_y $band_y $band_count $wb [expr {$rd_units + $rz_units}]]
    foreach offset $plan(band_ties) {
        set x [expr {$band_x + $offset}]
        vwire m1 $x $band_ring $vss_y 0.3
        via1 $x $vss_y
    }

    # Run VDD down the right edge to RD, and OUT down to RZ's last unit
    set vdd_x [column VDD]
    vwire m3 $vdd_x $vdd_y $band_vdd 0.8
    dict lappend track_ends VDD $vdd_x
    via2 $vdd_x $vdd_y
    vwire m3 $out_x [dict get $load_rows OUT] $band_out
    foreach x [list $vdd_x $out_x] y [list $band_vdd $band_out] {
        hwire m1 $y $pad_in $x 0.25
        via1 $x $y
        via2 $x $y
    }

    # Place the driver MPD above RD's DS end, its well on VDD
    set driver_x [expr {$out_x - $plan(driver_offset)}]
    set driver_y [expr {$vss_y + $plan(driver_rise)}]
    place $driver_cell $driver_x $driver_y
    set ds_x [expr {$pad_in + 0.6}]
    set ds_y [expr {$driver_y - $driver_finger / 2.0 + 1.0}]
    via1 $ds_x $band_ds
    vwire m2 $ds_x $band_ds $ds_y
    hwire m2 $ds_y $driver_x $ds_x
    via1 $driver_x $ds_y
    set driver_gate [gate_y $driver_y $driver_finger p 1]
    hwire m1 $driver_gate [expr {[finger_x $driver_x 2 2 0] - [gate_half 2] + $edge}] \
        [expr {[finger_x $driver_x 2 2 1] + [gate_half 2] - $edge}] [expr {2 * $edge}]
    set driver_ring [mos_ring_x $driver_x 2 2 1]
    via1 $driver_ring $driver_y
    hwire m2 $driver_y $driver_ring $vdd_x
    via2 $vdd_x $driver_y

    # Take DRV up out of the ring in metal 1, clear of the metal 2 on NDG
    set drv_y [expr {$driver_gate + $plan(drv_lead_rise)}]
    vwire m1 $driver_x $driver_gate $drv_y [expr {2 * $edge}]

    # Place MNM and the diode MND above it, all three joined on NDG
    set feed_x [expr {$driver_x - $plan(feed_offset)}]
    set feed_y [expr {$driver_y + $plan(feed_rise)}]
    set sink_x [expr {$feed_x + $plan(sink_offset)}]
    place $feed_cell $feed_x $feed_y
    place $sink_cell $sink_x $feed_y
    set ndg_x [expr {$sink_x - $plan(ndg_offset)}]
    set ndg_y [expr {$driver_y + $driver_finger / 2.0 - 1.0}]
    foreach index {0 2} {
        via1 [strip_x $driver_x 2 2 $index] $ndg_y
    }
    hwire m2 $ndg_y [strip_x $driver_x 2 2 0] $ndg_x
    set feed_gate [gate_y $feed_y 5 n -1]
    foreach index {0 1 2 3 4} {
        via1 [finger_x $feed_x 2 5 $index] $feed_gate
    }
    hwire m2 $feed_gate [finger_x $feed_x 2 5 0] $ndg_x
    vwire m2 $ndg_x $ndg_y $feed_y
    set sink_drain [strip_x $sink_x 2 1 0]
    via1 $sink_drain [expr {$feed_y - 0.2}]
    hwire m2 $feed_y $ndg_x $sink_drain
    rect m1 [expr {$sink_drain - $edge}] $feed_y [expr {$sink_x - 0.8}] [expr {[gate_y $feed_y 1 n 1] + $edge}]
    set sink_ring [mos_ring_x $sink_x 2 1 1]
    rect m1 [expr {[strip_x $sink_x 2 1 1] - $edge}] [expr {$feed_y - 0.3}] [expr {$sink_ring + $edge}] [expr {$feed_y + 0.3}]
    set ndg_lead [expr {$ndg_y + $plan(ndg_lead_rise)}]

    # Join MNM's drains to PG and its sources to VSS
    set pg_y [expr {$feed_y + 1.0}]
    set feed_vss [expr {$feed_y - 1.0}]
    foreach index {0 1 2 3 4 5} {
        via1 [strip_x $feed_x 2 5 $index] [expr {$index % 2 == 0 ? $pg_y : $feed_vss}]
    }
    set feed_left [mos_ring_x $feed_x 2 5 -1]
    via1 $feed_left $feed_vss
    hwire m2 $feed_vss $feed_left [strip_x $feed_x 2 5 5]
    vwire m2 $feed_left $feed_vss $vss_y
    hwire m1 [expr {$feed_y - 0.9}] [mos_ring_x $feed_x 2 5 1] [mos_ring_x $sink_x 2 1 -1] [expr {2 * $edge}]
    set pg_x [column PG]
    hwire m2 $pg_y [strip_x $feed_x 2 5 0] $pg_x
    riser PG $pg_x $pg_y

    # Place the compensation MIMs in a square left of the driver, bottom plates on CZ
    # joined in metal 3, top plates on VDD joined in metal 4
    set mim_width [expr {$cc_width + 2 * $mim_margin}]
    set mim_height [expr {$cc_length + 2 * $mim_plate}]
    set mim_right [expr {$feed_x - $plan(mim_clearance)}]
    set mim_bottom [expr {$band_ring + $plan(mim_rise)}]
    set mim_top [expr {$mim_bottom + 2 * $mim_height + $mim_gap}]
    set vdd_bar [expr {$mim_top + $plan(vdd_bar_rise)}]
    foreach i {0 1} {
        set x [expr {$mim_right - (1.5 - $i) * $mim_width - (1 - $i) * $mim_gap}]
        foreach j {0 1} {
            place $comp_cell $x [expr {$mim_bottom + (0.5 + $j) * $mim_height + $j * $mim_gap}]
        }
        vwire m4 [expr {$x - $mim_shift}] $vdd_bar [expr {$mim_bottom + 10.0}] 1.0
    }
    rect m3 [expr {$mim_right - 2 * $mim_width - $mim_gap}] [expr {$mim_bottom + 5.0}] $mim_right [expr {$mim_top - 5.0}]
    via3 $vdd_x $vdd_bar
    hwire m4 $vdd_bar [expr {$mim_right - 1.5 * $mim_width - $mim_gap - $mim_shift}] $vdd_x 1.0
    set cz_x [expr {$pad_in + $plan(cz_offset)}]
    set cz_y [expr {$band_ring + $plan(cz_rise)}]
    set cz_drop [expr {$mim_right - $plan(cz_drop_offset)}]
    via1 $cz_x $band_cz
    vwire m2 $cz_x $band_cz $cz_y
    via2 $cz_x $cz_y
    hwire m3 $cz_y $cz_drop $cz_x
    vwire m3 $cz_drop $cz_y $mim_bottom

    # Place the CZ switch MNZ above the band's right end, between the CZ line below it and
    # the OUT column on its right. Its gate is taken up in metal 1 and over to STB's column.
    lassign $plan(zero_switch) zero_offset zero_rise
    set zero_x [expr {$pad_in - $zero_offset}]
    set zero_y [expr {$band_ring + $zero_rise}]
    place $switch_cell $zero_x $zero_y
    set zero_drain [strip_x $zero_x 0.5 1 0]
    set zero_source [strip_x $zero_x 0.5 1 1]
    via1 $zero_drain $zero_y
    vwire m2 $zero_drain $zero_y $cz_y
    via2 $zero_drain $cz_y
    via1 $zero_source $zero_y
    via2 $zero_source $zero_y
    hwire m3 $zero_y $zero_source $out_x
    via2 $out_x $zero_y
    set zero_turn [expr {$zero_y + $plan(zero_turn)}]
    vwire m1 $zero_x [gate_y $zero_y 1 n 1] $zero_turn [expr {2 * $edge}]
    hwire m1 $zero_turn $zero_x $stb_x [expr {2 * $edge}]
    via1 $stb_x $zero_turn
    via2 $stb_x $zero_turn
    vwire m3 $stb_x $stb_y $zero_turn

    # Tie MNZ's ring down to the band's ring on VSS
    set zero_ring [mos_ring_x $zero_x 0.5 1 -1]
    vwire m1 $zero_ring $zero_y $band_ring [expr {2 * $edge}]

    # Place CF above the square, turned so that its bottom plate contact faces left, and take
    # that contact down to the VDD bar and the top plate right to OUT in metal 4
    set cf_half [expr {$cf_size / 2.0}]
    set cf_x [expr {$out_x - $cf_half - $mim_margin - $plan(cf_clearance)}]
    set cf_y [expr {$vdd_bar + $plan(cf_rise) + $mim_plate + $cf_half}]
    place $cf_cell $cf_x $cf_y 180
    vwire m4 [expr {$cf_x - $cf_half - $mim_strip}] $vdd_bar [expr {$cf_y - $cf_half}] 1.0
    hwire m4 $cf_y [expr {$cf_x + $mim_shift}] $out_x 1.0
    via3 $out_x $cf_y

    # Place CREF in the room under the OTA, its bottom plate contact dropped to the VSS row.
    # Its top plate runs in metal 4 down to the VSS row, along it and up the gap between the
    # pnp array and R1 to VREF's track, so that it passes over no matched array.
    set filter_half [expr {$filter_size / 2.0}]
    set filter_x [expr {$x_x + $plan(filter_offset)}]
    set filter_y [expr {$vdd_bar - $plan(filter_drop)}]
    place $filter_cell $filter_x $filter_y
    set filter_vss [expr {$filter_x + $filter_half + $mim_strip}]
    vwire m4 $filter_vss [expr {$filter_y - $filter_half}] $vss_y 1.0
    via3 $filter_vss $vss_y
    via2 $filter_vss $vss_y
    set filter_plate [expr {$filter_x - $mim_shift}]
    vwire m4 $filter_plate $filter_y $vss_y 1.0
    hwire m4 $vss_y $gap_x $filter_plate 1.0
    vwire m4 $gap_x $vss_y [track_y VREF] 1.0
    via3 $gap_x [track_y VREF]
    via2 $gap_x [track_y VREF]

    # Draw the VSS row under the arrays and the channel tracks
    hwire m2 $vss_y $r3_left $feed_left 0.8
    dict for {net ends} $track_ends {
        hwire m2 [track_y $net] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.3
    }

    # Find the cell edges, which every port lead below ends on
    select top cell
    set bounds [box_um]
    select clear
    lassign $bounds left bottom right top

    # Label the ports in the schematic's order: the channel tracks end on the left edge, the
    # OTA and driver side leads on the right one
    foreach name {VDD VSS PG OUT DRV NDG VAT VBT VREF VCMP IBN STB WB} {
        if {$name in $left_ports} {
            edge_port $name m2 left [track_y $name] [tcl::mathfunc::min {*}[dict get $track_ends $name]]
            continue
        }
        switch $name {
            VSS {edge_port VSS m2 left $vss_y $r3_left}
            OUT {
                set y [expr {$pair_y - $plan(out_lead_drop)}]
                via2 $out_x $y
                edge_port OUT m2 right $y $out_x 0.4
            }
            DRV {edge_port DRV m1 right $drv_y $driver_x [expr {2 * $edge}]}
            NDG {edge_port NDG m2 right $ndg_lead $ndg_x 0.4}
            IBN {edge_port IBN m2 right $ibn_y $ibn_x 0.4}
            STB {edge_port STB m2 right $stb_y $stb_x 0.4}
            WB {edge_port WB m2 right $wb_y $hold_x 0.4}
        }
    }

    # Label the inner nets that benches probe
    tag VA m2 [expr {$va_x + $plan(label_offset)}] [track_y VA]
    tag VB m2 [expr {$vb_x + $plan(label_offset)}] [track_y VB]
    tag TAIL m2 $ota_x $tail_bus
    tag X m3 $x_x [expr {$pair_y + 6.0}]
    tag DS m2 [expr {$driver_x + $plan(label_offset)}] $ds_y
    tag QE m2 [expr {$qe_x + $plan(label_offset)}] $qe_y
    tag CZ m3 $cz_drop [expr {$cz_y + 1.0}]

    # Report the ports and the cell size, and write the GDS
    foreach port $ports {
        lassign $port name layer x y
        puts [format "port %-4s %s at (%.3f, %.3f) um" $name $layer $x $y]
    }
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    puts [format "cell bounds (%.3f, %.3f) to (%.3f, %.3f) um, size %.2f x %.2f um, area %.0f um2" \
        $left $bottom $right $top $width $height [expr {$width * $height}]]
    gds write $gds_file
    puts "wrote $gds_file"
}

if {[catch draw message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
