source [file join [file dirname [file normalize [info script]]] common.tcl]

# SIZING
set devices [schematic_devices lna_sf]
foreach side {p n} {
    set side_name [string toupper $side]
    set follower_w($side) [size_of $devices MSF$side_name w]
    set follower_l($side) [size_of $devices MSF$side_name l]
    set follower_fingers($side) [size_of $devices MSF$side_name count]
    set sink_w($side) [size_of $devices MSK$side_name w]
    set sink_l($side) [size_of $devices MSK$side_name l]
    set sink_fingers($side) [size_of $devices MSK$side_name count]
    set res_w($side) [size_of $devices RSK$side_name w]
    set res_l($side) [size_of $devices RSK$side_name l]
    set res_units($side) [size_of $devices RSK$side_name count]
}

# FLOOR PLAN
# Each half stacks its degeneration, sink and follower. The n half takes the mirror image of the
# p half's places about the axis between the sink columns, so both outputs see the same wiring.
set follower_rows 2
set sink_rows 4
set margin 1.0
set axis_gap 2.0                   ;# between the two sink columns
set unit_pitch 8.4                 ;# res_high_po 5.73 cells with their guard rings, 1 um apart

load lna_sf

# BOTTOM BUSES AND DEGENERATION LEVEL
set res_y [expr {$res_l(p) / 2.0 + 3.1}]
set vss_bus [list [expr {$res_y - $res_l(p) / 2.0 - 1.85}] [expr {$res_y - $res_l(p) / 2.0 - 0.2}]]
set src_bus [list [expr {$res_y + $res_l(p) / 2.0 + 0.2}] [expr {$res_y + $res_l(p) / 2.0 + 1.85}]]
set vbsf_bus [list [expr {[lindex $src_bus 1] + 0.8}] [expr {[lindex $src_bus 1] + 1.8}]]
set sink_base [expr {[lindex $vbsf_bus 1] + 1.3}]

# P HALF
# The sink and follower columns of the p half are drawn first, since the wider of the two sets the
# axis whatever the lengths are.
set per_row [expr {($sink_fingers(p) + $sink_rows - 1) / $sink_rows}]
set column [mos_column sinkp sky130_fd_pr__nfet_01v8 $sink_fingers(p) $per_row $sink_w(p) $sink_l(p) \
    $margin $sink_base {d outp g vbsf s sinkp_src b vss} {s d s d g b}]
lassign $column sink_straps(p) sink_left(p) sink_right(p) sink_bottom(p) sink_top(p)

# The output bus keeps 1 um from both columns, so the metal 3 straps that end at a column edge stay
# clear of the output straps that cross the gap at the same x.
set out_bus [list [expr {$sink_top(p) + 1.0}] [expr {$sink_top(p) + 2.2}]]
set follower_base [expr {[lindex $out_bus 1] + 1.0}]
set per_row [expr {($follower_fingers(p) + $follower_rows - 1) / $follower_rows}]
set column [mos_column sfp sky130_fd_pr__nfet_01v8_lvt $follower_fingers(p) $per_row $follower_w(p) \
    $follower_l(p) $margin $follower_base {d vdd g cgo s outp b vss} {s d s d g}]
lassign $column follower_straps(p) follower_left(p) follower_right(p) follower_bottom(p) follower_top(p)

# N HALF
# Each n column starts where the reflection of its p column's right edge falls.
set axis [expr {max($sink_right(p), $follower_right(p)) + $axis_gap / 2.0}]
proc mirror {x} {
    global axis
    return [expr {2.0 * $axis - $x}]
}
set per_row [expr {($sink_fingers(n) + $sink_rows - 1) / $sink_rows}]
set column [mos_column sinkn sky130_fd_pr__nfet_01v8 $sink_fingers(n) $per_row $sink_w(n) $sink_l(n) \
    [mirror $sink_right(p)] $sink_base {d outn g vbsf s sinkn_src b vss} {s d s d g b}]
lassign $column sink_straps(n) sink_left(n) sink_right(n) sink_bottom(n) sink_top(n)
set per_row [expr {($follower_fingers(n) + $follower_rows - 1) / $follower_rows}]
set column [mos_column sfn sky130_fd_pr__nfet_01v8_lvt $follower_fingers(n) $per_row $follower_w(n) \
    $follower_l(n) [mirror $follower_right(p)] $follower_base {d vdd g cso s outn b vss} {s d s d g}]
lassign $column follower_straps(n) follower_left(n) follower_right(n) follower_bottom(n) follower_top(n)
set follower_top_all [expr {max($follower_top(p), $follower_top(n))}]

set gate_bus [list [expr {$follower_top_all + 1.0}] [expr {$follower_top_all + 2.2}]]
set vdd_bus [list [expr {[lindex $gate_bus 1] + 0.6}] [expr {[lindex $gate_bus 1] + 2.6}]]

# FOLLOWER BODY
# The followers have no body strap. Metal 1 at both ends of the narrower column joins their lowest
# tap strip to the sink column's top one.
foreach side {p n} {
    set x_low [expr {max($follower_left($side), $sink_left($side))}]
    set x_high [expr {min($follower_right($side), $sink_right($side))}]
    foreach {x1 x2} [list [expr {$x_low + 0.12}] [expr {$x_low + 0.52}] \
            [expr {$x_high - 0.52}] [expr {$x_high - 0.12}]] {
        draw metal1 $x1 $sink_top($side) $x2 $follower_bottom($side)
    }
}

