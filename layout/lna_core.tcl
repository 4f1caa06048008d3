# SIZING
set finger_w 2.5
set finger_l 0.18
set m1_fingers 38
set m1_per_row 19
set m2_fingers 171
set m2_per_row 57

set switch_w 2.5
set switch_l 0.15
set swp_fingers 141
set swn_fingers 395
set switch_per_row 62

set unit_w 2.85
set unit_l 7.62
set load_units {rap 4 rbp 6 ran 10 rbn 18}
array set load_ends {
    rap {cgo vdd}
    rbp {cgo swp}
    ran {cso vdd}
    rbn {cso swn}
}

# FLOOR PLAN
set row_pitch 4.3                  ;# one tap strip between rows
set strap_pitch 1.2
set strap_half 0.3
set dummy_gap 0.6                  ;# outer strip to dummy strip
set unit_pitch 3.33                ;# res_high_po_2p85 stripes at nx > 1
set margin 2.0

units internal
snap internal
drc off

proc internal_units {value} {
    return [expr {round($value * 200.0)}]
}

proc draw {layer x1 y1 x2 y2} {
    box values [internal_units [expr {min($x1, $x2)}]] [internal_units [expr {min($y1, $y2)}]] \
        [internal_units [expr {max($x1, $x2)}]] [internal_units [expr {max($y1, $y2)}]]
    paint $layer
}

