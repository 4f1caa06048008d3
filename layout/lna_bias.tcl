source [file join [file dirname [file normalize [info script]]] common.tcl]

# SIZING
set devices [schematic_devices lna_bias]

proc finger {name key} {
    global devices
    switch $key {
        model {return sky130_fd_pr__[size_of $devices $name model]}
        w {return [expr {[size_of $devices $name w] / [size_of $devices $name nf]}]}
        l {return [size_of $devices $name l]}
        count {return [expr {[size_of $devices $name nf] * [size_of $devices $name count]}]}
    }
}

# Nodes of a device in the netlist, in its own order (d g s b for a MOS, ends and body for a resistor).
proc nodes_of {name} {
    global layout_dir
    set handle [open [file join $layout_dir .. build xschem lna_bias.spice]]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp "^X${name}(\\\[\[0-9\]+\\\])?\\s+(.*)$" $line -> index rest]} {
            return [lrange [regexp -all -inline {\S+} $rest] 0 3]
        }
    }
    error "lna_bias: no instance X$name"
}

# Every finger of a group in row order, each device's fingers dealt out along the row.
proc finger_order {names} {
    set counts {}
    foreach name $names {
        lappend counts $name [finger $name count]
    }
    return [interleave $counts]
}

# RISER REGISTER
# Every vertical metal 3 piece is entered here. Two pieces of different nets that come closer than
# the metal 3 spacing stop the script, since an overlap would short them without a DRC error.
set risers {}

proc claim {net x1 x2 y1 y2} {
    global risers
    foreach riser $risers {
        lassign $riser other ox1 ox2 oy1 oy2
        if {$other eq $net} {
            continue
        }
        if {$x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
            error [format "metal 3 of %s at x %.2f meets %s at x %.2f" $net $x1 $other $ox1]
        }
    }
    lappend risers [list $net $x1 $x2 $y1 $y2]
}

proc clear_of {net x1 x2 y1 y2} {
    global risers
    foreach riser $risers {
        lassign $riser other ox1 ox2 oy1 oy2
        if {$other ne $net && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
            return 0
        }
    }
    return 1
}

# FINGER GROUPS
# A group is a row of single-finger cells of one model and length that share a gate, with the
# diffusions aligned at the top. Each drain rises on its own metal 3 riser. A source on the rail goes
# down to the tap strip on metal 2; other sources either rise on their own riser or share a metal 2
# bar in the lower half of the row that leaves at the right end. The gate bar runs over the upper
# contacts and rises at the left end. Dummies take the place of the outer fingers' neighbours and
# are tied to the rail, so in a row with dummies the gate bar goes up to metal 2 over the first
# finger and hops over the left dummy's tie to its riser.
set base_y 1.0                     ;# bottom of the widest diffusion, above the tap strip at 0
set group_gap 1.0
set straps {}                      ;# {net x y} risers still to be run up to their buses

proc riser_start {net x y} {
    global straps
    lappend straps [list $net $x $y]
}

