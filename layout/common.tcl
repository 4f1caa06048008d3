# Procedures shared by the layout scripts, which source this file before they draw.

set layout_dir [file dirname [file normalize [info script]]]

units internal
snap internal
drc off

# FLOOR PLAN DEFAULTS
set row_pitch 4.3                  ;# one tap strip between rows
set strap_pitch 1.2
set strap_half 0.3
set dummy_gap 0.6                  ;# outer strip to dummy strip

# SCHEMATIC SIZES
# Every kit device of a cell's netlist (build/xschem/CELL.spice), by instance name without the X and
# the vector index: {count N model M w W l L nf NF mf MF}. The instances of one name must agree.
proc schematic_devices {cell} {
    global layout_dir
    set path [file join $layout_dir .. build xschem $cell.spice]
    if {![file exists $path]} {
        error "no netlist $path: run make netlist first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^X(\S+)} $line -> name]} {
            continue
        }
        regsub {\[[0-9]+\]$} $name {} base
        set size [dict create model ""]
        foreach token [lrange [split [regsub -all {\s+} [string trim $line] " "] " "] 1 end] {
            if {[regexp {^(W|L|nf|MF|l|w)=([0-9.]+)$} $token -> key value]} {
                dict set size [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $token]} {
                dict set size model [string range $token 14 end]
            }
        }
        if {[dict get $size model] eq ""} {
            error "$cell: instance X$name has no kit model"
        }
        if {[dict exists $devices $base]} {
            set known [dict remove [dict get $devices $base] count]
            if {$known ne $size} {
                error "$cell: the instances of $base differ in size"
            }
            dict set devices $base count [expr {[dict get $devices $base count] + 1}]
        } else {
            dict set devices $base [dict merge $size {count 1}]
        }
    }
    return $devices
}

# One size of a named device, with an error where the schematic has no such device or size.
proc size_of {devices name key} {
    if {![dict exists $devices $name $key]} {
        error "the schematic has no $key for $name"
    }
    return [dict get $devices $name $key]
}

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
# below it, and metal 3 straps over the column pick up each net. A bar_inset above the default
# pulls the bars' outer edges back from the gate bars, which trims the drain to gate wiring. The
# vias keep their span, because the generator's own metal 2 over each strip still encloses them.
# Returns the strap list and extent.
proc mos_column {name device fingers per_row w l x0 y0 nets straps_cycle {bar_inset 0.05}} {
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
            # A long dummy's contacts lie beyond the strip, so a plate joins them to it.
            if {$pitch / 2.0 - 0.115 > 0.4} {
                draw metal1 [expr {$xd - $pitch / 2.0 - 0.115}] [expr {$yc - $w / 2.0 + 0.1}] \
                    [expr {$xd + $pitch / 2.0 + 0.115}] [expr {$yc + $w / 2.0 - 0.1}]
            }
        }

        # drain and source bars
        set drain_bar [list [expr {$yc + 0.12}] [expr {$yc + $w / 2.0 - $bar_inset}]]
        set source_bar [list [expr {$yc - $w / 2.0 + $bar_inset}] [expr {$yc - 0.12}]]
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

# RESISTORS AND MIM PICK-UPS
proc resistor_device {w} {
    set drawn {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {width suffix} $drawn {
        if {abs($w - $width) < 1e-6} {
            return sky130_fd_pr__res_high_po_$suffix
        }
    }
    error "res_high_po is not drawn at W $w"
}

# A res_high_po with its guard ring, centred at (x, y). Returns the centres of its lower and upper
# metal 1 end pads, which are 2.05 um long.
proc resistor {name x y w l} {
    place [resistor_device $w] $name $x $y [list w $w l $l guard 1]
    return [list [expr {$y - $l / 2.0 - 1.025}] [expr {$y + $l / 2.0 + 1.025}]]
}

proc pad_via {x y w} {
    set half [expr {$w / 2.0 - 0.2}]
    draw via1 [expr {$x - $half}] [expr {$y - 0.6}] [expr {$x + $half}] [expr {$y + 0.6}]
}

# Ties a guard ring's side to metal 3 that runs across to x_to.
proc ring_to_metal3 {x y x_to} {
    draw viali [expr {$x - 0.085}] [expr {$y - 0.6}] [expr {$x + 0.085}] [expr {$y + 0.6}]
    draw metal1 [expr {$x - 0.2}] [expr {$y - 0.7}] [expr {$x + 0.2}] [expr {$y + 0.7}]
    stack_m1_m3 $x [expr {$y - 0.6}] [expr {$y + 0.6}]
    draw metal3 [expr {min($x, $x_to) - 0.3}] [expr {$y - 0.6}] [expr {max($x, $x_to)}] [expr {$y + 0.6}]
}

proc ring_side {x w side} {
    return [expr {$x + $side * ($w / 2.0 + 0.565)}]
}

# Metal 4 down to metal 2 through a metal 3 pad.
proc stack_m2_m4 {x y} {
    draw metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    draw via3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    draw via2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# PLATE NETS
# The first node of a MIM in the netlist is its top plate (metal 4), the second its bottom plate
# (metal 3), so flipping Cc in the schematic redraws it the other way round.
proc plate_nets {cell name} {
    global layout_dir
    set handle [open [file join $layout_dir .. build xschem $cell.spice]]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp "^X${name}(\\\[\[0-9\]+\\\])?\\s+(\\S+)\\s+(\\S+)" $line -> index top bottom]} {
            return [list $top $bottom]
        }
    }
    error "$cell: no instance X$name"
}