# Place a kit generator cell with its centre at (x, y).
proc place {device name x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    set bounds [box values]
    set dx [expr {[internal_units $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[internal_units $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move e $dx
    move n $dy
    select clear
}

proc pin {name x1 y1 x2 y2} {
    box values [internal_units $x1] [internal_units $y1] [internal_units $x2] [internal_units $y2]
    label $name c metal2
    port make
}

# Stacked contacts from metal 1 up to a metal 3 strap at x.
proc stack_m1_m3 {x y1 y2} {
    draw metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    draw via1 [expr {$x - 0.15}] [expr {$y1 + 0.03}] [expr {$x + 0.15}] [expr {$y2 - 0.03}]
    draw via2 [expr {$x - 0.17}] [expr {$y1 + 0.03}] [expr {$x + 0.17}] [expr {$y2 - 0.03}]
}

proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    draw $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    draw $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    draw viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw metal1 [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
}

# MOS COLUMN
# Rows of one device stacked between tap strips, each row one generator cell with a dummy finger at
# either end. Drains and sources go to metal 2 bars over the row, gates to metal 1 bars above and
# below it, and metal 3 straps over the column pick up each net. Returns the strap list and extent.
proc mos_column {name device fingers per_row w l x0 y0 nets straps_cycle} {
    global row_pitch strap_pitch strap_half dummy_gap
    array set net $nets
    if {[string match *pfet* $device]} {
        set gate_offset 0.32
        set tap n
        set cell_margin 0.65
    } else {
        set gate_offset 0.275
        set tap p
        set cell_margin 0.29
    }
    set rows [expr {($fingers + $per_row - 1) / $per_row}]
    set base [expr {$fingers / $rows}]
    set extra [expr {$fingers % $rows}]
    set widest [expr {$base + ($extra > 0)}]

    # finger pitch from the generator's own cell
    box values 0 0 0 0
    magic::gencell sky130::$device ${name}_probe w $w l $l nf $widest guard 0
    select cell ${name}_probe
    set bounds [box values]
    delete
    select clear
    set pitch [expr {(([lindex $bounds 2] - [lindex $bounds 0]) / 200.0 - $cell_margin) / $widest}]

    set half_row [expr {$widest * $pitch / 2.0}]
    set xc [expr {$x0 + $half_row + $dummy_gap + $pitch + 0.7}]
    set x_left [expr {$xc - $half_row - $dummy_gap - $pitch - 0.7}]
    set x_right [expr {$xc + $half_row + $dummy_gap + $pitch + 0.7}]
    set top_tap [expr {$y0 + $rows * $row_pitch}]

    # TAPS
    for {set k 0} {$k <= $rows} {incr k} {
        tap_strip $tap $x_left $x_right [expr {$y0 + $k * $row_pitch}]
    }

    # ROWS
    for {set row 0} {$row < $rows} {incr row} {
        set nf [expr {$base + ($row < $extra)}]
        set yc [expr {$y0 + ($row + 0.5) * $row_pitch}]
        place $device ${name}_$row $xc $yc [list w $w l $l nf $nf guard 0 viadrn -50 viasrc +50]
        set first [expr {$xc - $nf * $pitch / 2.0}]
        set last [expr {$xc + $nf * $pitch / 2.0}]

        # dummies, every terminal on the body through the tap strips
        foreach side {-1 1} end [list $first $last] tag {a b} {
            set xd [expr {$end + $side * ($dummy_gap + $pitch / 2.0)}]
            place $device ${name}_dummy_${row}$tag $xd $yc [list w $w l $l nf 1 guard 0]
            draw metal1 [expr {$xd - 0.4}] [expr {$yc - $row_pitch / 2.0}] \
                [expr {$xd + 0.4}] [expr {$yc + $row_pitch / 2.0}]
        }

        # drain and source bars
        set drain_bar [list [expr {$yc + 0.12}] [expr {$yc + $w / 2.0 - 0.05}]]
        set source_bar [list [expr {$yc - $w / 2.0 + 0.05}] [expr {$yc - 0.12}]]
        foreach bar [list $drain_bar $source_bar] {
            draw metal2 [expr {$first - 0.2}] [lindex $bar 0] [expr {$last + 0.2}] [lindex $bar 1]
        }
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set xs [expr {$first + $strip * $pitch}]
            if {$strip % 2} {
                set y1 [expr {$yc - $w / 2.0 + 0.22}]
                set y2 [expr {$yc - 0.15}]
            } else {
                set y1 [expr {$yc + 0.15}]
                set y2 [expr {$yc + $w / 2.0 - 0.22}]
            }
            draw via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
        }

        # gate bars over the alternating poly contacts
        set pad_low [expr {$w / 2.0 + $gate_offset - 0.115}]
        set top_bar [list [expr {$yc + $pad_low}] [expr {$yc + $pad_low + 0.36}]]
        set bottom_bar [list [expr {$yc - $pad_low - 0.36}] [expr {$yc - $pad_low}]]
        foreach bar [list $bottom_bar $top_bar] {
            draw metal1 [expr {$first + 0.1}] [lindex $bar 0] [expr {$last - 0.1}] [lindex $bar 1]
        }
        set gate_bars($row) [list $bottom_bar $top_bar]
        set bars($row) [list $drain_bar $source_bar]
    }

    # STRAPS
    set placed {}
    set reach [expr {$base * $pitch - 0.8}]
    set count [expr {int($reach / $strap_pitch) + 1}]
    set span [expr {($count - 1) * $strap_pitch}]
    set start [expr {$xc - $span / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set role [lindex $straps_cycle [expr {$i % [llength $straps_cycle]}]]
        set xs [expr {$start + $i * $strap_pitch}]
        lappend placed [list $net($role) $role $xs]
        for {set row 0} {$row < $rows} {incr row} {
            lassign $bars($row) drain_bar source_bar
            switch $role {
                d {set vias [list $drain_bar]}
                s {set vias [list $source_bar]}
                default {set vias {}}
            }
            foreach bar $vias {
                draw via2 [expr {$xs - 0.17}] [expr {[lindex $bar 0] + 0.03}] \
                    [expr {$xs + 0.17}] [expr {[lindex $bar 1] - 0.03}]
            }
            if {$role eq "g"} {
                foreach bar $gate_bars($row) {
                    stack_m1_m3 $xs [lindex $bar 0] [lindex $bar 1]
                }
            }
        }
        if {$net($role) eq $net(b)} {
            for {set k 0} {$k <= $rows} {incr k} {
                set yt [expr {$y0 + $k * $row_pitch}]
                stack_m1_m3 $xs [expr {$yt - 0.17}] [expr {$yt + 0.17}]
            }
        }
    }
    return [list $placed $x_left $x_right $y0 $top_tap]
}

# Run a metal 3 strap from the column to a metal 2 bus and drop a via on the bus.
proc strap_to_bus {xs y_from y_to bus} {
    global strap_half
    lassign $bus y1 y2
    set low [expr {min($y_from - 0.3, $y1)}]
    set high [expr {max($y_to + 0.3, $y2)}]
    draw metal3 [expr {$xs - $strap_half}] $low [expr {$xs + $strap_half}] $high
    draw via2 [expr {$xs - 0.17}] [expr {$y1 + 0.1}] [expr {$xs + 0.17}] [expr {$y2 - 0.1}]
}

proc bus {x1 x2 y1 y2} {
    draw metal2 $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

# INTERLEAVE
# Units are dealt out in proportion along the row, so each load spreads over the whole array.
proc interleave {counts} {
    set total 0
    foreach {name n} $counts {incr total $n}
    foreach {name n} $counts {set dealt($name) 0}
    set order {}
    for {set site 0} {$site < $total} {incr site} {
        set best ""
        set best_lag -1e9
        foreach {name n} $counts {
            set lag [expr {($site + 1.0) * $n / $total - $dealt($name)}]
            if {$lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        incr dealt($best)
        lappend order $best
    }
    return $order
}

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
