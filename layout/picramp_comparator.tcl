# picramp comparator core layout, sky130A

# Device sizes (um) and finger counts a side
set pair_w 3.48
set pair_l 1.5
set pair_fingers 2
set pair_device sky130_fd_pr__pfet_01v8_lvt
set mirror_w 14.78
set mirror_l 1.22
set mirror_fingers 2
set tail_w 4.0
set tail_l 1.0
set tail_units 8
set load_w 4.0
set load_l 1.0
set load_units 3
set shift_w 4.0
set shift_l 1.0
set gain_w 10.08
set gain_l 1.51
set gain_fingers 2
set cload_side 4.18
set cin_side 9.85
set cramp_side 9.72
set bypass_side 8.0
set shift_res_w 0.35
set shift_res_l 50
set shift_res_segments 4

set pix_nw 1.0
set pix_nl 0.15
set pix_pw 2.0
set pix_pl 0.35
set cal_w 1.0
set cal_l 0.15
set gnd_w 1.0
set gnd_l 0.15
set az_w 0.42
set az_l 0.15
set driver_nw 0.42
set driver_pw 0.84
set driver_l 0.15
set out_nw 0.42
set out_pw 0.84
set out_l 0.5

# Gap between the Cin and Cramp plates
set cap_gap 1.0

set cell picramp_comparator
set out_dir build/layout

# Size checks
# Three buses cross every pair and mirror finger, so a finger must be wide enough for three via rows.
set mirror_fw [expr {$mirror_w / $mirror_fingers}]
set gain_fw [expr {$gain_w / $gain_fingers}]
foreach {label width} [list pair $pair_w mirror $mirror_fw gain $gain_fw tail $tail_w load $load_w shift $shift_w] {
    if {$width < 1.36} {
        error "$label finger width $width um is below the 1.36 um that three bus rows need"
    }
}
if {$pair_fingers % 2 || $mirror_fingers % 2 || $gain_fingers < 1} {
    error "pair and mirror need an even finger count a side"
}
if {$shift_res_segments % 2} {
    error "the level shift needs an even segment count a side"
}

# Units
proc i {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [i $left] [i $bottom] [i $right] [i $top]
    paint $layer
}

# Wires run half their width past both end points, so corners close
proc hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias, with the extra enclosure along dir (h or v) on each metal; centres snap to the 5 nm grid
proc pad {layer x y half_x half_y} {
    set cx [i $x]
    set cy [i $y]
    set hx [i $half_x]
    set hy [i $half_y]
    box values [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
    paint $layer
}

proc via1 {x y {m1dir v} {m2dir h}} {
    pad via1 $x $y 0.13 0.13
    if {$m1dir eq "v"} {pad m1 $x $y 0.13 0.18} else {pad m1 $x $y 0.18 0.13}
    if {$m2dir eq "v"} {pad m2 $x $y 0.13 0.18} else {pad m2 $x $y 0.18 0.13}
}

proc via2 {x y {m2dir h}} {
    pad via2 $x $y 0.14 0.14
    if {$m2dir eq "v"} {pad m2 $x $y 0.14 0.19} else {pad m2 $x $y 0.19 0.14}
    pad m3 $x $y 0.2 0.2
}

proc via3 {x y} {
    pad via3 $x $y 0.16 0.16
    pad m3 $x $y 0.21 0.21
    pad m4 $x $y 0.2 0.2
}

# m1 up to m3 at one point
proc stack {x y {m1dir v}} {
    via1 $x $y $m1dir v
    via2 $x $y v
}

# Substrate and well taps: diffusion, contacts, local interconnect and a met1 rail
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Contact onto a guard ring's local interconnect
proc ring_tie {x y} {
    pad li $x $y 0.2 0.165
    pad mcon $x $y 0.085 0.085
    pad m1 $x $y 0.2 0.15
}

# Generator cells, placed with their origin on (x, y)
proc place {name generator parameters x y {orient 0}} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    select clear
    select cell $name
    set def [instance list celldef]
    delete
    select clear
    getcell $def $orient child 0 0 parent [i $x] [i $y]
    identify $name
    select clear
}

# Transistors
# Each device is one finger with both gate contacts, so its origin is the gate centre.
proc device {name model w l x y} {
    global devices
    place $name $model [list w $w l $l nf 1 guard 0 topc 1 botc 1] $x $y
    if {[string match *pfet* $model]} {
        set pad [expr {$w / 2.0 + 0.32}]
    } else {
        set pad [expr {$w / 2.0 + 0.275}]
    }
    set devices($name) [list $x $y $w $l $pad]

    # Short gates leave pads under the met1 minimum area: grow them outward.
    set half_pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    if {$half_pad * 2.0 * 0.23 < 0.1} {
        rect m1 [expr {$x - $half_pad}] [expr {$y + $pad - 0.115}] [expr {$x + $half_pad}] [expr {$y + $pad + 0.2}]
        rect m1 [expr {$x - $half_pad}] [expr {$y - $pad + 0.115}] [expr {$x + $half_pad}] [expr {$y - $pad - 0.2}]
    }
}

# Terminal centres: left and right diffusion strips, top and bottom gate pads
proc pin {name term} {
    global devices
    lassign $devices($name) x y w l pad
    set strip [expr {$l / 2.0 + 0.145}]
    switch $term {
        l {return [list [expr {$x - $strip}] $y]}
        r {return [list [expr {$x + $strip}] $y]}
        t {return [list $x [expr {$y + $pad}]]}
        b {return [list $x [expr {$y - $pad}]]}
    }
}

