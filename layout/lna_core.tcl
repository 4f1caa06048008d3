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
set swcp_fingers [size_of $devices MSWCP count]
set swcn_fingers [size_of $devices MSWCN count]
set switch_per_row 62
set bar_inset 0.35                 ;# drain and source bars held back from the gate bars

set unit_w 2.85                    ;# fixed by the res_high_po_2p85 symbol
set unit_l [size_of $devices RAP l]
set load_units {}
foreach name {rap rbp rcp ran rbn rcn} {
    lappend load_units $name [size_of $devices [string toupper $name] count]
}
array set load_ends {
    rap {cgo vdd}
    rbp {cgo swp}
    rcp {cgo swcp}
    ran {cso vdd}
    rbn {cso swn}
    rcn {cso swcn}
}

# static gate of the third switch, g3 = hg OR NOT lo, each device {name model w l}
set gate_devices {}
foreach name {MGBN MGAN MGIN MGIP MGAP MGBP} {
    if {[size_of $devices $name count] != 1} {
        error "lna_core: $name is drawn as a single device"
    }
    lappend gate_devices [list $name sky130_fd_pr__[size_of $devices $name model] \
        [size_of $devices $name w] [size_of $devices $name l]]
}

# FLOOR PLAN
set unit_pitch 3.33                ;# res_high_po_2p85 stripes at nx > 1
set margin 2.0

load lna_core

# BOTTOM BUSES
set y 0.0
# The gate bus is narrow and held off the vss bus because g2 takes the input through the coupling
# capacitor, so its wire loads the input match.
set gate_bus [list $y [expr {$y + 0.6}]]
set vss_bus [list [expr {$y + 2.1}] [expr {$y + 4.1}]]
set in_bus [list [expr {$y + 4.6}] [expr {$y + 6.6}]]
set column_base [expr {$y + 7.6}]

# INPUT PAIR
# Each gate strap has body or source straps on both sides, never a drain strap.
set x_link $margin
set m1_column [mos_column m1 sky130_fd_pr__nfet_01v8_lvt $m1_fingers $m1_per_row $finger_w $finger_l \
    [expr {$x_link + 2.5}] $column_base {d cgo g g1 s in b vss} {s d s d b g b} $bar_inset]
lassign $m1_column m1_straps m1_left m1_right m1_bottom m1_top
set m2_column [mos_column m2 sky130_fd_pr__nfet_01v8_lvt $m2_fingers $m2_per_row $finger_w $finger_l \
    [expr {$m1_right + 3.0}] $column_base {d cso g g2 s vss b vss} {s d s d s d s g} $bar_inset]
lassign $m2_column m2_straps m2_left m2_right m2_bottom m2_top
set core_top [expr {max($m1_top, $m2_top)}]

# DRAIN BUSES
# The drain buses swing in opposite phase and run side by side over the input pair, so they are
# kept 2 um apart. The cgo bus lies next to the load row and stops at the end of its own units,
# so no cso pad or strap crosses it.
set cso_bus [list [expr {$core_top + 1.5}] [expr {$core_top + 2.7}]]
set cgo_bus [list [expr {$core_top + 4.7}] [expr {$core_top + 5.9}]]

# LOAD ARRAY
# Each path's units are interleaved in a block of their own, cgo's by the input pair and the
# switches of its segments, so the buses of one path never run beside those of the other.
set cgo_units {}
set cso_units {}
foreach {name count} $load_units {
    if {[lindex $load_ends($name) 0] eq "cgo"} {
        lappend cgo_units $name $count
    } else {
        lappend cso_units $name $count
    }
}
set cgo_order [interleave $cgo_units]
set order [concat $cgo_order [interleave $cso_units]]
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
set split_x [expr {$x_first + ([llength $cgo_order] + 0.5) * $unit_pitch}]

# The segment buses of the two paths share tracks, cgo's left of split_x and cso's right of it.
# The swcn bus is the widest because its segment has the lowest resistance. The vdd track is
# held off the segment tracks because in high gain the open segments swing with their drains.
set y [expr {$ring_top + 1.2}]
foreach {names heights gap} {{swcp swcn} {1.2 2.0} 0.5 {swp swn} {0.8 1.2} 1.5 vdd 2.0 0} {
    foreach name $names height $heights {
        set buses($name) [list $y [expr {$y + $height}]]
        set ${name}_bus $buses($name)
    }
    set y [expr {$y + [tcl::mathfunc::max {*}$heights] + $gap}]
}
set switch_base [expr {$y + 1.5}]

foreach name [dict keys $load_units] {
    set upper($name) [lindex $load_ends($name) 1]
    set lower($name) [lindex $load_ends($name) 0]
}
set buses(vss) $vss_bus
set buses(cgo) $cgo_bus
set buses(cso) $cso_bus

