source [file join [file dirname [info script]] .. .. layout library.tcl]

namespace eval csa {

    # PLACEMENT
    # M1, M2, M3, M4, Cf, the pair M10 and M11, M12 and the tail M15 and M16 form the core, which is
    # placed by the procedures under CORE. The other devices stand in rows below and above the
    # core, listed from the core outwards. The filter capacitor M18 stands at the left end of the
    # rows above, and R17 is folded into five segments, so that both fit beside each other.
    variable core_devices {M1 M2 M3 M4 Cf M12 M15 M16}
    variable rows_below {
        {M14 M13}
    }
    variable rows_above {
        {M6 M5 M9}
        {R17 M8 M7}
    }
    variable beside_above M18
    variable folded {R17 5}

    # The supplies run as metal4 straps from the bottom edge to the top edge. The other ports end on
    # the right edge.
    variable supplies {vdd vss}

    # The pair's row from left to right, a dummy at each end and the halves of M10 (A) and M11 (B)
    # as A B B A between them
    variable pair_row {MD1 M10a M11a M11b M10b MD2}

    # Tracks in each channel from the bottom up, and the order in which risers are given a place.
    # Nets that are not listed follow in the order found.
    variable track_order {vss kg ikrum vref ibias pdiode vdd pbias}
    variable riser_order {vss vdd kg pbias vref ikrum ibias pdiode}

    # Nets, frames, wires and pins of the core while it is built
    variable core
}

# DEVICE CELLS
# Every cell is generated and measured before the layout is opened. The core's transistors are
# bare, without the generator's metal1 on their columns, which keeps fold and out small. Each
# column is then reached at one end through local interconnect, adding some 100 ohms to a finger.
proc csa::cells {} {
    variable core_devices
    variable rows_below
    variable rows_above
    variable beside_above
    variable pair_row
    variable folded
    set placed [concat $core_devices $pair_row [concat {*}$rows_below] [concat {*}$rows_above] \
        $beside_above]
    layout::check_places $placed {}
    layout::fold {*}$folded

    foreach name [concat [concat {*}$rows_below] [concat {*}$rows_above] $beside_above Cf] {
        layout::device_cell [layout::device $name]
    }
    foreach name [concat M1 $pair_row] {
        layout::device_cell [layout::device $name] top 1 "" 0
    }
    foreach name {M3 M4} {
        layout::device_cell [layout::device $name] top 1
    }
    set M2 [layout::device M2]
    set nf [dict get $M2 nf]
    layout::device_cell $M2 top 1 [expr {($nf + 1) / 2}]
    layout::device_cell $M2 bottom 1 [expr {$nf / 2}]
    foreach name {M12 M15 M16} {
        layout::device_cell [layout::device $name] bottom 1
    }
}

# FLOORPLAN
proc csa::floorplan {} {
    variable rows_above
    variable rows_below
    variable beside_above
    variable track_order
    variable riser_order
    set core_pins [build_core]
    lassign [layout::top_box] core_x1 core_y1 core_x2 core_y2
    layout::add_obstacle [list $core_x1 $core_y1 $core_x2 $core_y2]

    set up [dict get $core_pins up]
    set down [dict get $core_pins down]
    set channels [layout::rows_above $rows_above $up $core_y2 $track_order $beside_above]
    lappend channels {*}[layout::rows_below $rows_below $down $core_y1 $track_order]

    set riser_x [layout::risers $channels $riser_order]
    set labels [layout::tracks $channels $riser_x [dict get $core_pins labels]]
    return [edge_pins $channels $riser_x $labels]
}