# DEGENERATION
# The units sit under their sink column between the vss and source buses, so each end pad drops
# straight onto its bus, and each guard ring is tied to the vss bus on the outer side of the pair.
set vss_middle [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}]
set src_middle [expr {([lindex $src_bus 0] + [lindex $src_bus 1]) / 2.0}]
foreach side {p n} {
    set centre [expr {($sink_left($side) + $sink_right($side)) / 2.0}]
    set res_left($side) $centre
    set res_right($side) $centre
    for {set unit 0} {$unit < $res_units($side)} {incr unit} {
        set rx [expr {$centre + ($unit - ($res_units($side) - 1) / 2.0) * $unit_pitch}]
        resistor rsk${side}_$unit $rx $res_y $res_w($side) $res_l($side)
        pad_via $rx $vss_middle $res_w($side)
        pad_via $rx $src_middle $res_w($side)
        set outward [expr {$rx < $centre ? -1 : 1}]
        set ring_x [ring_side $rx $res_w($side) $outward]
        draw viali [expr {$ring_x - 0.085}] [expr {$vss_middle - 0.6}] [expr {$ring_x + 0.085}] [expr {$vss_middle + 0.6}]
        draw metal1 [expr {$ring_x - 0.2}] [expr {$vss_middle - 0.7}] [expr {$ring_x + 0.2}] [expr {$vss_middle + 0.7}]
        draw via1 [expr {$ring_x - 0.15}] [expr {$vss_middle - 0.6}] [expr {$ring_x + 0.15}] [expr {$vss_middle + 0.6}]
        set half_cell [expr {$res_w($side) / 2.0 + 0.83}]
        set res_left($side) [expr {min($res_left($side), $rx - $half_cell)}]
        set res_right($side) [expr {max($res_right($side), $rx + $half_cell)}]
    }
}

# BUSES AND STRAPS
set left_edge [expr {min($sink_left(p), $follower_left(p), $res_left(p))}]
set right_edge [mirror $left_edge]
foreach bus_span [list $vss_bus $vbsf_bus $vdd_bus] {
    bus $left_edge $right_edge {*}$bus_span
}
foreach side {p n} out {outp outn} gate {cgo cso} {
    bus [expr {min($sink_left($side), $res_left($side))}] [expr {max($sink_right($side), $res_right($side))}] {*}$src_bus
    bus [expr {min($sink_left($side), $follower_left($side))}] [expr {max($sink_right($side), $follower_right($side))}] {*}$out_bus
    bus $follower_left($side) $follower_right($side) {*}$gate_bus
    array unset strap_bus
    array set strap_bus [list $out $out_bus $gate $gate_bus sink${side}_src $src_bus vbsf $vbsf_bus vss $vss_bus vdd $vdd_bus]
    foreach {straps bottom top} [list $sink_straps($side) $sink_bottom($side) $sink_top($side) \
            $follower_straps($side) $follower_bottom($side) $follower_top($side)] {
        foreach strap $straps {
            lassign $strap net role xs
            strap_to_bus $xs $bottom $top $strap_bus($net)
        }
    }

    # The sink's and the follower's output straps meet over the output bus at unrelated x, so a
    # metal 3 plate over the bus merges them to keep met3.2.
    draw metal3 [expr {min($sink_left($side), $follower_left($side)) + 0.7}] [lindex $out_bus 0] \
        [expr {max($sink_right($side), $follower_right($side)) - 0.7}] [lindex $out_bus 1]
}

# PORTS
# Shared nets are labelled on the axis, each half's own nets at its outer end.
foreach name {vss vbsf vdd} bus_span [list $vss_bus $vbsf_bus $vdd_bus] {
    pin $name [expr {$axis - 0.5}] [lindex $bus_span 0] [expr {$axis + 0.5}] [lindex $bus_span 1]
}
foreach side {p n} out {outp outn} gate {cgo cso} {
    set outer [expr {$side eq "p" ? min($sink_left(p), $follower_left(p)) : max($sink_right(n), $follower_right(n))}]
    set inner [expr {$side eq "p" ? $outer + 1.0 : $outer - 1.0}]
    pin $out [expr {min($outer, $inner)}] [lindex $out_bus 0] [expr {max($outer, $inner)}] [lindex $out_bus 1]
    set outer [expr {$side eq "p" ? $follower_left(p) : $follower_right(n)}]
    set inner [expr {$side eq "p" ? $outer + 1.0 : $outer - 1.0}]
    pin $gate [expr {min($outer, $inner)}] [lindex $gate_bus 0] [expr {max($outer, $inner)}] [lindex $gate_bus 1]
}

# PROBED NETS
# The benches read each sink's current from its source bus, so both buses carry their net names as
# plain labels, which are no ports.
foreach side {p n} {
    set outer [expr {$side eq "p" ? min($sink_left(p), $res_left(p)) : max($sink_right(n), $res_right(n))}]
    set inner [expr {$side eq "p" ? $outer + 1.0 : $outer - 1.0}]
    box values [internal_units [expr {min($outer, $inner)}]] [internal_units [lindex $src_bus 0]] \
        [internal_units [expr {max($outer, $inner)}]] [internal_units [lindex $src_bus 1]]
    label sink${side}_src c metal2
}

select top cell
set bounds [box values]
puts [format "lna_sf: %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write lna_sf.gds
quit -noprompt