# A via from a diffusion strip's metal 1 up to metal 2, with both metals carried past its ends
# for the enclosure in one direction.
proc strip_via {x y1 y2} {
    draw metal1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    draw metal2 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    draw via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc draw_group {name x0 model l gate rail entries {options {}}} {
    global base_y straps
    set dummies [expr {"dummies" in $options}]
    set source_risers [expr {"source_risers" in $options}]
    set pmos [string match *pfet* $model]
    set gate_low [expr {$pmos ? 0.205 : 0.16}]
    set strip [expr {$l / 2.0 + 0.145}]
    set half_diff [expr {$l / 2.0 + 0.29}]
    set pad_half [expr {max($l / 2.0 - 0.02, 0.145) + 0.06}]
    set pitch [expr {max($l + 0.58 + 0.5, 1.0)}]
    if {$source_risers} {
        set pitch [expr {max($pitch, $l + 0.29 + 0.96)}]
    }

    set widest 0
    foreach device $entries {
        set widest [expr {max($widest, [finger $device w])}]
    }
    set top [expr {$base_y + $widest}]
    set gate_bar [list [expr {$top + $gate_low}] [expr {$top + $gate_low + 0.36}]]

    # source bars, one for each source net off the rail
    set bar_nets {}
    foreach device $entries {
        set source [lindex [nodes_of $device] 2]
        if {$source ne $rail && !$source_risers && $source ni $bar_nets} {
            lappend bar_nets $source
        }
    }

    # CELL POSITIONS
    set cells $entries
    if {$dummies} {
        set cells [list dummy {*}$entries dummy]
        set first_x [expr {$x0 + 1.3}]
    } else {
        set first_x [expr {$x0 + 1.3 + $strip}]
    }
    set x $first_x
    set centres {}
    foreach cell $cells {
        lappend centres $x
        set x [expr {$x + $pitch}]
    }
    set last_x [lindex $centres end]

    # FINGERS
    set real_centres {}
    set index 0
    foreach cell $cells xc $centres {
        if {$cell eq "dummy"} {
            set w $widest
            set yc [expr {$top - $w / 2.0}]
            place $model ${name}_dummy$index $xc $yc [list w $w l $l nf 1 guard 0 topc 1 botc 1]
            draw metal1 [expr {$xc - $l / 2.0 - 0.3}] -0.17 [expr {$xc + $l / 2.0 + 0.3}] \
                [expr {$top + $gate_low + 0.25}]
            incr index
            continue
        }
        lappend real_centres $xc
        lassign [nodes_of $cell] drain cell_gate source body
        if {$cell_gate ne $gate || [finger $cell model] ne $model || [finger $cell l] != $l} {
            error "$name: $cell does not belong in this row"
        }
        set w [finger $cell w]
        set yc [expr {$top - $w / 2.0}]
        set bottom [expr {$top - $w}]
        set narrow [expr {$w < 1.6}]
        if {$narrow} {
            set vias {viadrn 100 viasrc 100}
        } else {
            set vias {viadrn -50 viasrc +50}
        }
        place $model ${name}_$index $xc $yc [list w $w l $l nf 1 guard 0 topc 1 botc 1 {*}$vias]
        set xd [expr {$xc - $strip}]
        set xs [expr {$xc + $strip}]

        # The lower gate contact is left alone, so it is grown to the metal 1 minimum area.
        set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
        draw metal1 [expr {$xc - $pad}] [expr {$bottom - $gate_low - 0.36}] [expr {$xc + $pad}] [expr {$bottom - $gate_low}]

        # drain riser
        if {$narrow} {
            strip_via $xd [expr {$bottom + 0.08}] [expr {$top - 0.08}]
            draw metal2 [expr {$xd - 0.17}] [expr {$bottom + 0.03}] [expr {$xd + 0.13}] [expr {$top + 0.5}]
            draw via2 [expr {$xd - 0.17}] [expr {$top + 0.08}] [expr {$xd + 0.17}] [expr {$top + 0.45}]
            riser_start $drain $xd [expr {$top - 0.02}]
        } else {
            set y1 [expr {$yc + 0.15}]
            set y2 [expr {$top - 0.12}]
            draw metal2 [expr {$xd - 0.3}] $y1 [expr {$xd + 0.3}] $y2
            strip_via $xd $y1 $y2
            draw via2 [expr {$xd - 0.17}] $y1 [expr {$xd + 0.17}] $y2
            riser_start $drain $xd [expr {$y1 - 0.1}]
        }

        # source
        if {$narrow} {
            set source_span [list [expr {$bottom + 0.08}] [expr {$top - 0.08}]]
        } else {
            set source_span [list [expr {$bottom + 0.12}] [expr {$yc - 0.15}]]
        }
        lassign $source_span y1 y2
        if {$source eq $rail} {
            strip_via $xs $y1 $y2
            draw metal2 [expr {$xs - 0.13}] -0.2 [expr {$xs + 0.17}] [expr {$y2 + 0.05}]
            draw via1 [expr {$xs - 0.13}] -0.13 [expr {$xs + 0.13}] 0.13
        } elseif {$source_risers} {
            draw metal2 [expr {$xs - 0.3}] $y1 [expr {$xs + 0.3}] $y2
            strip_via $xs $y1 $y2
            draw via2 [expr {$xs - 0.17}] $y1 [expr {$xs + 0.17}] $y2
            riser_start $source $xs [expr {$y1 - 0.1}]
        } else {
            set source_of($index) $source
            set source_x($index) $xs
        }
        incr index
    }

    # SOURCE BARS
    set lanes_right [expr {$dummies ? $last_x : [lindex $real_centres end] + $strip + 1.0}]
    set right_edge [expr {$last_x + $half_diff + 0.2}]
    if {[llength $bar_nets] > 0} {
        set low [expr {$top - $widest + 0.12}]
        set high [expr {$top - $widest / 2.0 - 0.15}]
        set count [llength $bar_nets]
        set height [expr {($high - $low - 0.25 * ($count - 1)) / $count}]
        if {$height < 0.4} {
            error "$name: no room for $count source bars"
        }
        set k 0
        foreach net $bar_nets {
            set y1 [expr {$low + $k * ($height + 0.25)}]
            set y2 [expr {$y1 + $height}]
            set lane [expr {$lanes_right + $k * 1.0}]
            set bar_left $lane
            foreach index [array names source_of] {
                if {$source_of($index) ne $net} {
                    continue
                }
                set xs $source_x($index)
                strip_via $xs [expr {$y1 + 0.07}] [expr {$y2 - 0.07}]
                set bar_left [expr {min($bar_left, $xs)}]
            }
            set lanes [list $lane]
            if {$dummies && $count == 1} {
                lappend lanes [expr {[lindex $centres 0] - 1.0}]
                set bar_left [expr {[lindex $centres 0] - 1.0}]
            }
            draw metal2 [expr {$bar_left - 0.3}] $y1 [expr {$lane + 0.3}] $y2
            foreach xl $lanes {
                draw via2 [expr {$xl - 0.17}] [expr {$y1 + 0.03}] [expr {$xl + 0.17}] [expr {$y2 - 0.03}]
                riser_start $net $xl [expr {$y1 - 0.07}]
            }
            set right_edge [expr {max($right_edge, $lane + 0.3)}]
            incr k
        }
    }

    # GATE
    lassign $gate_bar g1 g2
    set first [lindex $real_centres 0]
    set last [lindex $real_centres end]
    if {$dummies} {
        set xg [lindex $centres 0]
        draw metal1 [expr {$first - $pad_half}] $g1 [expr {$last + $pad_half}] $g2
        draw via1 [expr {$first - 0.13}] [expr {$g1 + 0.03}] [expr {$first + 0.13}] [expr {$g2 - 0.03}]
        draw metal2 [expr {$xg - 0.3}] $g1 [expr {$first + 0.15}] $g2
        draw via2 [expr {$xg - 0.17}] [expr {$g1 + 0.03}] [expr {$xg + 0.17}] [expr {$g2 - 0.03}]
    } else {
        set xg [expr {$first - $strip - 1.0}]
        draw metal1 [expr {$xg - 0.3}] $g1 [expr {$last + $pad_half}] $g2
        stack_m1_m3 $xg $g1 $g2
    }
    riser_start $gate $xg [expr {$g1 - 0.07}]

    set left_edge [expr {min($x0, [lindex $centres 0] - $half_diff - 0.2)}]
    return [list $left_edge $right_edge [expr {$g2 + 0.3}]]
}

load lna_bias

# PMOS SECTION
# The beta multiplier's PMOS and every reference copy are fingers of one row under pgate.
set mirror_names {Mp1 Mp2 Mtailref Msinkref Mcsref Mvxref}
set feed_names {Mfeedref Mfeed}
set x 1.0
set section_top 0
set pmos_left $x
set x [expr {$x + 1.5}]
foreach group [list \
        [list head Mhead enb [finger_order {Mhead}] {}] \
        [list enable_p Minvp en [finger_order {Minvp Mpoff}] {}] \
        [list clamp Mclamp cs_drain [finger_order {Mclamp}] {}] \
        [list mirror Mp1 pgate [finger_order $mirror_names] {dummies}] \
        [list feed Mfeedref net1 [finger_order $feed_names] {dummies}] \
        [list pull Mpull enb [finger_order {Mpull}] {}]] {
    lassign $group name template gate entries options
    lassign [draw_group $name $x [finger $template model] [finger $template l] $gate vdd $entries $options] \
        left right group_top
    set x [expr {$right + $group_gap}]
    set section_top [expr {max($section_top, $group_top)}]
}
set pmos_right [expr {$x + 0.5}]
tap_strip n $pmos_left $pmos_right 0.0
draw nwell [expr {$pmos_left - 0.6}] -0.8 [expr {$pmos_right + 0.6}] [expr {$section_top + 0.6}]

# NMOS SECTION
set nmos_left [expr {$pmos_right + 3.0}]
set x [expr {$nmos_left + 1.5}]
# Msense only senses the start-up's release, so it stands at the end of the row next to Mstart
# rather than among the matched fingers.
set ngate_order [list Msense {*}[finger_order {Mbeta1 Mbeta4 Mcsrefsink Mcsbias}]]
foreach group [list \
        [list pulls Mkoff enb [finger_order {Mkoff Mnoff Mtoff Msoff Mcoff Mgoff}] {}] \
        [list start Mstart kick [finger_order {Mstart}] {}] \
        [list ngate Mbeta1 ngate $ngate_order {dummies source_risers}] \
        [list tail_unit Mtailunit vbtail [finger_order {Mtailunit}] {}] \
        [list sink_unit Msinkunit vbsf [finger_order {Msinkunit}] {}] \
        [list enable_n Minvn en [finger_order {Minvn}] {}] \
        [list cg_copy Mcgcopy vbcg [finger_order {Mcgcopy}] {}] \
        [list cs_copy Mcscopy vbcs [finger_order {Mcscopy}] {dummies}]] {
    lassign $group name template gate entries options
    lassign [draw_group $name $x [finger $template model] [finger $template l] $gate vss $entries $options] \
        left right group_top
    set x [expr {$right + $group_gap}]
    set section_top [expr {max($section_top, $group_top)}]
}
set nmos_right [expr {$x + 0.5}]
tap_strip p $nmos_left $nmos_right 0.0

# rail ties at both ends of each section
foreach {net x_tie} [list vdd [expr {$pmos_left + 0.6}] vdd [expr {$pmos_right - 0.6}] \
        vss [expr {$nmos_left + 0.6}] vss [expr {$nmos_right - 0.6}]] {
    stack_m1_m3 $x_tie -0.17 0.17
    riser_start $net $x_tie -0.3
}

# CHANNEL
# Metal 2 buses, one a net, each drawn over the span of its own connections once they are known.
# The nets that the capacitors and resistors reach from above are the highest, so their drops never
# cross a riser from the rows below. Mpull charges kick with about 1 uA, so every femtofarad on it
# delays the start-up: its bus is the lowest and shortest, with Mpull, Mkoff, Mstart and Msense
# side by side, and away from enb, whose fall at the en edge would couple it down.
set bus_order {kick beta_src vbcg cs_drain net1 ngate enb en vdd pgate vbsf vbtail vbcs vdd_sw vss}
set y [expr {$section_top + 1.0}]
foreach net $bus_order {
    set height [expr {$net in {vdd vss} ? 1.2 : $net in {vbcs vbtail vbsf} ? 1.0 : 0.7}]
    set buses($net) [list $y [expr {$y + $height}]]
    set y [expr {$y + $height + 0.5}]
}
set channel_top $y

proc bus_reach {net x} {
    global bus_span
    if {[info exists bus_span($net)]} {
        lassign $bus_span($net) low high
        set bus_span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set bus_span($net) [list $x $x]
    }
}
set ports {vdd vss en vbcg vbtail vbcs vbsf}
foreach net $ports {
    bus_reach $net 0.0
}

# RESISTORS
# Each reference resistor stands right above the riser of its own source node, which runs straight
# up through the channel to the lower end pad. Rbeta takes the rightmost riser of Mbeta4.
set resistor_base [expr {$channel_top + 1.5}]
foreach name {Rbeta Rtaildeg Rsinkdeg Rvx Rcsload} {
    lassign [nodes_of $name] end_a end_b
    set signal [expr {$end_a in {vss vdd_sw} ? $end_b : $end_a}]
    set far [expr {$signal eq $end_a ? $end_b : $end_a}]
    set lane_x ""
    foreach strap $straps {
        lassign $strap net xs ys
        if {$net eq $signal && ($lane_x eq "" || $xs > $lane_x)} {
            set lane_x $xs
        }
    }
    if {$lane_x eq ""} {
        error "$name: no riser on $signal"
    }
    set resistor_x($name) $lane_x
    set resistor_ends($name) [list $signal $far]
}
set placed_x {}
foreach name [array names resistor_x] {
    foreach other $placed_x {
        if {abs($resistor_x($name) - $other) < 4.2} {
            error "$name stands too close to another resistor"
        }
    }
    lappend placed_x $resistor_x($name)
}

foreach name [array names resistor_x] {
    lassign $resistor_ends($name) signal far
    set w [size_of $devices $name w]
    set l [size_of $devices $name l]
    set x $resistor_x($name)
    set y [expr {$resistor_base + 2.9 + $l / 2.0}]
    lassign [resistor [string tolower $name] $x $y $w $l] pad_low pad_high
    stack_m1_m3 $x [expr {$pad_low - 0.6}] [expr {$pad_low + 0.6}]
    set reach($signal,$x) [expr {$pad_low + 0.75}]

    # far end down the right side of the ring to its bus, the ring tied on the way
    set side [ring_side $x $w 1]
    lassign $buses($far) y1 y2
    stack_m1_m3 $x [expr {$pad_high - 0.6}] [expr {$pad_high + 0.6}]
    draw metal3 [expr {$x - 0.3}] [expr {$pad_high - 0.75}] [expr {$side + 0.3}] [expr {$pad_high + 0.75}]
    claim $far [expr {$side - 0.3}] [expr {$side + 0.3}] $y1 [expr {$pad_high + 0.75}]
    draw metal3 [expr {$side - 0.3}] $y1 [expr {$side + 0.3}] [expr {$pad_high + 0.75}]
    draw via2 [expr {$side - 0.17}] [expr {$y1 + 0.1}] [expr {$side + 0.17}] [expr {$y2 - 0.1}]
    bus_reach $far $side
    if {$far eq "vss"} {
        ring_to_metal3 $side $y $side
    } else {
        set other_side [ring_side $x $w -1]
        lassign $buses(vss) v1 v2
        ring_to_metal3 $other_side $pad_low $other_side
        claim vss [expr {$other_side - 0.3}] [expr {$other_side + 0.3}] $v1 [expr {$pad_low + 0.75}]
        draw metal3 [expr {$other_side - 0.3}] $v1 [expr {$other_side + 0.3}] [expr {$pad_low + 0.75}]
        draw via2 [expr {$other_side - 0.17}] [expr {$v1 + 0.1}] [expr {$other_side + 0.17}] [expr {$v2 - 0.1}]
        bus_reach vss $other_side
    }
}

# RISERS
foreach strap $straps {
    lassign $strap net xs ys
    set high ""
    if {[info exists buses($net)]} {
        lassign $buses($net) y1 y2
        set high $y2
        draw via2 [expr {$xs - 0.17}] [expr {$y1 + 0.1}] [expr {$xs + 0.17}] [expr {$y2 - 0.1}]
        bus_reach $net $xs
    }
    if {[info exists reach($net,$xs)]} {
        set high [expr {$high eq "" ? $reach($net,$xs) : max($high, $reach($net,$xs))}]
    }
    if {$high eq ""} {
        error "$net at x $xs has neither a bus nor a resistor"
    }
    claim $net [expr {$xs - 0.3}] [expr {$xs + 0.3}] $ys $high
    draw metal3 [expr {$xs - 0.3}] $ys [expr {$xs + 0.3}] $high
}

# CAPACITORS
# In a row over the PMOS section. Each bottom plate drops on metal 3 to the vss bus at its left
# edge; each top plate comes down on metal 4 to a pad on its bus, where the riser register finds room.
set cap_x [expr {$pmos_left + 1.0}]
set cap_bottom [expr {$channel_top + 1.5}]
set resistor_left [expr {[tcl::mathfunc::min {*}$placed_x] - 3.0}]
foreach name {Ccs Csink Ctail} {
    set w [size_of $devices $name w]
    set l [size_of $devices $name l]
    lassign [plate_nets lna_bias $name] top_net bottom_net
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$l / 2.0 + 0.2}]
    set xc [expr {$cap_x + $half_x}]
    set yc [expr {$cap_bottom + $half_y}]
    if {$xc + $half_x > $resistor_left} {
        error "$name runs into the resistors"
    }
    place sky130_fd_pr__cap_mim_m3_1 [string tolower $name] $xc $yc [list w $w l $l wmax $w lmax $l]

    set xv [expr {$xc - $half_x + 1.2}]
    lassign $buses($bottom_net) y1 y2
    claim $bottom_net [expr {$xv - 1.0}] [expr {$xv + 1.0}] $y1 [expr {$cap_bottom + 0.5}]
    draw metal3 [expr {$xv - 1.0}] $y1 [expr {$xv + 1.0}] [expr {$cap_bottom + 0.5}]
    draw via2 [expr {$xv - 0.8}] [expr {$y1 + 0.1}] [expr {$xv + 0.8}] [expr {$y2 - 0.1}]
    bus_reach $bottom_net [expr {$xv - 0.8}]
    bus_reach $bottom_net [expr {$xv + 0.8}]

    lassign $buses($top_net) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xt ""
    for {set candidate [expr {$xv + 2.2}]} {$candidate < $xc + $w / 2.0 - 1.5} {set candidate [expr {$candidate + 0.25}]} {
        if {[clear_of $top_net [expr {$candidate - 0.6}] [expr {$candidate + 0.6}] [expr {$ym - 0.6}] [expr {$ym + 0.6}]]} {
            set xt $candidate
            break
        }
    }
    if {$xt eq ""} {
        error "$name: no room for the top plate drop"
    }
    claim $top_net [expr {$xt - 0.6}] [expr {$xt + 0.6}] [expr {$ym - 0.6}] [expr {$ym + 0.6}]
    draw metal4 [expr {$xt - 0.6}] [expr {$ym - 0.6}] [expr {$xt + 0.6}] [expr {$yc - $l / 2.0 + 0.695}]
    stack_m2_m4 $xt $ym
    bus_reach $top_net [expr {$xt - 0.6}]
    bus_reach $top_net [expr {$xt + 0.6}]
    set cap_x [expr {$xc + $half_x + 2.0}]
}

# BUSES AND PORTS
foreach net $bus_order {
    lassign $bus_span($net) low high
    bus [expr {max($low - 0.6, 0.0)}] [expr {$high + 0.6}] {*}$buses($net)
}
foreach net $ports {
    lassign $buses($net) y1 y2
    pin $net 0.0 $y1 1.0 $y2
}

select top cell
set bounds [box values]
puts [format "lna_bias: %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write lna_bias.gds
quit -noprompt