proc px {name term} {return [lindex [pin $name $term] 0]}
proc py {name term} {return [lindex [pin $name $term] 1]}

# Via onto a strip at height y
proc strip_via {name term y} {
    via1 [px $name $term] $y v h
}

# Tie a dummy's strips and one gate pad together on met1, at the top or bottom end
proc dummy_tie {name side} {
    global devices
    lassign $devices($name) x y w l pad
    set strip [expr {$l / 2.0 + 0.145}]
    set half_pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set reach [expr {max($strip + 0.115, $half_pad)}]
    if {$side eq "t"} {
        rect m1 [expr {$x - $reach}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x + $reach}] [expr {$y + $pad + 0.115}]
    } else {
        rect m1 [expr {$x - $reach}] [expr {$y - $pad - 0.115}] [expr {$x + $reach}] [expr {$y - $w / 2.0 + 0.3}]
    }
}

# Inverter: nfet below, pfet above, gates joined between them, output on the right
proc inverter {name x nw pw l} {
    global y_dn y_dp y_vssd y_vccd inverters
    device ${name}_n sky130_fd_pr__nfet_01v8 $nw $l $x $y_dn
    device ${name}_p sky130_fd_pr__pfet_01v8 $pw $l $x $y_dp
    set half_pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    rect m1 [expr {$x - $half_pad}] [py ${name}_n t] [expr {$x + $half_pad}] [py ${name}_p b]
    set strip [expr {$l / 2.0 + 0.145}]
    set jog [expr {$strip + 0.45}]

    # output
    hwire m1 $y_dn [expr {$x + $strip}] [expr {$x + $jog}] 0.23
    hwire m1 $y_dp [expr {$x + $strip}] [expr {$x + $jog}] 0.23
    vwire m1 [expr {$x + $jog}] [expr {$y_dn - 0.115}] [expr {$y_dp + 0.115}] 0.23

    # sources to the rails
    hwire m1 $y_dn [expr {$x - $strip}] [expr {$x - $jog}] 0.23
    vwire m1 [expr {$x - $jog}] $y_vssd [expr {$y_dn + 0.115}] 0.23
    hwire m1 $y_dp [expr {$x - $strip}] [expr {$x - $jog}] 0.23
    vwire m1 [expr {$x - $jog}] [expr {$y_dp - 0.115}] $y_vccd 0.23
    set inverters($name) [list $x [expr {$x + $jog}]]
}

# Driver output up on met3, across on a met2 track and up to its target
proc route_up {name x_target y_target y_track} {
    global inverters y_mid
    lassign $inverters($name) x_in x_out
    set y_out [expr {$y_mid + 0.55}]
    stack $x_out $y_out
    vwire m3 $x_out $y_out $y_track 0.3
    if {abs($x_out - $x_target) < 1.0} {
        hwire m3 $y_track $x_out $x_target 0.4
    } else {
        via2 $x_out $y_track
        hwire m2 $y_track $x_out $x_target
        via2 $x_target $y_track
    }
    vwire m3 $x_target $y_track $y_target 0.3
}

