source [file join [file dirname [file normalize [info script]]] common.tcl]

# SIZING
# Counts and sizes come from the schematic's netlist, so a re-sizing redraws without an edit here.
set devices [schematic_devices lna_core]
set finger_w [size_of $devices M1 w]
set finger_l [size_of $devices M1 l]
set m1_fingers [size_of $devices M1 count]
set m1_per_row 19
set m2_fingers [size_of $devices M2 count]
set m2_per_row 57

set switch_w [size_of $devices MSWP w]
set switch_l [size_of $devices MSWP l]
set swp_fingers [size_of $devices MSWP count]
set swn_fingers [size_of $devices MSWN count]
set switch_per_row 62

set unit_w 2.85                    ;# fixed by the res_high_po_2p85 symbol
set unit_l [size_of $devices RAP l]
set load_units {}
foreach name {rap rbp ran rbn} {
    lappend load_units $name [size_of $devices [string toupper $name] count]
}
array set load_ends {
    rap {cgo vdd}
    rbp {cgo swp}
    ran {cso vdd}
    rbn {cso swn}
}

# FLOOR PLAN
set unit_pitch 3.33                ;# res_high_po_2p85 stripes at nx > 1
set margin 2.0

load lna_core

# BOTTOM BUSES
set y 0.0
set gate_bus [list $y [expr {$y + 1.0}]]
set vss_bus [list [expr {$y + 1.5}] [expr {$y + 3.5}]]
set in_bus [list [expr {$y + 4.0}] [expr {$y + 6.0}]]
set column_base [expr {$y + 7.0}]

# INPUT PAIR
set x_link $margin
set m1_column [mos_column m1 sky130_fd_pr__nfet_01v8_lvt $m1_fingers $m1_per_row $finger_w $finger_l \
    [expr {$x_link + 2.5}] $column_base {d cgo g g1 s in b vss} {s d s d g b}]
lassign $m1_column m1_straps m1_left m1_right m1_bottom m1_top
set m2_column [mos_column m2 sky130_fd_pr__nfet_01v8_lvt $m2_fingers $m2_per_row $finger_w $finger_l \
    [expr {$m1_right + 3.0}] $column_base {d cso g g2 s vss b vss} {s d s d g}]
lassign $m2_column m2_straps m2_left m2_right m2_bottom m2_top
set core_top [expr {max($m1_top, $m2_top)}]

# DRAIN BUSES
# The two drain buses run side by side over the whole array and swing in opposite phase, so they
# are kept 2 um apart to hold their coupling to a few fF.
set cso_bus [list [expr {$core_top + 1.5}] [expr {$core_top + 2.7}]]
set cgo_bus [list [expr {$core_top + 4.7}] [expr {$core_top + 5.9}]]

# LOAD ARRAY
set order [interleave $load_units]
set nx [expr {[llength $order] + 2}]
set array_half [expr {(($nx - 1) * $unit_pitch + $unit_w) / 2.0}]
set res_xc [expr {$x_link + 1.0 + $array_half + 0.9}]
set res_yc [expr {[lindex $cgo_bus 1] + 1.2 + $unit_l / 2.0 + 2.91}]
place sky130_fd_pr__res_high_po_2p85 loads $res_xc $res_yc [list w $unit_w l $unit_l nx $nx guard 1]
set pad_top [expr {$res_yc + $unit_l / 2.0 + 2.02}]
set pad_bottom [expr {$res_yc - $unit_l / 2.0 - 2.02}]
set ring_top [expr {$res_yc + $unit_l / 2.0 + 2.91}]
set x_first [expr {$res_xc - ($nx - 1) * $unit_pitch / 2.0}]
set x_last [expr {$res_xc + ($nx - 1) * $unit_pitch / 2.0}]
set total_right [expr {max($x_last + 2.5, $m2_right + 1.0)}]

set swn_bus [list [expr {$ring_top + 1.2}] [expr {$ring_top + 2.4}]]
set vdd_bus [list [expr {$ring_top + 2.9}] [expr {$ring_top + 4.9}]]
set swp_bus [list [expr {$ring_top + 5.4}] [expr {$ring_top + 6.6}]]
set switch_base [expr {[lindex $swp_bus 1] + 1.5}]

foreach name [dict keys $load_units] {
    set upper($name) [lindex $load_ends($name) 1]
    set lower($name) [lindex $load_ends($name) 0]
}
set buses(vss) $vss_bus
set buses(cgo) $cgo_bus
set buses(cso) $cso_bus
set buses(vdd) $vdd_bus
set buses(swp) $swp_bus
set buses(swn) $swn_bus