# EDGE PINS
# Every port is labelled where its metal meets the cell's edge. The input wire with its shield and
# the output bus are carried on to the right edge, and so is the track of each bias port that
# reaches furthest right. The supplies' risers are carried to the bottom and top edges.
proc csa::edge_pins {channels riser_x labels} {
    variable core
    variable supplies
    layout::rules column_half pad_half track_half riser_half label_half shield_pitch
    lassign [layout::top_box] x1 y1 x2 y2
    set edge [expr {$x2 - $label_half}]
    set in_end [tcl::mathfunc::max {*}$core(in_xs)]
    layout::paint_box m1 $in_end [expr {$core(in_y) - $column_half}] $x2 \
        [expr {$core(in_y) + $column_half}]
    layout::shield_m1 [expr {$in_end + $shield_pitch}] $x2 $core(in_y) {} {} [list $core(ks_x)]
    layout::paint_box m2 [tcl::mathfunc::max {*}$core(out_xs)] [expr {$core(out_y) - $pad_half}] \
        $x2 [expr {$core(out_y) + $pad_half}]
    dict set labels $core(in) [list $edge $core(in_y) m1]
    dict set labels $core(out) [list $edge $core(out_y) m2]

    # bias ports
    foreach net [lsort [layout::port_nets]] {
        if {$net in [concat $supplies $core(in) $core(out)]} continue
        set ends {}
        foreach tracks $channels {
            if {[dict exists $tracks $net]} {
                set track [dict get $tracks $net]
                dict set ends [tcl::mathfunc::max {*}[lrange $track 1 end]] [lindex $track 0]
            }
        }
        set right [tcl::mathfunc::max {*}[dict keys $ends]]
        set y [dict get $ends $right]
        layout::paint_box m3 $right [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
        dict set labels $net [list $edge $y m3]
    }

    # supplies
    foreach net $supplies {
        set x [dict get $riser_x $net]
        set strap [list [expr {$x - $riser_half}] $y1 [expr {$x + $riser_half}] $y2]
        layout::paint_box m4 {*}$strap
        dict set labels $net [concat $strap m4]
    }
    return $labels
}

# CORE
# M2 is drawn in two halves, the lower one mirrored, around one drain strap, the spine, which M3
# joins from above and M1 from below. The halves keep their wells apart, so that the spine runs
# over the substrate and not over a well on vdd. LVS merges the parallel halves. The input runs in
# one metal1 wire at the height of M1's gate row and the output in one metal2 bus at the top of
# Cf, with Cf and the pair standing between them, M12 under the wire and M4 over the bus. The tail
# M16 hangs under the pair, and ks reaches it in one metal2 wire.
proc csa::build_core {} {
    variable core
    array unset core
    check_core
    array set core {up {} down {} spine_xs {} pair_in_xs {}}

    place_m2_halves
    place_m3
    place_m1

    # SPINE
    layout::strap_m2 $core(spine_xs) 0

    place_cf
    place_pair
    wire_pair
    place_tail
    place_m12
    place_m4
    output_bus

    # INPUT WIRE
    # The input stays in metal1 and the output in metal2, because Magic couples wires of one layer
    # across up to 8 um.
    layout::wire_m1 $core(in_xs) $core(in_y)
    shield_input

    lassign $core(out_xs) out_first out_second
    set in_label [list [expr {($core(in_x) + [lindex $core(in_xs) 1]) / 2}] $core(in_y) m1]
    set out_label [list [expr {($out_first + $out_second) / 2}] $core(out_y) m2]
    return [dict create up $core(up) down $core(down) \
        labels [list $core(in) $in_label $core(out) $out_label]]
}

# CONNECTIVITY
proc csa::check_core {} {
    variable core_devices
    variable pair_row
    variable core
    foreach name $core_devices {
        set $name [layout::device $name]
    }
    set M10 [layout::device [lindex $pair_row 1]]
    set M11 [layout::device [lindex $pair_row 2]]
    set fold [dict get $M2 d]
    set in [dict get $M1 g]
    set out [dict get $M3 d]
    set ks [dict get $M10 s]
    foreach {check message} [list \
        [expr {[dict get $M1 d] eq $fold && [dict get $M3 s] eq $fold}] \
        "M1, M2 and M3 do not share the fold node" \
        [expr {[dict get $Cf top] eq $in && [dict get $M10 d] eq $in && [dict get $M12 d] eq $in}] \
        "Cf, M10 and M12 are not on M1's gate" \
        [expr {[dict get $Cf bottom] eq $out && [dict get $M4 d] eq $out
            && [dict get $M11 g] eq $out}] \
        "Cf, M4 and M11 are not on M3's drain" \
        [expr {[dict get $M2 s] eq [dict get $M2 b] && [dict get $M4 s] eq [dict get $M4 b]
            && [dict get $M1 s] eq [dict get $M1 b] && [dict get $M12 s] eq [dict get $M12 b]
            && [dict get $M15 s] eq [dict get $M15 b] && [dict get $M16 s] eq [dict get $M16 b]}] \
        "a source of M1, M2, M4, M12, M15 or M16 is not on its body" \
        [expr {[dict get $M11 s] eq $ks && [dict get $M16 d] eq $ks
            && [dict get $M16 b] eq [dict get $M10 b]}] \
        "M10, M11 and M16 do not share the tail node and the body" \
        [expr {[dict get $M15 d] eq [dict get $M15 g] && [dict get $M16 g] eq [dict get $M15 g]}] \
        "M15 is not the diode on M16's gate" \
        [expr {[dict get $M2 nf] >= 2}] \
        "M2 has fewer than two fingers to split"] {
        if {!$check} {error "core: $message"}
    }
    check_pair
    array set core [list fold $fold in $in out $out ks $ks kg [dict get $M11 d] \
        vref [dict get $M10 g] body [dict get $M10 b]]
}

# Every cell of the row is one finger drawn alike, the halves of each device share their nets, and
# a dummy has every terminal on the pair's body.
proc csa::check_pair {} {
    variable pair_row
    lassign $pair_row first_dummy first_a first_b second_b second_a last_dummy
    set model [layout::device $first_a]
    foreach name $pair_row {
        set device [layout::device $name]
        foreach key {type model w l nf} {
            if {[dict get $device $key] ne [dict get $model $key] || [dict get $device nf] != 1} {
                error "core: $name is not one finger drawn like $first_a"
            }
        }
    }
    foreach {first second} [list $first_a $second_a $first_b $second_b] {
        foreach terminal {d g s b} {
            if {[dict get [layout::device $first] $terminal] ne
                    [dict get [layout::device $second] $terminal]} {
                error "core: the halves $first and $second are not on the same nets"
            }
        }
    }
    foreach name [list $first_dummy $last_dummy] {
        foreach terminal {d g s b} {
            if {[dict get [layout::device $name] $terminal] ne [dict get $model b]} {
                error "core: the dummy $name is not on [dict get $model b] at every terminal"
            }
        }
    }
}

# M2 HALVES
proc csa::place_m2_halves {} {
    variable core
    layout::rules row_margin spine_clearance gate_link_outside pad_half
    set M2 [layout::device M2]
    set upper_nf [expr {([dict get $M2 nf] + 1) / 2}]
    set lower_nf [expr {[dict get $M2 nf] / 2}]
    lassign [layout::device_cell $M2 top 1 $upper_nf] upper_cell upper_shape
    lassign [layout::device_cell $M2 bottom 1 $lower_nf] lower_cell lower_shape
    lassign [dict get $upper_shape bbox] ubx1 uby1 ubx2 uby2
    lassign [dict get $upper_shape ring] urx1 ury1 urx2 ury2
    lassign [dict get $lower_shape bbox] lbx1 lby1 lbx2 lby2
    lassign [dict get $lower_shape ring] lrx1 lry1 lrx2 lry2
    set upper_x [expr {$row_margin - $ubx1}]
    set upper_y [expr {$spine_clearance - $uby1}]
    set lower_x [expr {$upper_x + $urx1 - $lrx1}]
    set lower_y [expr {-$spine_clearance - $lby2}]
    layout::place_cell M2_upper $upper_cell $upper_x $upper_y
    layout::place_cell M2_lower $lower_cell $lower_x $lower_y
    layout::report_place "M2 upper half" core [expr {$upper_x + $ubx1}] [expr {$upper_y + $uby1}]
    layout::report_place "M2 lower half" core [expr {$lower_x + $lbx1}] [expr {$lower_y + $lby1}]
    set core(upper_right) [expr {$upper_x + $ubx2}]
    set core(lower_right) [expr {$lower_x + $lbx2}]
    set upper [layout::mos_frame $upper_shape $upper_x $upper_y]
    set lower [layout::mos_frame $lower_shape $lower_x $lower_y]
    foreach half [list $upper $lower] {
        lappend core(spine_xs) {*}[layout::carry_columns $M2 $half $core(fold) drop_m2_to 0]
    }

    # gate rows joined on the left, far enough out that the link stays clear of the spine
    lassign [layout::gate_exit $upper left $gate_link_outside] pbias_x pbias_y
    set lower_gate_y [lindex [layout::gate_exit $lower left $gate_link_outside] 1]
    layout::paint_box m1 [expr {$pbias_x - $pad_half}] $lower_gate_y \
        [expr {$pbias_x + $pad_half}] $pbias_y
    layout::cut_at via1 $pbias_x $pbias_y
    lappend core(up) [list [dict get $M2 g] $pbias_x $pbias_y m2]
    lappend core(up) [layout::body_pin $M2 $upper top]
    lappend core(down) [layout::body_pin $M2 $lower bottom]
}

# M3
# M3 stands in a well of its own right of the upper half, so that its body can sit on its source.
# Its output column leaves across the fold column in metal2, and its gate is taken up at the left
# end, clear of the output bus.
proc csa::place_m3 {} {
    variable core
    layout::rules well_gap strap_drop
    set M3 [layout::device M3]
    set fold $core(fold)
    lassign [layout::device_cell $M3 top 1] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set ox [expr {$core(upper_right) + $well_gap - $bx1}]
    set oy [expr {$strap_drop - [lindex [dict get $shape ring] 1]}]
    layout::place_cell M3 $cell $ox $oy
    layout::report_place M3 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set core(m3_right) [expr {$ox + $bx2}]
    set cascode [layout::mos_frame $shape $ox $oy]
    set cascode_nets [layout::column_nets $M3 $cascode]
    foreach column [layout::columns_of $cascode $cascode_nets $fold] {
        layout::drop_to $cascode $column 0
        if {[dict get $M3 b] eq $fold} {layout::tie_to_ring $cascode $column}
        lappend core(spine_xs) [lindex $column 0]
    }
    layout::gate_bar $cascode
    lappend core(up) [list [dict get $M3 g] {*}[layout::gate_via $cascode left] m2]
    if {[dict get $M3 b] ne $fold} {
        set x [layout::ring_edge $cascode left]
        layout::body_tap $x [layout::ring_edge $cascode top]
        lappend core(up) [list [dict get $M3 b] $x [layout::ring_edge $cascode top] m2]
    }
    set core(output_columns) [layout::columns_of $cascode $cascode_nets $core(out)]
}

# M1
# M1 keeps input_room of free space to the spine and to the lower half. It is drawn without the
# generator's ring: its sources are strapped to vss in metal1 below it, its drains rise through
# the gate row to the spine, and its gate row is carried out to the right into the input wire.
# The project's guard ring closes around all of it, and every net crosses the ring in metal.
proc csa::place_m1 {} {
    variable core
    layout::rules input_room strap_drop pin_outside guard_clearance
    set M1 [layout::device M1]
    lassign [layout::device_cell $M1 top 1 "" 0] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set ox [expr {$core(lower_right) + $input_room - $bx1}]
    set oy [expr {-$input_room - $by2}]
    layout::place_cell M1 $cell $ox $oy
    layout::report_place M1 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set core(m1_right) [expr {$ox + $bx2}]
    set input [layout::mos_frame $shape $ox $oy]

    # columns
    set strap_y [expr {$oy + $by1 - $strap_drop}]
    set source_xs {}
    foreach column [dict get $input columns] net [layout::column_nets $M1 $input] {
        if {$net eq $core(fold)} {
            layout::rise_to $input $column 0
            lappend core(spine_xs) [lindex $column 0]
        } else {
            layout::drop_to $input $column $strap_y 0
            lappend source_xs [lindex $column 0]
        }
    }
    layout::gate_bar $input
    set exit [expr {$ox + $bx1 - $pin_outside}]
    layout::wire_m1 [concat $exit $source_xs] $strap_y
    layout::cut_at via1 $exit $strap_y
    lappend core(down) [list [dict get $M1 s] $exit $strap_y m2]
    lassign [layout::gate_exit $input right] core(in_x) core(in_y)
    set core(in_xs) [list $core(in_x)]

    # GUARD RING
    set left [expr {$exit - $guard_clearance}]
    set right [expr {$ox + $bx2 + $guard_clearance}]
    set bottom [expr {$strap_y - $guard_clearance}]
    set top [expr {$oy + $by2 + $guard_clearance}]
    lappend core(down) [layout::guard_ring [dict get $M1 b] $left $bottom $right $top]
}

# CF
# Cf is turned so that its top plate contact faces the input wire below and the bottom plate's
# free end faces the output bus above. The input reaches the top plate in metal4, which crosses
# the plate's margin only.
proc csa::place_cf {} {
    variable core
    layout::rules device_gap plate_lift plate_contact riser_half pad_half
    set in_y $core(in_y)
    lassign [layout::device_cell [layout::device Cf]] cell shape
    foreach item {bbox top capacitor plate} {
        lassign [dict get $shape $item] x1 y1 x2 y2
        set turned($item) [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
    }
    lassign $turned(bbox) bx1 by1 bx2 by2
    set ox [expr {$core(m1_right) + $device_gap - $bx1}]
    set oy [expr {$in_y + $plate_lift - [lindex $turned(plate) 1]}]
    layout::place_cell Cf $cell $ox $oy 270
    layout::report_place Cf core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set core(cf_right) [expr {$ox + $bx2}]
    lassign $turned(top) tx1 ty1 tx2 ty2
    set x [expr {$ox + ($tx1 + $tx2) / 2}]
    layout::paint_box m4 [expr {$x - $riser_half}] [expr {$in_y - $riser_half}] \
        [expr {$x + $riser_half}] [expr {$oy + $ty1 + $riser_half}]
    layout::stack_at $x $in_y
    layout::cut_at via1 $x $in_y
    lappend core(in_xs) $x
    set core(plate_x) $x

    # The output bus runs at the height of the plate's contact, or lower where a tall Cf would take
    # it past the top of M3's output column.
    lassign $turned(plate) px1 py1 px2 py2
    set contact_y [expr {$oy + $py2 - $plate_contact}]
    if {$contact_y < $oy + [lindex $turned(capacitor) 3] + $plate_contact} {
        error "core: Cf leaves no room for a contact beside its capacitor"
    }
    set out_y $contact_y
    foreach column $core(output_columns) {
        set out_y [expr {min($out_y, [lindex $column 2] - $pad_half)}]
    }
    set x [expr {$ox + ($px1 + $px2) / 2}]
    layout::cut_at via2 $x $contact_y
    if {$contact_y != $out_y} {layout::riser_m2 $x $out_y $contact_y}
    set core(out_xs) [list $x]
    set core(contact_y) $contact_y
    set core(out_y) $out_y
}

# PAIR
# The pair stands on the input wire in one row, every cell the same bare finger without a ring, at
# one pitch, inside a guard ring of its own whose bottom side runs along the wire. From the wire
# up come the ring's side, the kg strap and the row's lower contacts. The dummies are tied to the
# ring in local interconnect.
proc csa::place_pair {} {
    variable core
    variable pair_row
    layout::rules device_gap diffusion_space guard_clearance shield_pitch strap_pitch li_half
    lassign [layout::device_cell [layout::device [lindex $pair_row 0]] top 1 "" 0] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1 + $diffusion_space}]
    set core(pair_ring_y) [expr {$core(in_y) + $shield_pitch}]
    set core(kg_y) [expr {$core(pair_ring_y) + $strap_pitch}]
    set core(contact_y) [expr {$core(kg_y) + $strap_pitch}]
    set oy [expr {$core(contact_y) - [lindex [dict get $shape columns] 0 1] - $li_half}]
    set left [expr {$core(cf_right) + $device_gap + $guard_clearance}]
    set frames {}
    set index 0
    foreach name $pair_row {
        set ox [expr {$left + $index * $pitch - $bx1}]
        layout::place_cell $name $cell $ox $oy
        layout::report_place $name core [expr {$ox + $bx1}] [expr {$oy + $by1}]
        dict set frames $name [layout::mos_frame $shape $ox $oy]
        incr index
    }
    set core(pair) $frames
    set core(pair_left) [expr {$left - $guard_clearance}]
    set core(pair_right) [expr {$ox + $bx2 + $guard_clearance}]
    set top [expr {$oy + $by2 + $guard_clearance}]

    # dummies
    foreach name [list [lindex $pair_row 0] [lindex $pair_row end]] {
        set frame [dict get $frames $name]
        foreach column [dict get $frame columns] {
            layout::tie_to_ring $frame $column $core(pair_ring_y)
        }
        layout::gate_tie $frame $top
    }
    set first [dict get $frames [lindex $pair_row 0]]
    set tap_x [expr {([dict get $first gate_left] + [dict get $first gate_right]) / 2}]
    layout::guard_ring $core(body) $core(pair_left) $core(pair_ring_y) $core(pair_right) $top $tap_x
}