# Port label on metal
proc port_label {name layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# Cell
cellname rename (UNNAMED) $cell
load $cell
snap internal
drc off

# Rows
set y_vssd 0.6
set y_dn 2.2
set y_dp 4.6
set y_mid [expr {($y_dn + 0.485 + $y_dp - 0.74) / 2.0}]
set y_vccd 6.5
set y_track_low 7.7
set y_track_high 8.5
set y_vssa 9.4

set mirror_pad [expr {max($mirror_fw, $gain_fw) / 2.0 + 0.275}]
set y_n [expr {$y_vssa + 0.6 + $mirror_pad + 0.9}]
set s_n [expr {min(0.6, min($mirror_fw, $gain_fw) / 2.0 - 0.18)}]
set y_az [expr {$y_vssa + 0.75}]
set y_channel [expr {$y_n + $mirror_pad + 0.75}]
set y_jog [expr {$y_channel + 1.4}]

set row_p_half [expr {max($tail_w, $load_w, $pair_w, $pix_pw) / 2.0}]
set y_p [expr {$y_jog + 0.9 + $row_p_half + 0.5}]
set s_p [expr {min(0.6, $pair_w / 2.0 - 0.18)}]
set pair_pad [expr {$pair_w / 2.0 + 0.32}]
set tail_pad [expr {max($tail_w, $load_w) / 2.0 + 0.32}]
# Gate buses sit 0.6 um beyond the pads, away from the drain buses, to keep Miller coupling off the gates.
set y_gate_a [expr {$y_p + $pair_pad + 0.6}]
set y_gate_b [expr {$y_p - $pair_pad - 0.6}]
set y_vbp [expr {max($y_p + $tail_pad, $y_gate_a + 0.9)}]
set y_vdda [expr {$y_vbp + 1.0}]

# Common-centroid order of a matched pair: a dummy, A B B A for each two fingers a side, a dummy
proc centroid_order {fingers} {
    set order {D}
    for {set k 0} {$k < $fingers / 2} {incr k} {
        lappend order A B B A
    }
    lappend order D
    return $order
}

# Finger row centred on x = 0
proc place_row {prefix model width length y pitch order} {
    set slots [llength $order]
    set names {}
    array set count {A 0 B 0 D 0}
    array set suffix {A a B b D dummy}
    for {set k 0} {$k < $slots} {incr k} {
        set x [expr {($k - ($slots - 1) / 2.0) * $pitch}]
        set kind [lindex $order $k]
        set name $prefix$suffix($kind)$count($kind)
        incr count($kind)
        device $name $model $width $length $x $y
        lappend names $name $kind
    }
    return $names
}

# Row P: tail, pair and load in one vdda well
set pair_pitch [expr {$pair_l + 1.2}]
set tail_pitch [expr {$tail_l + 1.2}]
set load_pitch [expr {$load_l + 1.2}]
set pair_order [centroid_order $pair_fingers]
set pair_slots [llength $pair_order]
set pair_names [place_row XP $pair_device $pair_w $pair_l $y_p $pair_pitch $pair_order]
set pair_edge [expr {($pair_slots - 1) / 2.0 * $pair_pitch + $pair_l / 2.0 + 0.47}]
set x_gate_a [expr {-($pair_edge + 0.8)}]
set x_gate_b [expr {$pair_edge + 0.8}]

set tail_left [expr {$tail_units / 2}]
set tail_start [expr {$pair_edge + 1.6 + $tail_l / 2.0 + 0.47}]
set tail_names {}
for {set k 0} {$k < $tail_units} {incr k} {
    if {$k < $tail_left} {
        set x [expr {-($tail_start + ($tail_left - 1 - $k) * $tail_pitch)}]
    } else {
        set x [expr {$tail_start + ($k - $tail_left) * $tail_pitch}]
    }
    device XPtail$k sky130_fd_pr__pfet_01v8 $tail_w $tail_l $x $y_p
    lappend tail_names XPtail$k
}
set tail_edge [expr {$tail_start + ($tail_units - $tail_left - 1) * $tail_pitch + $tail_l / 2.0 + 0.47}]

# Row N: mux, auto-zero switches, mirror and gain device
set gain_pitch [expr {$gain_l + 1.2}]
set mirror_order [centroid_order $mirror_fingers]
set mirror_slots [llength $mirror_order]
set mirror_pitch [expr {$mirror_l + 1.2}]
set mirror_names [place_row XN sky130_fd_pr__nfet_01v8_lvt $mirror_fw $mirror_l $y_n $mirror_pitch $mirror_order]
set mirror_edge [expr {($mirror_slots - 1) / 2.0 * $mirror_pitch + $mirror_l / 2.0 + 0.47}]

set x_az_a [expr {-($mirror_edge + 1.4)}]
set x_az_b [expr {$mirror_edge + 1.4}]
device XNaz_a sky130_fd_pr__nfet_01v8 $az_w $az_l $x_az_a $y_n
device XNaz_b sky130_fd_pr__nfet_01v8 $az_w $az_l $x_az_b $y_n

# Every piece of the stage net stays beyond Magic's 8 um coupling halo from side B's gate. The second stage
# has a gain of several thousand, so even 30 aF from stage back to gate_b closes a positive loop.
set x_gate_b_reach [expr {max($cap_gap + $cramp_side, $x_az_b + 1.0)}]
set x_stage_min [expr {$x_gate_b_reach + 8.5}]
set gain_start [expr {max($x_az_b + 2.2 + $gain_l / 2.0 + 0.47, $x_stage_min + $gain_l / 2.0 + 0.145 - $gain_pitch)}]
set gain_names {}
for {set k 0} {$k < $gain_fingers + 2} {incr k} {
    set x [expr {$gain_start + $k * $gain_pitch}]
    if {$k == 0 || $k == $gain_fingers + 1} {
        set name XNgdummy[expr {$k == 0 ? 0 : 1}]
        set kind D
    } else {
        set name XNgain[expr {$k - 1}]
        set kind G
    }
    device $name sky130_fd_pr__nfet_01v8_lvt $gain_fw $gain_l $x $y_n
    lappend gain_names $name $kind
}
set gain_edge [expr {$gain_start + ($gain_fingers + 1) * $gain_pitch + $gain_l / 2.0 + 0.47}]
set gain_active {}
foreach {name kind} $gain_names {
    if {$kind eq "G"} {lappend gain_active $name}
}

# Row P loads, right of the tail
set load_start [expr {max($tail_edge + 0.6 + $load_l / 2.0 + 0.47, $x_stage_min - $load_l / 2.0 - 0.145)}]
set load_names {}
for {set k 0} {$k < $load_units} {incr k} {
    set x [expr {$load_start + $k * $load_pitch}]
    device XPload$k sky130_fd_pr__pfet_01v8 $load_w $load_l $x $y_p
    lappend load_names XPload$k
}
set load_edge [expr {$load_start + ($load_units - 1) * $load_pitch + $load_l / 2.0 + 0.47}]

# Level shift units at the ends of row P, drains outward
set x_shift_b [expr {$load_start + ($load_units - 1) * $load_pitch + ($load_l + $shift_l) / 2.0 + 1.2}]
device XPshift_b sky130_fd_pr__pfet_01v8 $shift_w $shift_l $x_shift_b $y_p
set shift_edge [expr {$x_shift_b + $shift_l / 2.0 + 0.47}]

# Mux, left of the auto-zero switch
# The mux moves left when row P reaches past it, since the bottom node's wire runs under row P's left end
set p_row_left [expr {-($tail_start + ($tail_left - 1) * $tail_pitch) - $tail_l / 2.0 - 0.47}]
set mux_shift [expr {min(0.0, $p_row_left - 1.2 - ($x_az_a - 7.6 + 0.7))}]
set x_gnd [expr {$x_az_a - 2.4 + $mux_shift}]
set x_cal [expr {$x_gnd - 2.6}]
set x_pix [expr {$x_cal - 2.6}]
set x_ppix [expr {$x_pix - 2.0}]
device XNgnd sky130_fd_pr__nfet_01v8 $gnd_w $gnd_l $x_gnd $y_n
device XNcal sky130_fd_pr__nfet_01v8_lvt $cal_w $cal_l $x_cal $y_n
device XNpix sky130_fd_pr__nfet_01v8_lvt $pix_nw $pix_nl $x_pix $y_n
device XPpix sky130_fd_pr__pfet_01v8_lvt $pix_pw $pix_pl $x_ppix $y_p
set x_shift_a [expr {$x_ppix - ($pix_pl + $shift_l) / 2.0 - 1.2}]
device XPshift_a sky130_fd_pr__pfet_01v8 $shift_w $shift_l $x_shift_a $y_p

# Digital strip: switch drivers and the output inverter
set x_inv0 [expr {$x_ppix - 3.0}]
set driver_pitch 1.8
set k 0
foreach name {pix_n pix_p cal_n cal_p gnd_n gnd_p az_n az_p} {
    inverter $name [expr {$x_inv0 + $k * $driver_pitch}] $driver_nw $driver_pw $driver_l
    incr k
}

# Capacitors above row P, mirrored about the pair's axis, bottom edges aligned
set y_cap_bottom [expr {$y_vdda + 3.2}]
set y_cin [expr {$y_cap_bottom + $cin_side / 2.0}]
set y_cramp [expr {$y_cap_bottom + $cramp_side / 2.0}]
# The generator centres its bounding box, so the plate sits 0.73 um left of the cell origin.
set x_cin [expr {-($cap_gap + $cin_side / 2.0) - 0.73}]
set x_cramp [expr {$cap_gap + $cramp_side / 2.0 + 0.73}]
place XCin sky130_fd_pr__cap_mim_m3_1 [list w $cin_side l $cin_side] $x_cin $y_cin h
place XCramp sky130_fd_pr__cap_mim_m3_1 [list w $cramp_side l $cramp_side] $x_cramp $y_cramp
set cin_outer [expr {-($cap_gap + $cin_side + 1.66)}]
set cramp_outer [expr {$cap_gap + $cramp_side + 1.66}]

# Load capacitor right of the rows
set x_cload_plate [expr {max($gain_edge, $load_edge) + 1.5}]
set y_cload [expr {($y_n + $y_p) / 2.0}]
set x_cload [expr {$x_cload_plate + 0.2 + $cload_side / 2.0 + 0.73}]
place XCload sky130_fd_pr__cap_mim_m3_1 [list w $cload_side l $cload_side] $x_cload $y_cload
set cload_right [expr {$x_cload_plate + $cload_side + 2.06}]

# Output inverter under the gain device
set x_stage [expr {[px XNgain0 l] + 1.2}]
inverter out $x_stage $out_nw $out_pw $out_l

# Wells, taps and the digital substrate
set x_left [expr {$x_inv0 - 1.4}]
set x_right [expr {$cload_right + 0.6}]
set x_digital_right [expr {$x_stage + 1.6}]
tap p $x_left $x_digital_right $y_vssd
tap n $x_left $x_digital_right $y_vccd
rect nwell [expr {$x_left - 0.3}] [expr {$y_dp - $driver_pw / 2.0 - 0.5}] [expr {$x_digital_right + 0.3}] [expr {$y_vccd + 0.55}]
# The driver and output nfets have their bodies on vssd, so their substrate is cut from vssa's.
rect isosub [expr {$x_left - 0.3}] [expr {$y_vssd - 0.6}] [expr {$x_digital_right + 0.3}] [expr {$y_dp - $driver_pw / 2.0 - 0.8}]

tap p $x_left $cload_right $y_vssa
set x_well_left [expr {$x_shift_a - $shift_l / 2.0 - 1.2}]
set x_well_right [expr {$shift_edge + 0.5}]
tap n [expr {$x_well_left + 0.3}] [expr {$x_well_right - 0.3}] $y_vdda
rect nwell $x_well_left [expr {$y_p - $row_p_half - 0.5}] $x_well_right [expr {$y_vdda + 0.55}]

# Pair: tail, drains and gates
set pair_left [lindex $pair_names 0]
set pair_right [lindex $pair_names end-1]
set a_fingers {}
set b_fingers {}
foreach {name kind} $pair_names {
    switch $kind {
        A {lappend a_fingers $name}
        B {lappend b_fingers $name}
    }
}
set tail_first [lindex $tail_names 0]
set tail_last [lindex $tail_names [expr {$tail_units - 1}]]
for {set k 0} {$k < $tail_units} {incr k} {
    set name [lindex $tail_names $k]
    if {$k < $tail_left} {
        strip_via $name l [expr {$y_p + $s_p}]
        strip_via $name r $y_p
    } else {
        strip_via $name r [expr {$y_p + $s_p}]
        strip_via $name l $y_p
    }
}
hwire m2 [expr {$y_p + $s_p}] [px $tail_first l] [px $tail_last r]
foreach name [concat $a_fingers $b_fingers] {
    strip_via $name r [expr {$y_p + $s_p}]
}
set a_left [px [lindex $a_fingers 0] l]
set a_right [px [lindex $a_fingers end] l]
hwire m2 $y_p $a_left $a_right
foreach name $a_fingers {strip_via $name l $y_p}
set b_left [px [lindex $b_fingers 0] l]
set b_right [px [lindex $b_fingers end] l]
hwire m2 [expr {$y_p - $s_p}] $b_left $b_right
foreach name $b_fingers {strip_via $name l [expr {$y_p - $s_p}]}

hwire m2 $y_gate_a $x_gate_a $x_gate_b
foreach name $a_fingers {
    vwire m1 [px $name t] [py $name t] $y_gate_a
    via1 [px $name t] $y_gate_a v h
}
hwire m2 $y_gate_b $x_gate_a $x_gate_b
foreach name $b_fingers {
    vwire m1 [px $name b] [py $name b] $y_gate_b
    via1 [px $name b] $y_gate_b v h
}

# vdda: tail sources, pair dummies, load and shift sources
hwire m2 $y_p [px $tail_first l] [px $pair_left r]
hwire m2 $y_p [px $pair_right l] [px XPshift_b l]
foreach name [list $pair_left $pair_right] {
    strip_via $name l $y_p
    strip_via $name r $y_p
    dummy_tie $name t
    vwire m1 [px $name t] [py $name t] $y_vdda 0.5
}
foreach name $load_names {
    strip_via $name l $y_p
    strip_via $name r [expr {$y_p - $s_p}]
}
strip_via XPshift_b l $y_p
set x_stage_wire [px [lindex $gain_active 0] l]
hwire m2 [expr {$y_p - $s_p}] [expr {min($x_stage_wire, [px [lindex $load_names 0] r])}] \
    [expr {max($x_stage_wire, [px [lindex $load_names end] r])}]

# vbp: tail, load and shift gates
hwire m2 $y_vbp [px XPshift_a t] [px XPshift_b t]
foreach name [concat $tail_names $load_names XPshift_a XPshift_b] {
    if {[py $name t] < $y_vbp - 0.01} {
        vwire m1 [px $name t] [py $name t] $y_vbp 0.26
    }
    via1 [px $name t] $y_vbp h h
}

# Level shift units: side A's source and both drains
# Side A's source faces the pixel switch, so it reaches the vdda rail through a met1 tie outside the unit.
set y_shift_drain [expr {$y_vdda + 2.0}]
set y_shift_pair [expr {$y_vdda + 2.7}]
strip_via XPshift_a r $y_p
set x_shift_a_tie [expr {[px XPshift_a l] - 0.52}]
hwire m2 $y_p [px XPshift_a r] $x_shift_a_tie
via1 $x_shift_a_tie $y_p v v
vwire m1 $x_shift_a_tie $y_p $y_vdda
foreach {name term} {XPshift_a l XPshift_b r} {
    strip_via $name $term [expr {$y_p + $s_p}]
    vwire m2 [px $name $term] [expr {$y_p + $s_p}] $y_shift_drain
}

# Mirror: drains, sources and the gate bar from drain_a
set ma_fingers {}
set mb_fingers {}
foreach {name kind} $mirror_names {
    switch $kind {
        A {lappend ma_fingers $name}
        B {lappend mb_fingers $name}
    }
}
set mirror_left [lindex $mirror_names 0]
set mirror_right [lindex $mirror_names end-1]
hwire m2 [expr {$y_n + $s_n}] [px [lindex $ma_fingers 0] l] [px [lindex $ma_fingers end] l]
foreach name $ma_fingers {strip_via $name l [expr {$y_n + $s_n}]}
hwire m2 [expr {$y_n - $s_n}] [px [lindex $mb_fingers 0] l] [px [lindex $mb_fingers end] l]
foreach name $mb_fingers {strip_via $name l [expr {$y_n - $s_n}]}
hwire m2 $y_n [px $mirror_left l] [px $mirror_right r]
foreach {name kind} $mirror_names {
    strip_via $name r $y_n
    if {$kind eq "D"} {
        strip_via $name l $y_n
        dummy_tie $name b
        vwire m1 [px $name b] $y_vssa [py $name b] 0.5
    }
}
set first_active [lindex $mirror_names 2]
set last_active [lindex $mirror_names end-3]
hwire m1 [py $first_active t] [px $first_active t] [px $last_active t] 0.23
set x_diode [px [lindex $ma_fingers 0] t]
via1 $x_diode [py $first_active t] h v
vwire m2 $x_diode [py $first_active t] $y_channel

# Gain device: stage drains, vssa sources, gate bar from drain_b
set gain_first [lindex $gain_names 0]
set gain_last [lindex $gain_names end-1]
hwire m2 $y_n [px $gain_first l] [px $gain_last r]
hwire m2 [expr {$y_n + $s_n}] [px [lindex $gain_active 0] l] [px [lindex $gain_active end] l]
foreach {name kind} $gain_names {
    strip_via $name r $y_n
    if {$kind eq "D"} {
        strip_via $name l $y_n
        dummy_tie $name b
        vwire m1 [px $name b] $y_vssa [py $name b] 0.5
    } else {
        strip_via $name l [expr {$y_n + $s_n}]
    }
}
hwire m1 [py [lindex $gain_active 0] t] [px [lindex $gain_active 0] t] [px [lindex $gain_active end] t] 0.23
set x_gain_gate [px [lindex $gain_active 0] t]
via1 $x_gain_gate [py [lindex $gain_active 0] t] h v
vwire m2 $x_gain_gate [py [lindex $gain_active 0] t] $y_channel

# pair_a and pair_b between the rows
set x_pair_a [expr {$a_left + 0.6}]
set x_pair_b [expr {$b_right - 0.6}]
via2 $x_pair_a $y_p
via2 $x_pair_a [expr {$y_n + $s_n}]
vwire m3 $x_pair_a [expr {$y_n + $s_n}] $y_p 0.3
via2 $x_pair_b [expr {$y_p - $s_p}]
via2 $x_pair_b [expr {$y_n - $s_n}]
vwire m3 $x_pair_b [expr {$y_n - $s_n}] [expr {$y_p - $s_p}] 0.3

# Channel buses: drain_a and drain_b to the switches and the mirror and gain gates, pair_a and pair_b out
# gate_b's bus runs just above the channel, so pair_a's bus goes up to met4 to keep gate_b's load from side A
# close to what gate_a sees. pair_b's stays on met2, where it couples less to gate_a.
set x_az_a_via [expr {[px XNaz_a l] - 0.6}]
set x_az_b_via [expr {[px XNaz_b r] + 0.6}]
set y_pair [expr {($y_channel + $y_jog) / 2.0}]
set x_shift_riser [expr {max(-$cin_outer, $cramp_outer) + 2.5}]
set x_pair_riser [expr {$x_shift_riser + 0.8}]
hwire m1 $y_n [px XNaz_a l] $x_az_a_via 0.23
vwire m1 $x_az_a_via [expr {$y_n - 0.115}] $y_channel 0.26
via1 $x_az_a_via $y_channel v h
hwire m2 $y_channel [expr {-$x_shift_riser}] $x_diode
hwire m1 $y_n [px XNaz_b r] $x_az_b_via 0.23
vwire m1 $x_az_b_via [expr {$y_n - 0.115}] $y_channel 0.26
via1 $x_az_b_via $y_channel v h
hwire m2 $y_channel $x_az_b_via $x_gain_gate
hwire m4 $y_pair [expr {-$x_pair_riser}] $x_pair_a 0.3
via3 $x_pair_a $y_pair
via3 [expr {-$x_pair_riser}] $y_pair
hwire m2 $y_pair $x_pair_b $x_pair_riser
via2 $x_pair_b $y_pair
via2 $x_pair_riser $y_pair

# Shift risers from the channel past row P to the shift buses
foreach side {-1 1} {
    set x_drain [expr {$side * $x_shift_riser}]
    set x_pair [expr {$side * $x_pair_riser}]
    via2 $x_drain $y_channel
    vwire m3 $x_drain $y_channel $y_shift_drain 0.3
    via2 $x_drain $y_shift_drain
    vwire m3 $x_pair $y_pair $y_shift_pair 0.3
    via2 $x_pair $y_shift_pair
}

# Gate straps: capacitor top plates, pair gate buses and the auto-zero switches, mirrored
set x_gate_a_switch [expr {[px XNaz_a r] + 0.6}]
set x_gate_b_switch [expr {[px XNaz_b l] - 0.6}]
set y_strap [expr {$y_cap_bottom - 1.75}]
foreach {x_bus y_bus x_switch} [list $x_gate_a $y_gate_a $x_gate_a_switch $x_gate_b $y_gate_b $x_gate_b_switch] {
    via2 $x_bus $y_bus
    vwire m3 $x_bus $y_jog $y_strap 0.3
    via3 $x_bus $y_strap
    vwire m4 $x_bus $y_strap [expr {$y_cap_bottom + 0.8}] 0.4
    hwire m3 $y_jog $x_bus $x_switch 0.3
    vwire m3 $x_switch $y_n $y_jog 0.3
    stack $x_switch $y_n h
}
hwire m1 $y_n [px XNaz_a r] $x_gate_a_switch 0.23
hwire m1 $y_n [px XNaz_b l] $x_gate_b_switch 0.23

# az_p under row N
hwire m2 $y_az [expr {$x_az_a - 1.2}] $x_az_b
foreach name {XNaz_a XNaz_b} {
    via1 [px $name b] [py $name b] h v
    vwire m2 [px $name b] $y_az [py $name b]
}

# Stage: load drains, gain drains, Cload top plate, output inverter
via2 $x_stage_wire [expr {$y_n + $s_n}]
via2 $x_stage_wire [expr {$y_p - $s_p}]
vwire m3 $x_stage_wire $y_mid [expr {$y_p - $s_p}] 0.3
lassign $inverters(out) x_out_in x_out_out
hwire m1 $y_mid $x_out_in $x_stage_wire 0.23
stack $x_stage_wire $y_mid h
via3 $x_stage_wire $y_cload
hwire m4 $y_cload $x_stage_wire [expr {$x_cload_plate + 1.0}] 0.6

# Cload bottom plate to the vssa rail
set x_cload_tie [expr {$x_cload_plate + 0.3}]
vwire m3 $x_cload_tie $y_vssa [expr {$y_cload - $cload_side / 2.0}] 0.6
stack $x_cload_tie $y_vssa h

# Mux: bottom node, vpix and vcal
set y_bottom [expr {$y_n + 0.25}]
set y_source [expr {$y_n - 0.25}]
hwire m2 $y_bottom [px XNpix r] [px XNgnd l]
foreach {name term} {XNpix r XNcal l XNgnd l} {strip_via $name $term $y_bottom}
hwire m1 $y_n [px XNgnd r] [expr {[px XNgnd r] + 0.5}] 0.23
vwire m1 [expr {[px XNgnd r] + 0.5}] $y_vssa [expr {$y_n + 0.115}] 0.26

set x_bottom_wire [px XNpix r]
via2 $x_bottom_wire $y_bottom
set y_bottom_cap [expr {$y_cap_bottom + 0.8}]
vwire m3 $x_bottom_wire $y_bottom $y_bottom_cap 0.3
hwire m3 $y_bottom_cap $x_bottom_wire [expr {$cin_outer + 0.3}] 0.6
set y_ppix_bottom [expr {$y_p + 0.25}]
strip_via XPpix r $y_ppix_bottom
hwire m2 $y_ppix_bottom [px XPpix r] $x_bottom_wire
via2 $x_bottom_wire $y_ppix_bottom

set x_vpix_wire [expr {[px XNpix l] - 0.6}]
strip_via XNpix l $y_source
hwire m2 $y_source [px XNpix l] $x_vpix_wire
via2 $x_vpix_wire $y_source
vwire m3 $x_vpix_wire 0.0 $y_p 0.3
set y_ppix_source [expr {$y_p - 0.25}]
strip_via XPpix l $y_ppix_source
hwire m2 $y_ppix_source [px XPpix l] $x_vpix_wire
via2 $x_vpix_wire $y_ppix_source

set x_vcal_wire [expr {[px XNcal r] + 0.6}]
strip_via XNcal r $y_source
hwire m2 $y_source [px XNcal r] $x_vcal_wire
via2 $x_vcal_wire $y_source
vwire m3 $x_vcal_wire 0.0 $y_source 0.3

# Ramp, mirrored on the bottom node's wire
set x_ramp_wire [expr {-$x_bottom_wire}]
hwire m3 $y_bottom_cap [expr {$cramp_outer - 0.3}] $x_ramp_wire 0.6
set y_ramp [expr {$y_vdda + 1.0}]
vwire m3 $x_ramp_wire $y_ramp $y_bottom_cap 0.3
hwire m3 $y_ramp $x_ramp_wire $x_right 0.3

# Level shift resistors
# Both strings share one generator cell under the coupling capacitors, in ABBA order with a dummy strip at
# each edge. Side A's string enters and leaves on the left and side B's on the right, so each string runs
# half its segments either way.
set res_order [centroid_order $shift_res_segments]
set res_strips [llength $res_order]
set res_pitch [expr {$shift_res_w + 0.48}]
set res_head [expr {$shift_res_l / 2.0}]
set res_ring_x [expr {$res_head + 2.645}]
set res_ring_y [expr {($res_strips - 1) / 2.0 * $res_pitch + 0.74}]
set x_res [expr {($x_left + $x_right) / 2.0}]
set y_res $y_cin
place XRshift sky130_fd_pr__res_high_po_0p35 [list w $shift_res_w l $shift_res_l nx $res_strips] $x_res $y_res 90
set strips(A) {}
set strips(B) {}
for {set k 0} {$k < $res_strips} {incr k} {
    set strip_y($k) [expr {$y_res + ($k - ($res_strips - 1) / 2.0) * $res_pitch}]
    set kind [lindex $res_order $k]
    if {$kind ne "D"} {lappend strips($kind) $k}
}

# Dummy strips to the guard ring at both heads
foreach k [list 0 [expr {$res_strips - 1}]] ring {-1 1} {
    foreach side {-1 1} {
        rect li [expr {$x_res + $side * ($res_head + 0.6)}] $strip_y($k) \
            [expr {$x_res + $side * ($res_head + 1.4)}] [expr {$y_res + $ring * $res_ring_y}]
    }
}

# Series links and string ends
# Neighbouring strips join on met1 at the heads, the others on a met2 track over them.
foreach {kind entry} {A -1 B 1} {
    set chain $strips($kind)
    set track [expr {$res_head + ($kind eq "A" ? 1.5 : 0.7)}]
    for {set j 0} {$j < [llength $chain] - 1} {incr j} {
        set lower [lindex $chain $j]
        set upper [lindex $chain [expr {$j + 1}]]
        set side [expr {$j % 2 ? $entry : -$entry}]
        if {$upper - $lower == 1} {
            rect m1 [expr {$x_res + $side * ($res_head + 1.3)}] [expr {$strip_y($lower) - 0.125}] \
                [expr {$x_res + $side * ($res_head + 1.8)}] [expr {$strip_y($upper) + 0.125}]
        } else {
            set x_track [expr {$x_res + $side * $track}]
            via1 $x_track $strip_y($lower) h v
            via1 $x_track $strip_y($upper) h v
            vwire m2 $x_track $strip_y($lower) $strip_y($upper)
        }
    }
    set x_outer [expr {$x_res + $entry * ($res_head + 4.2)}]
    set x_inner [expr {$x_res + $entry * ($res_head + 3.45)}]
    foreach k [list [lindex $chain 0] [lindex $chain end]] x_riser [list $x_outer $x_inner] \
        y_bus [list $y_shift_drain $y_shift_pair] x_bus [list $x_shift_riser $x_pair_riser] {
        hwire m1 $strip_y($k) [expr {$x_res + $entry * ($res_head + 1.9)}] $x_riser 0.25
        via1 $x_riser $strip_y($k) h v
        vwire m2 $x_riser $strip_y($k) $y_bus
        hwire m2 $y_bus $x_riser [expr {$entry * $x_bus}]
    }
    set res_ends($kind) [list $x_outer $x_inner]
}

# Grounded met2 shield under the coupling capacitors and the bypass
# Magic leaves resistor poly out of every coupling, so the strips' field onto the bottom node, the ramp and the
# bypass would go unextracted. The shield takes that field to vssa, where it is extracted as plate load. It runs
# from the bottom node's wire to the strips' right end, and its notches keep it at least 0.4 um clear of the gate
# straps at mirrored places, so Cin and Cramp keep the same surroundings.
set x_shield [expr {$x_ramp_wire + 0.3}]
set x_shield_right [expr {$x_res + $res_head + 0.25}]
set y_shield_low [expr {$y_res - $res_ring_y - 0.085}]
set y_shield_high [expr {$y_res + $res_ring_y + 0.085}]
rect m2 [expr {-$x_shield}] $y_shield_low $x_shield_right $y_shield_high
set y_strap_end [expr {$y_cap_bottom + 1.0}]
set y_notch [expr {$y_strap_end + 0.4}]
foreach x_bus [list $x_gate_a $x_gate_b] {
    box values [i [expr {$x_bus - 0.7}]] [i $y_shield_low] [i [expr {$x_bus + 0.7}]] [i $y_notch]
    erase m2
}

# Ties to the guard ring
set x_shield_tie [expr {$x_shield_right - 0.4}]
foreach x [list [expr {1.0 - $x_shield}] 0.0 [expr {$x_shield - 1.0}] $x_shield_tie] {
    foreach ring {-1 1} {
        set y [expr {$y_res + $ring * $res_ring_y}]
        ring_tie $x $y
        via1 $x $y h h
    }
}

# Guard ring and shield to the vssa rail down the right edge
set x_vssa_strap [expr {$cload_right - 0.1}]
set y_ring_low [expr {$y_res - $res_ring_y}]
ring_tie [expr {$x_res + $res_ring_x}] $y_ring_low
hwire m1 $y_ring_low $x_shield_tie $x_vssa_strap 0.3
vwire m1 $x_vssa_strap $y_vssa $y_ring_low 0.4

# Output bypass over the resistors' right end, right of the ramp's wire and beyond Cramp's coupling halo
set x_bypass [expr {$x_ramp_wire + 0.8 + $bypass_side / 2.0 + 0.93}]
place XCshift_b sky130_fd_pr__cap_mim_m3_1 [list w $bypass_side l $bypass_side] $x_bypass $y_res h
lassign $res_ends(B) x_drain_b_end x_pair_b_end
set y_bypass_pair [expr {$y_res + 1.0}]
hwire m3 $y_bypass_pair [expr {$x_bypass + $bypass_side / 2.0 + 0.6}] $x_pair_b_end 0.5
via2 $x_pair_b_end $y_bypass_pair v
set y_bypass_drain [expr {$y_res - 2.5}]
hwire m4 $y_bypass_drain [expr {$x_bypass + $bypass_side / 2.0 - 0.5}] $x_drain_b_end 0.5
via3 $x_drain_b_end $y_bypass_drain
via2 $x_drain_b_end $y_bypass_drain v
pad m3 $x_drain_b_end $y_bypass_drain 0.25 0.25

# Driver outputs up to the mux gates and the az_p bus
route_up pix_n [px XPpix b] [py XPpix b] $y_track_high
stack [px XPpix b] [py XPpix b] h
route_up pix_p [px XNpix b] [py XNpix b] $y_track_low
stack [px XNpix b] [py XNpix b] h
route_up cal_p [px XNcal b] [py XNcal b] $y_track_low
stack [px XNcal b] [py XNcal b] h
route_up gnd_p [px XNgnd b] [py XNgnd b] $y_track_low
stack [px XNgnd b] [py XNgnd b] h
route_up az_p [expr {$x_az_a - 1.2}] $y_az $y_track_low
via2 [expr {$x_az_a - 1.2}] $y_az

# Chains between driver pairs
foreach {first second} {pix_n pix_p cal_n cal_p gnd_n gnd_p az_n az_p} {
    lassign $inverters($first) x_in x_out
    lassign $inverters($second) x_next_in x_next_out
    hwire m1 $y_mid $x_out $x_next_in 0.26
}

# Inputs and comp down to the bottom edge
foreach {name port} {pix_n sel_pix cal_n sel_cal gnd_n sel_gnd az_n az} {
    lassign $inverters($name) x_in x_out
    via1 $x_in $y_mid h v
    vwire m2 $x_in 0.0 $y_mid
    set port_x($port) $x_in
}
lassign $inverters(out) x_in x_out
set y_comp [expr {$y_dn + 0.5}]
via1 $x_out $y_comp v v
vwire m2 $x_out 0.0 $y_comp
set port_x(comp) $x_out

# Ports
foreach port {sel_pix sel_cal sel_gnd az comp} {
    set x $port_x($port)
    port_label $port m2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.4
}
port_label vcal m3 [expr {$x_vcal_wire - 0.15}] 0.0 [expr {$x_vcal_wire + 0.15}] 0.4
port_label vpix m3 [expr {$x_vpix_wire - 0.15}] 0.0 [expr {$x_vpix_wire + 0.15}] 0.4
port_label ramp m3 [expr {$x_right - 0.4}] [expr {$y_ramp - 0.15}] [expr {$x_right + 0.15}] [expr {$y_ramp + 0.15}]
set x_vbp_end [px XPshift_b t]
port_label vbp m2 [expr {$x_vbp_end - 0.4}] [expr {$y_vbp - 0.13}] $x_vbp_end [expr {$y_vbp + 0.13}]
port_label vdda m1 [expr {$x_well_right - 1.3}] [expr {$y_vdda - 0.2}] [expr {$x_well_right - 0.3}] [expr {$y_vdda + 0.2}]
port_label vssa m1 [expr {$cload_right - 1.0}] [expr {$y_vssa - 0.2}] $cload_right [expr {$y_vssa + 0.2}]
port_label vccd m1 $x_left [expr {$y_vccd - 0.2}] [expr {$x_left + 1.0}] [expr {$y_vccd + 0.2}]
port_label vssd m1 $x_left [expr {$y_vssd - 0.2}] [expr {$x_left + 1.0}] [expr {$y_vssd + 0.2}]

# Output
select top cell
file mkdir $out_dir
gds write $out_dir/$cell.gds