for {set i 0} {$i < [llength $order]} {incr i} {
    set name [lindex $order $i]
    set xs [expr {$x_first + ($i + 1) * $unit_pitch}]
    foreach {pad bus_name} [list $pad_top $upper($name) $pad_bottom $lower($name)] {
        lassign $buses($bus_name) y1 y2
        set far [expr {$pad > $res_yc ? $y2 : $y1}]
        draw metal1 [expr {$xs - 0.5}] [expr {$pad > $res_yc ? $pad - 0.4 : $pad + 0.4}] \
            [expr {$xs + 0.5}] $far
        draw via1 [expr {$xs - 0.4}] [expr {$y1 + 0.05}] [expr {$xs + 0.4}] [expr {$y2 - 0.05}]
    }
}

# dummy units tied to the guard ring in local interconnect
foreach xs [list $x_first $x_last] side {-1 1} {
    foreach sign {1 -1} {
        set y1 [expr {$res_yc + $sign * ($unit_l / 2.0 + 0.3)}]
        set y2 [expr {$res_yc + $sign * ($unit_l / 2.0 + 1.8)}]
        draw locali [expr {$xs + $side * 1.0}] $y1 [expr {$xs + $side * 2.0}] $y2
    }
}

# guard ring to the vss bus down the left edge
set ring_x [expr {$x_first - 1.99}]
draw viali [expr {$ring_x - 0.085}] [expr {$res_yc - 1.5}] [expr {$ring_x + 0.085}] [expr {$res_yc + 1.5}]
draw metal1 [expr {$ring_x - 0.2}] [expr {$res_yc + 1.6}] [expr {$ring_x + 0.2}] [lindex $vss_bus 0]
draw via1 [expr {$ring_x - 0.15}] [expr {[lindex $vss_bus 0] + 0.05}] [expr {$ring_x + 0.15}] [expr {[lindex $vss_bus 1] - 0.05}]

# SWITCHES
set swp_column [mos_column swp sky130_fd_pr__pfet_01v8 $swp_fingers $switch_per_row $switch_w $switch_l \
    [expr {$x_link + 1.5}] $switch_base {d swp g hg s vdd b vdd} {s d s d g}]
lassign $swp_column swp_straps swp_left swp_right swp_bottom swp_top
set swn_column [mos_column swn sky130_fd_pr__pfet_01v8 $swn_fingers $switch_per_row $switch_w $switch_l \
    [expr {$swp_right + 1.0}] $switch_base {d swn g hg s vdd b vdd} {s d s d g}]
lassign $swn_column swn_straps swn_left swn_right swn_bottom swn_top
set switch_top [expr {max($swp_top, $swn_top)}]
draw nwell [expr {$swp_left - 0.5}] [expr {$switch_base - 0.7}] [expr {$swn_right + 0.5}] [expr {$switch_top + 0.7}]
set hg_bus [list [expr {$switch_top + 1.2}] [expr {$switch_top + 2.2}]]
set total_right [expr {max($total_right, $swn_right + 1.0)}]

# BUSES AND STRAPS
set x_bus $x_link
bus [expr {$x_bus - 0.5}] $total_right {*}$vss_bus
bus $m1_left $m1_right {*}$in_bus
bus $m1_left $m1_right {*}$gate_bus
bus $m2_left $m2_right {*}$gate_bus
foreach name {cgo cso vdd swp swn} {
    bus $x_bus $total_right {*}$buses($name)
}
bus $swp_left $swn_right {*}$hg_bus

array set strap_bus [list cgo $cgo_bus cso $cso_bus in $in_bus vss $vss_bus g1 $gate_bus g2 $gate_bus \
    swp $swp_bus swn $swn_bus vdd $vdd_bus hg $hg_bus]
foreach {straps bottom top} [list $m1_straps $m1_bottom $m1_top $m2_straps $m2_bottom $m2_top \
        $swp_straps $swp_bottom $swp_top $swn_straps $swn_bottom $swn_top] {
    foreach strap $straps {
        lassign $strap net role xs
        if {[info exists strap_bus($net)]} {
            strap_to_bus $xs $bottom $top $strap_bus($net)
        }
    }
}

# PORTS
foreach name {vss cgo cso vdd} {
    pin $name $x_bus [lindex $buses($name) 0] [expr {$x_bus + 1.0}] [lindex $buses($name) 1]
}
pin in $m1_left [lindex $in_bus 0] [expr {$m1_left + 1.0}] [lindex $in_bus 1]
pin g1 $m1_left [lindex $gate_bus 0] [expr {$m1_left + 1.0}] [lindex $gate_bus 1]
pin g2 $m2_left [lindex $gate_bus 0] [expr {$m2_left + 1.0}] [lindex $gate_bus 1]
pin hg $swp_left [lindex $hg_bus 0] [expr {$swp_left + 1.0}] [lindex $hg_bus 1]

select top cell
set bounds [box values]
puts [format "lna_core: %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write lna_core.gds
quit -noprompt
