source [file join [file dirname [file normalize [info script]]] common.tcl]

# SIZING
set devices [schematic_devices lna_tail]
set finger_w [size_of $devices Mtail w]
set finger_l [size_of $devices Mtail l]
set tail_fingers [size_of $devices Mtail count]
set tail_per_row [expr {($tail_fingers + 1) / 2}]
foreach name {Rdeg Rfilter Rgate} {
    set res_w($name) [size_of $devices $name w]
    set res_l($name) [size_of $devices $name l]
}
foreach name {Cfilter Cgate} {
    set cap_w($name) [size_of $devices $name w]
    set cap_l($name) [size_of $devices $name l]
}

# MIM UNIT
# Offsets from the centre of the kit's cap_mim_m3_1 cell: the metal 3 bottom plate, and the metal 4
# top plate, which stops short of the bottom plate's own metal 4 pick-up down the right edge.
proc plate {name key} {
    global cap_w cap_l
    switch $key {
        half_x {return [expr {$cap_w($name) / 2.0 + 0.93}]}
        half_y {return [expr {$cap_l($name) / 2.0 + 0.2}]}
        top_left {return [expr {$cap_w($name) / 2.0 + 0.535}]}
        top_right {return [expr {$cap_w($name) / 2.0 - 0.925}]}
        top_half_y {return [expr {$cap_l($name) / 2.0 - 0.195}]}
    }
}

load lna_tail

# IN BUS AND TAIL
set in_bus [list 0.0 1.2]
set column_base 2.2
set x_column 5.5
set tail_column [mos_column tail sky130_fd_pr__nfet_01v8 $tail_fingers $tail_per_row $finger_w $finger_l \
    $x_column $column_base {d in g tail_gate s tail_src b vss} {s d s d g b}]
lassign $tail_column tail_straps tail_left tail_right tail_bottom tail_top

# RDEG
# Rdeg sits between the vss and tail_src buses, so each end pad drops straight onto its bus.
set rdeg_x [expr {$tail_right + 1.0 + $res_w(Rdeg) / 2.0 + 0.65}]
set rdeg_y [expr {$tail_top + 1.0 + $res_l(Rdeg) / 2.0 + 1.85}]
lassign [resistor rdeg $rdeg_x $rdeg_y $res_w(Rdeg) $res_l(Rdeg)] rdeg_low rdeg_high
set vss_bus [list [expr {$rdeg_y - $res_l(Rdeg) / 2.0 - 1.85}] [expr {$rdeg_y - $res_l(Rdeg) / 2.0 - 0.2}]]
set src_bus [list [expr {$rdeg_y + $res_l(Rdeg) / 2.0 + 0.2}] [expr {$rdeg_y + $res_l(Rdeg) / 2.0 + 1.85}]]
set gate_bus [list [expr {[lindex $src_bus 1] + 0.8}] [expr {[lindex $src_bus 1] + 2.0}]]
foreach yp [list [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}] \
        [expr {([lindex $src_bus 0] + [lindex $src_bus 1]) / 2.0}]] {
    set half [expr {$res_w(Rdeg) / 2.0 - 0.3}]
    draw via1 [expr {$rdeg_x - $half}] [expr {$yp - 0.6}] [expr {$rdeg_x + $half}] [expr {$yp + 0.6}]
}
set ring_x [ring_side $rdeg_x $res_w(Rdeg) -1]
set vss_middle [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}]
draw viali [expr {$ring_x - 0.085}] [expr {$vss_middle - 0.6}] [expr {$ring_x + 0.085}] [expr {$vss_middle + 0.6}]
draw metal1 [expr {$ring_x - 0.2}] [expr {$vss_middle - 0.7}] [expr {$ring_x + 0.2}] [expr {$vss_middle + 0.7}]
draw via1 [expr {$ring_x - 0.15}] [expr {$vss_middle - 0.6}] [expr {$ring_x + 0.15}] [expr {$vss_middle + 0.6}]
set rdeg_right [expr {$rdeg_x + $res_w(Rdeg) / 2.0 + 0.65}]

# CAPACITORS
# Both bottom plates are on vss. Cgate is flipped so that its top plate faces Rgate.
set cap_gap 2.0
set cap_bottom [expr {[lindex $gate_bus 1] + 1.2}]
set cfilter_x [expr {3.5 + [plate Cfilter half_x]}]
set cfilter_y [expr {$cap_bottom + [plate Cfilter half_y]}]
place sky130_fd_pr__cap_mim_m3_1 cfilter $cfilter_x $cfilter_y \
    [list w $cap_w(Cfilter) l $cap_l(Cfilter) wmax $cap_w(Cfilter) lmax $cap_l(Cfilter)]
set cgate_x [expr {$cfilter_x + [plate Cfilter half_x] + $cap_gap + [plate Cgate half_x]}]
set cgate_y [expr {$cap_bottom + [plate Cgate half_y]}]
place sky130_fd_pr__cap_mim_m3_1 cgate $cgate_x $cgate_y \
    [list w $cap_w(Cgate) l $cap_l(Cgate) wmax $cap_w(Cgate) lmax $cap_l(Cgate)]
select cell cgate
sideways
puts "CGATE [box values]"
select clear
set cgate_right [expr {$cgate_x + [plate Cgate half_x]}]
set bridge_y [expr {min($cfilter_y, $cgate_y)}]
draw metal3 [expr {$cfilter_x + [plate Cfilter half_x] - 0.2}] [expr {$bridge_y - 2.0}] \
    [expr {$cgate_x - [plate Cgate half_x] + 0.2}] [expr {$bridge_y + 2.0}]