# The M10 drains drop to the input wire and the M11 drains to the kg strap in metal1 below the
# row. The sources are joined by the ks strap in metal2 across the top of the row, clear of every
# other column. The gate rows of the two M11 halves stand side by side and are joined in metal1,
# and taken up to the output bus in metal2 from their middle. Each M10 half takes its own gate up
# to the channel in metal4, so that no vref wire crosses the output's.
proc csa::wire_pair {} {
    variable core
    variable pair_row
    layout::rules strap_pitch
    set straps {}
    foreach name [lrange $pair_row 1 end-1] {
        set device [layout::device $name]
        set frame [dict get $core(pair) $name]
        foreach column [dict get $frame columns] net [layout::column_nets $device $frame] {
            set x [lindex $column 0]
            if {$net eq $core(in)} {
                layout::drop_to $frame $column $core(in_y) 0
                lappend core(in_xs) $x
                lappend core(pair_in_xs) $x
            } elseif {$net eq $core(ks)} {
                set strap_y [layout::column_contact $frame $column top]
                layout::cut_at via1 $x $strap_y
                dict set straps sources $x [list $frame $column]
            } else {
                layout::drop_to $frame $column $core(kg_y) 0
            }
            dict lappend straps $net $x
        }
        if {[dict get $device g] eq $core(out)} {
            dict lappend straps gates $frame
            continue
        }
        layout::gate_bar $frame
        lassign [layout::gate_via $frame centre] gate_x gate_y
        layout::stack_at $gate_x $gate_y
        lappend core(up) [list $core(vref) $gate_x $gate_y m4]
    }
    if {$gate_y + $strap_pitch > $core(out_y)} {
        error "core: the pair reaches above the output bus"
    }
    lassign [layout::gate_bars [dict get $straps gates]] gate_x gate_y
    layout::cut_at via1 $gate_x $gate_y
    layout::riser_m2 $gate_x $gate_y $core(out_y)
    lappend core(out_xs) $gate_x
    layout::strap_m2 [dict get $straps $core(ks)] $strap_y
    layout::wire_m1 [dict get $straps $core(kg)] $core(kg_y)
    pair_exits $straps
}

