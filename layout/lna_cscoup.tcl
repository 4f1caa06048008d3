source [file join [file dirname [file normalize [info script]]] common.tcl]

# SIZING
set devices [schematic_devices lna_cscoup]
set cap_w [size_of $devices CC w]
set cap_l [size_of $devices CC l]
set cap_units [expr {[size_of $devices CC count] * [size_of $devices CC mf]}]
lassign [plate_nets lna_cscoup CC] top_net bottom_net
set rb_w [size_of $devices RB w]
set rb_l [size_of $devices RB l]

# MIM UNIT
# Offsets from the centre of the kit's cap_mim_m3_1 cell. The bottom plate reaches the edge of the
# cell, and its own metal 4 pick-up runs down the right edge, clear of every top-plate wire below.
set plate_half_x [expr {$cap_w / 2.0 + 0.93}]
set plate_half_y [expr {$cap_l / 2.0 + 0.2}]
set top_left [expr {$cap_w / 2.0 + 0.535}]
set top_right [expr {$cap_w / 2.0 - 0.925}]
set top_half_y [expr {$cap_l / 2.0 - 0.195}]

# FLOOR PLAN
set gap 2.0                        ;# between the metal 3 plates
set columns [expr {int(ceil(sqrt($cap_units)))}]
set rows [expr {($cap_units + $columns - 1) / $columns}]
set pitch_x [expr {2 * $plate_half_x + $gap}]
set pitch_y [expr {2 * $plate_half_y + $gap}]
set x0 [expr {$plate_half_x}]
set y0 [expr {$plate_half_y + 4.0}]
set array_right [expr {$x0 + ($columns - 1) * $pitch_x + $plate_half_x}]

load lna_cscoup

# CC ARRAY
for {set unit 0} {$unit < $cap_units} {incr unit} {
    set column [expr {$unit % $columns}]
    set row [expr {$unit / $columns}]
    set xc($unit) [expr {$x0 + $column * $pitch_x}]
    set yc($unit) [expr {$y0 + $row * $pitch_y}]
    set at($column,$row) $unit
    place sky130_fd_pr__cap_mim_m3_1 cc_$unit $xc($unit) $yc($unit) \
        [list w $cap_w l $cap_l wmax $cap_w lmax $cap_l]
}

# bottom plates, along each row and up the first column
set bridge 4.0
foreach key [array names at] {
    lassign [split $key ,] column row
    set unit $at($key)
    if {[info exists at([expr {$column + 1}],$row)]} {
        draw metal3 [expr {$xc($unit) + $plate_half_x}] [expr {$yc($unit) - $bridge / 2.0}] \
            [expr {$xc($unit) + $plate_half_x + $gap}] [expr {$yc($unit) + $bridge / 2.0}]
    }
    if {$column == 0 && [info exists at(0,[expr {$row + 1}])]} {
        draw metal3 [expr {$xc($unit) - $bridge / 2.0}] [expr {$yc($unit) + $plate_half_y}] \
            [expr {$xc($unit) + $bridge / 2.0}] [expr {$yc($unit) + $plate_half_y + $gap}]
    }
}

# Top plates meet on metal 4 bands in the gaps between rows, with a lone row's band above it. The
# bands stop short of the bottom plates' own metal 4 pick-ups at the right edge of each unit.
set band_half 0.45
set bands {}
if {$rows == 1} {
    lappend bands [expr {$y0 + $plate_half_y + $gap / 2.0}]
} else {
    for {set row 0} {$row < $rows - 1} {incr row} {
        lappend bands [expr {$y0 + $row * $pitch_y + $plate_half_y + $gap / 2.0}]
    }
}
foreach yb $bands {
    draw metal4 [expr {$x0 - $top_left}] [expr {$yb - $band_half}] \
        [expr {$array_right + 2.5}] [expr {$yb + $band_half}]
}
for {set unit 0} {$unit < $cap_units} {incr unit} {
    foreach yb $bands {
        if {abs($yb - $yc($unit)) > $pitch_y} {
            continue
        }
        set edge [expr {$yb > $yc($unit) ? $yc($unit) + $top_half_y - 0.5 : $yc($unit) - $top_half_y + 0.5}]
        draw metal4 [expr {$xc($unit) - $bridge / 2.0}] $edge [expr {$xc($unit) + $bridge / 2.0}] $yb
    }
}