# Pads drop to their buses on narrow metal 1 to keep small the overlap with every bus they cross.
for {set i 0} {$i < [llength $order]} {incr i} {
    set name [lindex $order $i]
    set xs [expr {$x_first + ($i + 1) * $unit_pitch}]
    foreach {pad bus_name} [list $pad_top $upper($name) $pad_bottom $lower($name)] {
        lassign $buses($bus_name) y1 y2
        set far [expr {$pad > $res_yc ? $y2 : $y1}]
        draw metal1 [expr {$xs - 0.25}] [expr {$pad > $res_yc ? $pad - 0.4 : $pad + 0.4}] \
            [expr {$xs + 0.25}] $far
        draw via1 [expr {$xs - 0.15}] [expr {$y1 + 0.05}] [expr {$xs + 0.15}] [expr {$y2 - 0.05}]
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

# STATIC GATE
# The gate sits left of the switches, nfets on a substrate strip and pfets in the switches' well,
# all on the row of the lowest switch tap strip. Each terminal leaves upward on its own metal 1 riser
# to a metal 2 track, except the rails, which drop to the strip, and gx, a bar between MGBN and MGAN.
set gate_pitch 2.4
set gate_well_gap 3.4              ;# nfet to pfet across the well edge
set vss_riser_x [expr {$x_link - 1.0}]
array set gate_nets {
    MGBN {vss lo gx}
    MGAN {gx hgb g3}
    MGIN {vss hg hgb}
    MGIP {vdd hg hgb}
    MGAP {vdd hgb g3}
    MGBP {g3 lo vdd}
}

set gate_w 0
foreach device $gate_devices {
    set gate_w [expr {max($gate_w, [lindex $device 2])}]
}
set gate_yc [expr {$switch_base + 1.0 + $gate_w / 2.0}]
set hgb_track [list [expr {$gate_yc + $gate_w / 2.0 + 1.05}] [expr {$gate_yc + $gate_w / 2.0 + 1.55}]]
set lo_track [list [expr {[lindex $hgb_track 1] + 0.4}] [expr {[lindex $hgb_track 1] + 0.9}]]

set x [expr {$x_link + 2.5}]
set gate_left [expr {$x - 1.0}]
set risers {}
set gate_x {}
foreach device $gate_devices {
    lassign $device name model w l
    lassign $gate_nets($name) left gate right
    set pmos [string match *pfet* $model]
    if {$pmos && ![info exists well_left]} {
        set well_left [expr {$x - $gate_pitch + 1.5}]
        set x [expr {$x - $gate_pitch + $gate_well_gap}]
    }
    set pad_low [expr {$pmos ? 0.205 : 0.16}]
    place $model [string tolower $name] $x $gate_yc [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    lappend gate_x $name $x
    set strip [expr {$l / 2.0 + 0.145}]
    set jog [expr {$strip + 0.68}]

    # gate contact up to its track
    lappend risers $gate $x [expr {$gate_yc + $w / 2.0 + $pad_low}] 0.145

    # source and drain strips
    foreach net [list $left $right] side {-1 1} {
        set xs [expr {$x + $side * $strip}]
        if {$net eq "vdd" || $net eq "vss"} {
            draw metal1 [expr {$xs - 0.115}] $switch_base [expr {$xs + 0.115}] $gate_yc
        } elseif {$net ne "gx"} {
            set xr [expr {$x + $side * $jog}]
            draw metal1 $xs [expr {$gate_yc - 0.2}] [expr {$xr - $side * 0.13}] [expr {$gate_yc + 0.2}]
            lappend risers $net $xr [expr {$gate_yc - 0.2}] 0.13
        }
    }
    set x [expr {$x + $gate_pitch}]
}
set gate_right [expr {$x - $gate_pitch + 1.5}]
array set gate_at $gate_x
set strip [expr {[size_of $devices MGAN l] / 2.0 + 0.145}]
draw metal1 [expr {$gate_at(MGBN) + $strip}] [expr {$gate_yc - 0.2}] [expr {$gate_at(MGAN) - $strip}] [expr {$gate_yc + 0.2}]

# taps, with vss brought up the left edge on metal 3
tap_strip p [expr {$vss_riser_x - 0.6}] [expr {$well_left - 0.5}] $switch_base
stack_m1_m3 $vss_riser_x [expr {$switch_base - 0.17}] [expr {$switch_base + 0.17}]
strap_to_bus $vss_riser_x [expr {$switch_base - 0.17}] [expr {$switch_base + 0.17}] $vss_bus
tap_strip n [expr {$well_left + 0.9}] [expr {$gate_right + 1.5}] $switch_base

# SWITCHES
set swp_column [mos_column swp sky130_fd_pr__pfet_01v8 $swp_fingers $switch_per_row $switch_w $switch_l \
    [expr {$gate_right + 1.0}] $switch_base {d swp g hg s vdd b vdd} {s d s d g} $bar_inset]
lassign $swp_column swp_straps swp_left swp_right swp_bottom swp_top
set swcp_column [mos_column swcp sky130_fd_pr__pfet_01v8 $swcp_fingers $switch_per_row $switch_w $switch_l \
    [expr {$swp_right + 1.0}] $switch_base {d swcp g g3 s vdd b vdd} {s d s d g} $bar_inset]
lassign $swcp_column swcp_straps swcp_left swcp_right swcp_bottom swcp_top
if {$swcp_right + 1.0 > $split_x} {
    error "lna_core: the cgo switches reach past the end of their load block"
}

# the cso switches stand over their own block in a second well
set swn_column [mos_column swn sky130_fd_pr__pfet_01v8 $swn_fingers $switch_per_row $switch_w $switch_l \
    [expr {$split_x + 2.0}] $switch_base {d swn g hg s vdd b vdd} {s d s d g} $bar_inset]
lassign $swn_column swn_straps swn_left swn_right swn_bottom swn_top
set swcn_column [mos_column swcn sky130_fd_pr__pfet_01v8 $swcn_fingers $switch_per_row $switch_w $switch_l \
    [expr {$swn_right + 1.0}] $switch_base {d swcn g g3 s vdd b vdd} {s d s d g} $bar_inset]
lassign $swcn_column swcn_straps swcn_left swcn_right swcn_bottom swcn_top
set switch_top [expr {max($swp_top, $swn_top, $swcp_top, $swcn_top)}]
draw nwell $well_left [expr {$switch_base - 0.7}] [expr {$swcp_right + 0.5}] [expr {$switch_top + 0.7}]
draw nwell [expr {$swn_left - 0.5}] [expr {$switch_base - 0.7}] [expr {$swcn_right + 0.5}] [expr {$switch_top + 0.7}]
set hg_bus [list [expr {$switch_top + 1.2}] [expr {$switch_top + 2.2}]]
set g3_bus [list [expr {$switch_top + 2.7}] [expr {$switch_top + 3.7}]]
set total_right [expr {max($total_right, $swcn_right + 1.0)}]

# gate risers and tracks
array set track [list hgb $hgb_track lo $lo_track hg $hg_bus g3 $g3_bus]
foreach {net xr y_from half} $risers {
    lassign $track($net) y1 y2
    draw metal1 [expr {$xr - $half}] $y_from [expr {$xr + $half}] $y2
    draw via1 [expr {$xr - 0.13}] [expr {$y1 + 0.05}] [expr {$xr + 0.13}] [expr {$y2 - 0.05}]
    lappend track_x($net) $xr
}
bus [expr {[tcl::mathfunc::min {*}$track_x(hgb)] - 0.3}] [expr {[tcl::mathfunc::max {*}$track_x(hgb)] + 0.3}] \
    {*}$hgb_track
bus $gate_left [expr {[tcl::mathfunc::max {*}$track_x(lo)] + 0.3}] {*}$lo_track

# BUSES AND STRAPS
set x_bus $x_link
bus [expr {$vss_riser_x - 0.6}] $total_right {*}$vss_bus
bus $m1_left $m1_right {*}$in_bus
bus $m1_left $m1_right {*}$gate_bus
bus $m2_left $m2_right {*}$gate_bus
foreach name {cso vdd} {
    bus $x_bus $total_right {*}$buses($name)
}
foreach name {cgo swp swcp} {
    bus $x_bus [expr {$split_x - 1.0}] {*}$buses($name)
}
foreach name {swn swcn} {
    bus [expr {$split_x + 1.0}] $total_right {*}$buses($name)
}
bus $gate_left $swn_right {*}$hg_bus
bus $gate_left $swcn_right {*}$g3_bus

array set strap_bus [list cgo $cgo_bus cso $cso_bus in $in_bus vss $vss_bus g1 $gate_bus g2 $gate_bus \
    swp $swp_bus swn $swn_bus swcp $swcp_bus swcn $swcn_bus vdd $vdd_bus hg $hg_bus g3 $g3_bus]
foreach {straps bottom top} [list $m1_straps $m1_bottom $m1_top $m2_straps $m2_bottom $m2_top \
        $swp_straps $swp_bottom $swp_top $swn_straps $swn_bottom $swn_top \
        $swcp_straps $swcp_bottom $swcp_top $swcn_straps $swcn_bottom $swcn_top] {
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
pin hg $gate_left [lindex $hg_bus 0] [expr {$gate_left + 1.0}] [lindex $hg_bus 1]
pin lo $gate_left [lindex $lo_track 0] [expr {$gate_left + 1.0}] [lindex $lo_track 1]

select top cell
set bounds [box values]
puts [format "lna_core: %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write lna_core.gds
quit -noprompt