# bottom plates down to the vss bus, right of Rdeg
set plate_stub [expr {$rdeg_right + 1.0}]
draw metal3 [expr {$plate_stub - 0.6}] [lindex $vss_bus 0] [expr {$plate_stub + 0.6}] [expr {$cap_bottom + 0.5}]
draw via2 [expr {$plate_stub - 0.4}] [expr {[lindex $vss_bus 0] + 0.1}] \
    [expr {$plate_stub + 0.4}] [expr {[lindex $vss_bus 1] - 0.1}]

# Cfilter's top plate down to the gate bus, left of the tail column
set gate_stub [expr {$cfilter_x - [plate Cfilter top_left] + 0.8}]
set gate_middle [expr {([lindex $gate_bus 0] + [lindex $gate_bus 1]) / 2.0}]
draw metal4 [expr {$gate_stub - 0.6}] [expr {$gate_middle - 0.6}] [expr {$gate_stub + 0.6}] \
    [expr {$cfilter_y - [plate Cfilter top_half_y] + 0.5}]
stack_m2_m4 $gate_stub $gate_middle

# RFILTER
# Rfilter runs up the left edge from the gate bus to the vbtail pin.
set rfilter_x [expr {$res_w(Rfilter) / 2.0 + 0.8}]
set rfilter_y [expr {$gate_middle + 1.025 + $res_l(Rfilter) / 2.0}]
lassign [resistor rfilter $rfilter_x $rfilter_y $res_w(Rfilter) $res_l(Rfilter)] rfilter_low rfilter_high
pad_via $rfilter_x $rfilter_low $res_w(Rfilter)
pad_via $rfilter_x $rfilter_high $res_w(Rfilter)
ring_to_metal3 [ring_side $rfilter_x $res_w(Rfilter) 1] $cfilter_y [expr {$cfilter_x - [plate Cfilter half_x] + 0.2}]

# RGATE
# Rgate stands right of Cgate. Its lower pad takes Cgate's top plate on a metal 4 stub (g1), its
# upper pad is vbcg.
set rgate_x [expr {$cgate_right + 1.0 + $res_w(Rgate) / 2.0 + 0.65}]
set rgate_y [expr {$cgate_y + 1.025 + $res_l(Rgate) / 2.0}]
lassign [resistor rgate $rgate_x $rgate_y $res_w(Rgate) $res_l(Rgate)] rgate_low rgate_high
pad_via $rgate_x $rgate_low $res_w(Rgate)
pad_via $rgate_x $rgate_high $res_w(Rgate)
draw metal4 [expr {$cgate_x + [plate Cgate top_left] - 0.5}] [expr {$rgate_low - 0.6}] \
    [expr {$rgate_x + 0.6}] [expr {$rgate_low + 0.6}]
stack_m2_m4 $rgate_x $rgate_low
set tie_y [expr {$rgate_high + 0.9}]
ring_to_metal3 [ring_side $rgate_x $res_w(Rgate) -1] $tie_y [expr {$cgate_right - 0.2}]

# BUSES AND STRAPS
set bus_left $tail_left
bus $bus_left $tail_right {*}$in_bus
bus $bus_left [expr {$plate_stub + 0.6}] {*}$vss_bus
bus $bus_left [expr {$rdeg_x + $res_w(Rdeg) / 2.0 - 0.05}] {*}$src_bus
bus [expr {$rfilter_x - $res_w(Rfilter) / 2.0 + 0.05}] $tail_right {*}$gate_bus

array set strap_bus [list in $in_bus tail_src $src_bus tail_gate $gate_bus vss $vss_bus]
foreach strap $tail_straps {
    lassign $strap net role xs
    strap_to_bus $xs $tail_bottom $tail_top $strap_bus($net)
}

# PORTS
# vdd has no device here and is only a labelled piece of metal 2.
set pad_w [expr {$res_w(Rgate) / 2.0 - 0.05}]
draw metal2 [expr {$rgate_x - $pad_w}] [expr {$rgate_low - 0.6}] [expr {$rgate_x + $pad_w + 2.0}] [expr {$rgate_low + 0.6}]
draw metal2 [expr {$rgate_x - $pad_w}] [expr {$rgate_high - 0.6}] [expr {$rgate_x + $pad_w + 2.0}] [expr {$rgate_high + 0.6}]
set rf_w [expr {$res_w(Rfilter) / 2.0 - 0.05}]
draw metal2 [expr {$rfilter_x - $rf_w}] [expr {$rfilter_high - 0.6}] [expr {$rfilter_x + $rf_w}] [expr {$rfilter_high + 2.2}]

pin in $bus_left [lindex $in_bus 0] [expr {$bus_left + 1.0}] [lindex $in_bus 1]
pin vss $bus_left [lindex $vss_bus 0] [expr {$bus_left + 1.0}] [lindex $vss_bus 1]
draw metal2 [expr {$plate_stub + 2.0}] [lindex $in_bus 0] [expr {$plate_stub + 3.0}] [lindex $in_bus 1]
pin vdd [expr {$plate_stub + 2.0}] [lindex $in_bus 0] [expr {$plate_stub + 3.0}] [lindex $in_bus 1]
pin g1 [expr {$rgate_x + $pad_w + 0.8}] [expr {$rgate_low - 0.5}] [expr {$rgate_x + $pad_w + 1.8}] [expr {$rgate_low + 0.5}]
pin vbcg [expr {$rgate_x + $pad_w + 0.8}] [expr {$rgate_high - 0.5}] [expr {$rgate_x + $pad_w + 1.8}] [expr {$rgate_high + 0.5}]
pin vbtail [expr {$rfilter_x - $rf_w}] [expr {$rfilter_high + 1.0}] [expr {$rfilter_x + $rf_w}] [expr {$rfilter_high + 2.0}]

select top cell
set bounds [box values]
puts [format "lna_tail: %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write lna_tail.gds
quit -noprompt