# ks leaves downwards from the bottom of the last source column, which stands past the end of the
# input wire, and kg from the first drain column, as far from ks as the row allows, because every
# 0.1 fF between kg and ks costs some 0.15 dB of supply rejection.
proc csa::pair_exits {straps} {
    variable core
    set core(ks_x) [tcl::mathfunc::max {*}[dict get $straps $core(ks)]]
    lassign [dict get $straps sources $core(ks_x)] frame column
    layout::cut_at via1 $core(ks_x) [layout::column_contact $frame $column bottom]

    set core(kg_x) [tcl::mathfunc::min {*}[dict get $straps $core(kg)]]
    layout::cut_at via1 $core(kg_x) $core(kg_y)
    lappend core(down) [list $core(kg) $core(kg_x) $core(kg_y) m2]
}

# TAIL
# M16 and M15 hang under the input wire, gate rows at the bottom, M16 with its drain column under
# the column where ks leaves the pair. Its ring is joined to the pair's ring in local interconnect
# where the two rings overlap in x.
proc csa::place_tail {} {
    variable core
    layout::rules device_gap shield_pitch strap_pitch li_half
    set M16 [layout::device M16]
    lassign [layout::device_cell $M16 bottom 1] cell shape
    set frame [layout::mos_frame $shape 0 0]
    set drain [lindex [layout::columns_of $frame [layout::column_nets $M16 $frame] $core(ks)] 0]
    set ox [expr {$core(ks_x) - [lindex $drain 0]}]
    set contact_y [expr {$core(in_y) - $shield_pitch - $strap_pitch}]
    set oy [expr {$contact_y + $li_half - [lindex $drain 2]}]
    foreach name {M16 M15} gate_side {right left} body_side {left right} {
        set device [layout::device $name]
        lassign [layout::device_cell $device bottom 1] cell shape
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        if {$name eq "M15"} {set ox [expr {$right + $device_gap - $bx1}]}
        layout::place_cell $name $cell $ox $oy
        layout::report_place $name core [expr {$ox + $bx1}] [expr {$oy + $by1}]
        set frame [layout::mos_frame $shape $ox $oy]
        wire_tail $device $frame $gate_side $body_side
        set right [expr {$ox + $bx2}]
        if {$name eq "M16"} {
            set x [expr {([layout::ring_edge $frame left] + $core(pair_right)) / 2}]
            layout::paint_box li [expr {$x - $li_half}] [layout::ring_edge $frame top] \
                [expr {$x + $li_half}] $core(pair_ring_y)
        }
    }
}