# PLATE PICK-UPS
# The top plate comes down to metal 2 beyond the right edge of the array, the bottom plate leaves
# the last unit of the first row on metal 3.
set top_y [lindex $bands 0]
set top_x [expr {$array_right + 1.6}]
draw metal3 [expr {$top_x - 0.6}] [expr {$top_y - 0.6}] [expr {$top_x + 0.6}] [expr {$top_y + 0.6}]
draw via3 [expr {$top_x - 0.4}] [expr {$top_y - 0.4}] [expr {$top_x + 0.4}] [expr {$top_y + 0.4}]
draw via2 [expr {$top_x - 0.4}] [expr {$top_y - 0.4}] [expr {$top_x + 0.4}] [expr {$top_y + 0.4}]
set last_unit $at([expr {min($columns, $cap_units) - 1}],0)
set bottom_y $yc($last_unit)
set bottom_x [expr {$array_right + 1.6}]
draw metal3 [expr {$array_right - 0.2}] [expr {$bottom_y - 0.6}] [expr {$bottom_x + 0.6}] [expr {$bottom_y + 0.6}]
draw via2 [expr {$bottom_x - 0.4}] [expr {$bottom_y - 0.4}] [expr {$bottom_x + 0.4}] [expr {$bottom_y + 0.4}]
set pickup($top_net) [list $top_x $top_y]
set pickup($bottom_net) [list $bottom_x $bottom_y]
foreach {x y} [list $top_x $top_y $bottom_x $bottom_y] {
    draw metal2 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 2.2}] [expr {$y + 0.6}]
}

# RB
# RB stands to the right, with its lower end level with the g2 pick-up.
set rb_device [resistor_device $rb_w]
lassign $pickup(g2) g2_x g2_y
set rb_x [expr {$array_right + 6.0}]
set rb_y [expr {$g2_y + $rb_l / 2.0 + 1.0}]
place $rb_device rb $rb_x $rb_y [list w $rb_w l $rb_l guard 1]
set pad_half [expr {$rb_w / 2.0 - 0.2}]
set rb_low [expr {$rb_y - $rb_l / 2.0 - 1.0}]
set rb_high [expr {$rb_y + $rb_l / 2.0 + 1.0}]
foreach yp [list $rb_low $rb_high] {
    draw via1 [expr {$rb_x - $pad_half}] [expr {$yp - 0.6}] [expr {$rb_x + $pad_half}] [expr {$yp + 0.6}]
}
draw metal2 [expr {$g2_x - 0.6}] [expr {$g2_y - 0.6}] [expr {$rb_x + $pad_half}] [expr {$g2_y + 0.6}]

# guard ring to a vss pad on its right side
set ring_x [expr {$rb_x + $rb_w / 2.0 + 0.565}]
set tie_y $rb_y
draw viali [expr {$ring_x - 0.085}] [expr {$tie_y - 1.0}] [expr {$ring_x + 0.085}] [expr {$tie_y + 1.0}]
draw metal1 [expr {$ring_x - 0.2}] [expr {$tie_y - 1.1}] [expr {$ring_x + 0.6}] [expr {$tie_y + 1.1}]
draw via1 [expr {$ring_x - 0.15}] [expr {$tie_y - 0.9}] [expr {$ring_x + 0.5}] [expr {$tie_y + 0.9}]
draw metal2 [expr {$ring_x - 0.2}] [expr {$tie_y - 0.95}] [expr {$ring_x + 2.0}] [expr {$tie_y + 0.95}]

# PORTS
lassign $pickup(in) in_x in_y
pin in [expr {$in_x + 0.9}] [expr {$in_y - 0.5}] [expr {$in_x + 2.1}] [expr {$in_y + 0.5}]
pin g2 [expr {$g2_x + 0.9}] [expr {$g2_y - 0.5}] [expr {$g2_x + 2.1}] [expr {$g2_y + 0.5}]
draw metal2 [expr {$rb_x - $pad_half}] [expr {$rb_high - 0.6}] [expr {$rb_x + $pad_half}] [expr {$rb_high + 2.2}]
pin vbcs [expr {$rb_x - $pad_half}] [expr {$rb_high + 1.0}] [expr {$rb_x + $pad_half}] [expr {$rb_high + 2.0}]
pin vss [expr {$ring_x + 0.8}] [expr {$tie_y - 0.5}] [expr {$ring_x + 1.8}] [expr {$tie_y + 0.5}]

select top cell
set bounds [box values]
puts [format "lna_cscoup: %.2f x %.2f um, top plate on %s" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] $top_net]
gds write lna_cscoup.gds
quit -noprompt