# M16's drain rises to the ks strap in metal2, and M15's drain is joined to its gate in metal2 along
# the gate row.
proc csa::wire_tail {device frame gate_side body_side} {
    variable core
    layout::rules body_inset
    set drain [dict get $device d]
    layout::gate_bar $frame
    lassign [layout::gate_via $frame $gate_side] gate_x gate_y
    set diode_xs [list $gate_x]
    foreach column [dict get $frame columns] net [layout::column_nets $device $frame] {
        if {$net eq $core(ks)} {
            layout::drop_m2_to $frame $column $core(contact_y)
        } elseif {$net eq $drain} {
            layout::rise_to $frame $column $gate_y
            lappend diode_xs [lindex $column 0]
        } else {
            layout::tie_to_ring $frame $column
        }
    }
    if {[llength $diode_xs] > 1} {
        layout::strap_m2 $diode_xs $gate_y
    }
    lappend core(down) [list [dict get $device g] $gate_x $gate_y m2]
    if {$body_side eq "left"} {
        set x [expr {[layout::ring_edge $frame left] + $body_inset}]
    } else {
        set x [expr {[layout::ring_edge $frame right] - $body_inset}]
    }
    set y [layout::ring_edge $frame bottom]
    layout::body_tap $x $y
    lappend core(down) [list [dict get $device b] $x $y m2]
}

# INPUT SHIELD
# The shield runs from M1's edge to past the last column on the input wire. Its upper line breaks
# for the pair's drains and lies on the pair's ring, which ties it to vss, its lower line breaks
# for M12's drain, and its cover for Cf's stack and for ks and kg. The riser to Cf is flanked up to
# the plate.
proc csa::shield_input {} {
    variable core
    layout::rules shield_pitch plate_lift
    set right [expr {[tcl::mathfunc::max {*}$core(in_xs)] + $shield_pitch}]
    layout::shield_m1 $core(m1_right) $right $core(in_y) $core(pair_in_xs) $core(leak_xs) \
        [list $core(plate_x) $core(ks_x) $core(kg_x)]
    layout::flank_riser $core(plate_x) $core(in_y) [expr {$core(in_y) + $plate_lift}]
}

# M12
# M12 hangs mirrored under the input wire, its drain strap being the wire, with its first drain
# column under Cf's contact.
proc csa::place_m12 {} {
    variable core
    layout::rules strap_drop input_room
    set M12 [layout::device M12]
    lassign [layout::device_cell $M12 bottom 1] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set frame [layout::mos_frame $shape 0 0]
    set drain [lindex [layout::column_xs $M12 $frame $core(in)] 0]
    set ox [expr {max($core(plate_x) - $drain, $core(m1_right) + $input_room - $bx1)}]
    set oy [expr {$core(in_y) - $strap_drop - [lindex [dict get $shape ring] 3]}]
    layout::place_cell M12 $cell $ox $oy
    layout::report_place M12 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set leak [layout::mos_frame $shape $ox $oy]
    set core(leak_xs) [layout::carry_columns $M12 $leak $core(in) drop_to $core(in_y) 0]
    lappend core(in_xs) {*}$core(leak_xs)
    lappend core(down) [list [dict get $M12 g] {*}[layout::gate_via $leak] m2]
    lappend core(down) [layout::body_pin $M12 $leak bottom]
}

# M4
# M4 stands on the bus, beside M3 and above Cf, or beside Cf where Cf reaches above the bus.
proc csa::place_m4 {} {
    variable core
    layout::rules strap_drop device_gap
    set M4 [layout::device M4]
    lassign [layout::device_cell $M4 top 1] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set oy [expr {$core(out_y) + $strap_drop - [lindex [dict get $shape ring] 1]}]
    set left [expr {$core(m3_right) + $device_gap}]
    if {$core(contact_y) > $core(out_y)} {
        set left [expr {max($left, $core(cf_right) + $device_gap)}]
    }
    set ox [expr {$left - $bx1}]
    layout::place_cell M4 $cell $ox $oy
    layout::report_place M4 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set load [layout::mos_frame $shape $ox $oy]
    lappend core(out_xs) {*}[layout::carry_columns $M4 $load $core(out) drop_to $core(out_y)]
    lappend core(up) [list [dict get $M4 g] {*}[layout::gate_via $load] m2]
    lappend core(up) [layout::body_pin $M4 $load top]
}

# OUTPUT BUS
# M3's output column is entered at the bus height, or at its lower end where the bus runs below it.
proc csa::output_bus {} {
    variable core
    layout::rules pad_half
    set out_y $core(out_y)
    foreach column $core(output_columns) {
        lassign $column x low high
        set y [expr {max($low + $pad_half, min($high - $pad_half, $out_y))}]
        layout::cut_at mcon $x $y
        layout::cut_at via1 $x $y
        if {$y != $out_y} {layout::riser_m2 $x $y $out_y}
        lappend core(out_xs) $x
    }
    layout::strap_m2 $core(out_xs) $out_y
}

# BATCH RUN
# The cell is built here only when Magic was started on this script, so that a session building
# several blocks can source it and call layout::build itself.
if {[lindex $::argv end] eq [info script]} {
    layout::batch layout {layout::build csa build/layout/csa_params.tcl build/gds/csa.gds}
}
