namespace eval layout {

    # RULESET
    # Lengths are given in micrometres and drawn in Magic internal units of 5 nm.
    variable ruleset [dict create]

    # placement
    dict set ruleset device_gap        1.5
    dict set ruleset well_gap          1.4
    dict set ruleset row_margin        0.8
    dict set ruleset input_room        1.5
    dict set ruleset spine_clearance   0.64
    dict set ruleset gate_link_outside 1.5
    dict set ruleset plate_lift        1.5
    dict set ruleset guard_clearance   0.6
    dict set ruleset guard_contact_end 0.3
    dict set ruleset plate_contact     0.2
    dict set ruleset diffusion_space   0.27
    dict set ruleset shield_pitch      0.71
    dict set ruleset shield_break      0.28
    dict set ruleset cover_overhang    0.1

    # device wiring
    dict set ruleset column_half       0.115
    dict set ruleset contact_overhang  0.06
    dict set ruleset li_half           0.085
    dict set ruleset pad_half          0.16
    dict set ruleset pin_outside       0.4
    dict set ruleset body_inset        0.5
    dict set ruleset strap_drop        0.45
    dict set ruleset strap_pitch       0.6
    dict set ruleset stub_half         0.13
    dict set ruleset stub_space        0.14

    # channels and risers
    dict set ruleset track_half        0.19
    dict set ruleset track_pitch       0.7
    dict set ruleset track_length      0.8
    dict set ruleset channel_margin    0.6
    dict set ruleset riser_half        0.2
    dict set ruleset riser_pitch       1.0
    dict set ruleset riser_offset      0.6
    dict set ruleset metal3_space      0.3
    dict set ruleset metal4_space      0.3
    dict set ruleset label_half        0.02

    # Half sizes of each cut and of its metal pads. A pad reaches beyond the cut in the direction
    # where the directional enclosure rules ask for it, so a via1 pad is 0.32 um long.
    dict set ruleset cuts {
        mcon {{mcon 0.085 0.085} {m1 0.16 0.16}}
        via1 {{via1 0.13 0.13} {m1 0.16 0.13} {m2 0.13 0.16}}
        via2 {{via2 0.14 0.14} {m2 0.14 0.185} {m3 0.165 0.165}}
        via3 {{via3 0.16 0.16} {m3 0.19 0.16} {m4 0.2 0.2}}
    }

    # The metal3 island of a metal2 to metal4 stack is grown to the minimum area.
    dict set ruleset stack_half        0.25

    # A MiM capacitor's top plate contact covers this percentage of the plate, on the side away
    # from the bottom plate contact, which keeps the plates' fringe small.
    dict set ruleset mim_coverage      +30

    # CELL STATE
    # Generated cells stay loaded for the whole session, so their cache survives a second source of
    # this file.
    variable cells
    if {![info exists cells]} {set cells {}}

    # block being built
    variable devices {}
    variable ports {}
    variable obstacles {}
}

# UNITS
proc layout::um {value} {
    return [expr {int(round($value * 200.0))}]
}

# Each named rule is set in the caller as a variable of the same name, in internal units.
proc layout::rules {args} {
    variable ruleset
    foreach name $args {
        uplevel 1 [list set $name [um [dict get $ruleset $name]]]
    }
}

# DRAWING
proc layout::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc layout::paint_centred {layer x y half_x half_y} {
    paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# CUTS AND STACKS
proc layout::cut_at {cut x y} {
    variable ruleset
    foreach shape [dict get $ruleset cuts $cut] {
        lassign $shape layer half_x half_y
        paint_centred $layer $x $y [um $half_x] [um $half_y]
    }
}

proc layout::stack_at {x y} {
    rules stack_half
    cut_at via2 $x $y
    cut_at via3 $x $y
    paint_centred m3 $x $y $stack_half $stack_half
}

# METAL RUNS
# Straps and wires reach from the first to the last x of a list.
proc layout::strap_m2 {xs y} {
    rules pad_half
    paint_box m2 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}] [expr {$y - $pad_half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $pad_half}] [expr {$y + $pad_half}]
}

proc layout::riser_m2 {x y1 y2} {
    rules stub_half
    paint_box m2 [expr {$x - $stub_half}] $y1 [expr {$x + $stub_half}] $y2
}

proc layout::wire_m1 {xs y} {
    rules pad_half column_half
    paint_box m1 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}] [expr {$y - $column_half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $pad_half}] [expr {$y + $column_half}]
}

# SHIELDS
# A metal1 wire at height y from x1 to x2 runs between two lines in metal1 at shield_pitch and
# under a cover in metal2 that overhangs it a little on either side. The upper line, the lower line
# and the cover each break around the x of every wire that crosses them, and every piece of a line
# is stitched to each piece of the cover it meets by a via and a short metal2 bridge, so that one
# tie to the net holds the whole shield. The cover is kept narrow, because each fF it adds to the
# wire counts.
proc layout::shield_m1 {x1 x2 y upper lower cover} {
    rules shield_pitch shield_break cover_overhang column_half pad_half stub_half
    set least [expr {4 * $pad_half}]
    set cover_half [expr {$column_half + $cover_overhang}]
    set cover_pieces [pieces $x1 $x2 $cover $shield_break $least]
    foreach {line_y crossings} [list [expr {$y + $shield_pitch}] $upper \
            [expr {$y - $shield_pitch}] $lower] {
        set cover_y [expr {$line_y > $y ? $y + $cover_half : $y - $cover_half}]
        foreach line [pieces $x1 $x2 $crossings $shield_break $least] {
            lassign $line left right
            paint_box m1 $left [expr {$line_y - $column_half}] $right \
                [expr {$line_y + $column_half}]
            foreach piece $cover_pieces {
                set low [expr {max($left, [lindex $piece 0])}]
                set high [expr {min($right, [lindex $piece 1])}]
                if {$high - $low < 2 * $pad_half} continue
                set x [expr {($low + $high) / 2}]
                cut_at via1 $x $line_y
                paint_box m2 [expr {$x - $stub_half}] $cover_y [expr {$x + $stub_half}] $line_y
            }
        }
    }
    foreach piece $cover_pieces {
        lassign $piece left right
        paint_box m2 $left [expr {$y - $cover_half}] $right [expr {$y + $cover_half}]
    }
}

# A metal4 riser that leaves a stack at (x, y) gets a strip of metal4 on each side up to height
# top, each tied to the metal2 below it by a stack of its own. The strips stand far enough out
# that their metal3 keeps clear of the riser's.
proc layout::flank_riser {x y top} {
    rules riser_half stack_half metal3_space
    set offset [expr {2 * $stack_half + $metal3_space}]
    foreach side {-1 1} {
        set strip_x [expr {$x + $side * $offset}]
        stack_at $strip_x $y
        paint_box m4 [expr {$strip_x - $riser_half}] [expr {$y - $riser_half}] \
            [expr {$strip_x + $riser_half}] $top
    }
}

# Pieces of the run from x1 to x2 left between breaks of half width half around each x, without
# the pieces shorter than least.
proc layout::pieces {x1 x2 xs half least} {
    set pieces {}
    set start $x1
    foreach x [lsort -integer $xs] {
        if {$x + $half <= $start || $x - $half >= $x2} continue
        lappend pieces [list $start [expr {$x - $half}]]
        set start [expr {$x + $half}]
    }
    lappend pieces [list $start $x2]
    return [lmap piece $pieces {
        if {[lindex $piece 1] - [lindex $piece 0] >= $least} {set piece} else continue
    }]
}

# MEASUREMENT
# Chunks of one layer met along a horizontal line through the loaded cell, from left to right.
proc layout::chunks_along {layer y x_left x_right} {
    set found {}
    set x $x_left
    for {set count 0} {$x < $x_right && $count < 1000} {incr count} {
        box values $x $y $x_right [expr {$y + 1}]
        select clear
        select area $layer
        if {[lindex [what -list] 0] eq ""} break
        set area [select bbox]
        box values [lindex $area 0] $y [expr {[lindex $area 0] + 1}] [expr {$y + 1}]
        select clear
        select chunk $layer
        set chunk [select bbox]
        lappend found $chunk
        set x [expr {[lindex $chunk 2] + 1}]
    }
    select clear
    return $found
}

proc layout::layer_bbox {layer} {
    select top cell
    select clear
    select area $layer
    set area [select bbox]
    select clear
    return $area
}

proc layout::top_box {} {
    select top cell
    return [box values]
}

# Magic keeps a column of contacts as one area, so a chunk on the row of contacts away from the
# gates spans the whole column. A bare cell has metal contacts on its gates only, and its columns
# are the diffusion contact strips met across their own middle.
proc layout::measure_mos {cell type gate_side bare} {
    load $cell
    select top cell
    set bbox [box values]
    # without the generator's ring the cell's own box stands for it
    set ring [property FIXED_BBOX]
    if {$ring eq ""} {set ring $bbox}
    lassign [layer_bbox mcon] x1 y1 x2 y2
    if {$bare} {
        set gates [chunks_along mcon [expr {($y1 + $y2) / 2}] $x1 $x2]
        lassign $ring rx1 ry1 rx2 ry2
        set strip [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
        lassign [layer_bbox $strip] sx1 sy1 sx2 sy2
        set columns [chunks_along $strip [expr {($sy1 + $sy2) / 2}] $rx1 $rx2]
    } else {
        set low [chunks_along mcon [expr {$y1 + 2}] $x1 $x2]
        set high [chunks_along mcon [expr {$y2 - 2}] $x1 $x2]
        if {$gate_side eq "top"} {
            set columns $low
            set gates $high
        } else {
            set columns $high
            set gates $low
        }
    }
    return [dict create bbox $bbox ring $ring columns $columns gates $gates \
        gate_side $gate_side bare $bare]
}

proc layout::measure_mim {cell} {
    load $cell
    select top cell
    set bbox [box values]
    return [dict create bbox $bbox top [layer_bbox mimcc] capacitor [layer_bbox mimcap] \
        plate [layer_bbox m3]]
}

# DEVICE CELLS
# One generated cell for each set of parameters. The generator's w is the finger width.
proc layout::mos_cell {type model finger_w l nf gate_side bare {guard 1}} {
    variable cells
    if {$gate_side eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set arguments [list w $finger_w l $l nf $nf guard $guard {*}$contacts]
    if {$bare} {lappend arguments viasrc 0 viadrn 0}
    set key "$model $arguments"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$arguments]
        set shape [measure_mos $cell $type $gate_side $bare]
        set columns [llength [dict get $shape columns]]
        set gates [llength [dict get $shape gates]]
        if {$columns != $nf + 1 || $gates != $nf} {
            error "$model w $finger_w l $l nf $nf: found $columns contact columns and\
                $gates gate contacts in a row"
        }
        dict set cells $key [list $cell $shape]
    }
    return [dict get $cells $key]
}

proc layout::mim_cell {w l} {
    variable cells
    variable ruleset
    set key "mim $w $l"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l \
            ccov [dict get $ruleset mim_coverage]]
        dict set cells $key [list $cell [measure_mim $cell]]
    }
    return [dict get $cells $key]
}

# A poly resistor is generated straight in its own n-well ring, which ties its body, and is placed
# turned by 90 degrees, so that it lies along a row. A resistor folded into segments is generated
# as that many resistors of an equal share of the length side by side in the one ring, to be joined
# end to end in series. The shape is given turned, with the two terminal ends and the pairs of ends
# to join.
proc layout::res_cell {model w l {segments 1}} {
    variable cells
    set key "$model $w $l $segments"
    if {![dict exists $cells $key]} {
        set share [format %.3f [expr {$l / double($segments)}]]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $share nx $segments \
            guard 1 n_guard 1]
        load $cell
        select top cell
        set bbox [box values]
        set ring [property FIXED_BBOX]
        set ends [res_ends $bbox $segments]
        set terminals [list [dict get $ends top 0]]
        set links {}
        for {set index 1} {$index < $segments} {incr index} {
            set side [expr {$index % 2 ? "bottom" : "top"}]
            lappend links [list [dict get $ends $side [expr {$index - 1}]] \
                [dict get $ends $side $index]]
        }
        lappend terminals [dict get $ends [expr {$segments % 2 ? "bottom" : "top"}] \
            [expr {$segments - 1}]]
        set turned [dict create cell $cell]
        foreach item {bbox ring} box [list $bbox $ring] {
            lassign $box bx1 by1 bx2 by2
            dict set turned $item [list $by1 [expr {-$bx2}] $by2 [expr {-$bx1}]]
        }
        dict set turned ends [lmap end $terminals {turn $end}]
        dict set turned links [lmap link $links {lmap end $link {turn $end}}]
        dict set cells $key [list $cell $turned]
    }
    return [dict get $cells $key]
}

proc layout::turn {point} {
    return [list [lindex $point 1] [expr {-[lindex $point 0]}]]
}

# The metal1 pads at the ends of the segments, found half by half and, across the span of a half's
# pads, strip by strip, because the segments stand at one pitch.
proc layout::res_ends {bbox segments} {
    lassign $bbox x1 y1 x2 y2
    set ends {}
    foreach side {top bottom} low [list 0 $y1] high [list $y2 0] {
        box values $x1 $low $x2 $high
        select clear
        select area m1
        lassign [select bbox] mx1 my1 mx2 my2
        set strip [expr {($mx2 - $mx1) / double($segments)}]
        for {set index 0} {$index < $segments} {incr index} {
            box values [expr {int($mx1 + $index * $strip)}] $low \
                [expr {int(ceil($mx1 + ($index + 1) * $strip))}] $high
            select clear
            select area m1
            lassign [select bbox] ax1 ay1 ax2 ay2
            dict set ends $side $index [list [expr {($ax1 + $ax2) / 2}] [expr {($ay1 + $ay2) / 2}]]
        }
    }
    select clear
    return $ends
}

# A resistor is folded into segments by the block before its cell is generated.
proc layout::fold {name segments} {
    variable devices
    dict set devices $name segments $segments
}

proc layout::device_cell {device {gate_side top} {bare 0} {nf ""} {guard 1}} {
    switch [dict get $device type] {
        mim {return [mim_cell [dict get $device w] [dict get $device l]]}
        res {
            set segments [expr {[dict exists $device segments] ? [dict get $device segments] : 1}]
            return [res_cell [dict get $device model] [dict get $device w] [dict get $device l] \
                $segments]
        }
    }
    if {$nf eq ""} {set nf [dict get $device nf]}
    return [mos_cell [dict get $device type] [dict get $device model] [dict get $device finger_w] \
        [dict get $device l] $nf $gate_side $bare $guard]
}

proc layout::device {name} {
    variable devices
    return [dict get $devices $name]
}

# A slot names a device, or holds room:NAME for an empty place as wide as device NAME.
proc layout::slot_name {slot} {
    return [lindex [split $slot :] end]
}

proc layout::place_cell {name cell ox oy {orientation ""}} {
    if {$orientation eq ""} {
        set instance [getcell $cell child 0 0 parent $ox $oy]
    } else {
        set instance [getcell $cell $orientation child 0 0 parent $ox $oy]
    }
    select cell $instance
    identify $name
    select clear
}

proc layout::report_place {name where x y} {
    puts [format "layout: %s placed in %s at x %.2f um, y %.2f um" $name $where \
        [expr {$x / 200.0}] [expr {$y / 200.0}]]
}

# MOS FRAMES
# The ring, the contact columns and the gate row of a placed MOS cell. The ends of a column with
# metal are taken a little inside the generated metal1.
proc layout::mos_frame {shape ox oy} {
    rules contact_overhang
    lassign [dict get $shape ring] x1 y1 x2 y2
    set gates [dict get $shape gates]
    set bare [dict get $shape bare]
    set reach [expr {$bare ? 0 : $contact_overhang}]
    set columns {}
    foreach column [dict get $shape columns] {
        lassign $column cx1 cy1 cx2 cy2
        lappend columns [list [expr {$ox + ($cx1 + $cx2) / 2}] \
            [expr {$oy + $cy1 - $reach}] [expr {$oy + $cy2 + $reach}]]
    }
    return [dict create \
        ring [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] \
        columns $columns \
        bare $bare \
        gate_side [dict get $shape gate_side] \
        gate_y [expr {$oy + ([lindex $gates 0 1] + [lindex $gates 0 3]) / 2}] \
        gate_left [expr {$ox + [lindex $gates 0 0] - $contact_overhang}] \
        gate_right [expr {$ox + [lindex $gates end 2] + $contact_overhang}]]
}

proc layout::ring_edge {frame side} {
    lassign [dict get $frame ring] x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

# The drain takes the columns of the parity that has fewer of them, which keeps the drain
# diffusion small.
proc layout::column_nets {device frame} {
    set count [llength [dict get $frame columns]]
    set drain_parity [expr {($count / 2) < (($count + 1) / 2) ? 1 : 0}]
    set nets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend nets [dict get $device [expr {$index % 2 == $drain_parity ? "d" : "s"}]]
    }
    return $nets
}

proc layout::columns_of {frame nets net} {
    set found {}
    foreach column [dict get $frame columns] column_net $nets {
        if {$column_net eq $net} {lappend found $column}
    }
    return $found
}

proc layout::column_xs {device frame net} {
    return [lmap column [columns_of $frame [column_nets $device $frame] $net] {lindex $column 0}]
}

# strap side, away from the gate row
proc layout::strap_side {frame} {
    return [expr {[dict get $frame gate_side] eq "top" ? "bottom" : "top"}]
}

# TAPS AND RINGS
# A bare column is tied to the ring in local interconnect, to the frame's own ring or to a ring
# side at height ring_y.
proc layout::tie_to_ring {frame column {ring_y ""}} {
    rules column_half li_half
    lassign $column x low high
    if {[strap_side $frame] eq "bottom"} {
        if {$ring_y eq ""} {set ring_y [ring_edge $frame bottom]}
        set end $low
    } else {
        if {$ring_y eq ""} {set ring_y [ring_edge $frame top]}
        set end $high
    }
    if {[dict get $frame bare]} {
        paint_box li [expr {$x - $li_half}] $ring_y [expr {$x + $li_half}] $end
    } else {
        paint_box m1 [expr {$x - $column_half}] $ring_y [expr {$x + $column_half}] $end
        cut_at mcon $x $ring_y
    }
}

# A closed p+ substrate ring in local interconnect on the centre line of the box, tied to NET by
# one cut and via on its bottom side, at the middle or at tap_x, which is returned as a metal2 pin.
# Contacts stop short of the corners, as in the kit's own guard rings.
proc layout::guard_ring {net x1 y1 x2 y2 {tap_x ""}} {
    rules li_half guard_contact_end
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_box li [expr {$ax - $li_half}] [expr {$ay - $li_half}] [expr {$bx + $li_half}] [expr {$by + $li_half}]
        paint_box psd [expr {$ax - $li_half}] [expr {$ay - $li_half}] [expr {$bx + $li_half}] [expr {$by + $li_half}]
        if {$ax == $bx} {
            paint_box psc [expr {$ax - $li_half}] [expr {$ay + $guard_contact_end}] \
                [expr {$bx + $li_half}] [expr {$by - $guard_contact_end}]
        } else {
            paint_box psc [expr {$ax + $guard_contact_end}] [expr {$ay - $li_half}] \
                [expr {$bx - $guard_contact_end}] [expr {$by + $li_half}]
        }
    }
    set x [expr {$tap_x eq "" ? ($x1 + $x2) / 2 : $tap_x}]
    body_tap $x $y1
    return [list $net $x $y1 m2]
}

proc layout::body_tap {x y} {
    cut_at mcon $x $y
    cut_at via1 $x $y
}

# Body tap at the ring's left end, inset along the edge, given as a metal2 pin.
proc layout::body_pin {device frame edge} {
    rules body_inset
    set x [expr {[ring_edge $frame left] + $body_inset}]
    set y [ring_edge $frame $edge]
    body_tap $x $y
    return [list [dict get $device b] $x $y m2]
}

# COLUMNS
# Where a column is taken up to metal1. A bare column gets a contact at its end, kept clear of the
# gate contacts.
proc layout::column_contact {frame column side} {
    rules pad_half li_half
    lassign $column x low high
    if {![dict get $frame bare]} {
        return [expr {$side eq "bottom" ? $low : $high}]
    }
    set inset [expr {$side eq [dict get $frame gate_side] ? $pad_half : $li_half}]
    set y [expr {$side eq "bottom" ? $low + $inset : $high - $inset}]
    cut_at mcon $x $y
    return $y
}

# A column joins a strap at height y through the ring on the strap side, in metal1 only when the
# strap is a metal1 wire.
proc layout::drop_to {frame column y {via 1}} {
    rules column_half
    set end [column_contact $frame $column [strap_side $frame]]
    set x [lindex $column 0]
    paint_box m1 [expr {$x - $column_half}] $y [expr {$x + $column_half}] $end
    if {$via} {cut_at via1 $x $y}
}

# The same in metal2 from the column's contact, which keeps the wire a layer further from the ring.
proc layout::drop_m2_to {frame column y} {
    set end [column_contact $frame $column [strap_side $frame]]
    set x [lindex $column 0]
    cut_at via1 $x $end
    riser_m2 $x $y $end
}

# A column leaves through the gate row in metal2 and runs on to height y.
proc layout::rise_to {frame column y} {
    rules contact_overhang
    lassign $column x low high
    set side [dict get $frame gate_side]
    set start [column_contact $frame $column $side]
    if {![dict get $frame bare]} {
        set start [expr {$side eq "top" ? $start - $contact_overhang : $start + $contact_overhang}]
    }
    cut_at via1 $x $start
    riser_m2 $x $start $y
}

# Columns on NET are carried to height Y by MOVE (drop_to or rise_to, with any extra arguments),
# the others are tied to the ring, and the gates are joined. Returns the x of each carried column.
proc layout::carry_columns {device frame net move y args} {
    set xs {}
    foreach column [dict get $frame columns] column_net [column_nets $device $frame] {
        if {$column_net eq $net} {
            $move $frame $column $y {*}$args
            lappend xs [lindex $column 0]
        } else {
            tie_to_ring $frame $column
        }
    }
    gate_bar $frame
    return $xs
}

# GATE EXITS
proc layout::gate_bar {frame} {
    rules column_half
    set y [dict get $frame gate_y]
    paint_box m1 [dict get $frame gate_left] [expr {$y - $column_half}] \
        [dict get $frame gate_right] [expr {$y + $column_half}]
}

# A via at an end of the bar moves inwards along it by a track pitch at a time while its stub would
# meet a stub of another net at one of avoid_xs.
proc layout::gate_via {frame {side right} {avoid_xs {}}} {
    rules pad_half
    set left [expr {[dict get $frame gate_left] + $pad_half}]
    set right [expr {[dict get $frame gate_right] - $pad_half}]
    switch $side {
        right {set x [clear_x $right $left $avoid_xs]}
        left {set x [clear_x $left $right $avoid_xs]}
        centre {set x [expr {($left + $right) / 2}]}
    }
    set y [dict get $frame gate_y]
    cut_at via1 $x $y
    return [list $x $y]
}

# One metal1 bar across the gate rows of frames that stand side by side in a row. Returns the
# middle of the bar.
proc layout::gate_bars {frames} {
    rules column_half
    set first [lindex $frames 0]
    set last [lindex $frames end]
    set y [dict get $first gate_y]
    set left [dict get $first gate_left]
    set right [dict get $last gate_right]
    paint_box m1 $left [expr {$y - $column_half}] $right [expr {$y + $column_half}]
    return [list [expr {($left + $right) / 2}] $y]
}

# A gate row tied in local interconnect from the middle of its contacts to height y.
proc layout::gate_tie {frame y} {
    rules li_half
    set x [expr {([dict get $frame gate_left] + [dict get $frame gate_right]) / 2}]
    paint_box li [expr {$x - $li_half}] [dict get $frame gate_y] [expr {$x + $li_half}] $y
}

# gate bar carried out past the ring
proc layout::gate_exit {frame side {outside ""}} {
    rules column_half pin_outside
    if {$outside eq ""} {set outside $pin_outside}
    set y [dict get $frame gate_y]
    if {$side eq "left"} {
        set x [expr {[ring_edge $frame left] - $outside}]
        paint_box m1 $x [expr {$y - $column_half}] \
            [dict get $frame gate_left] [expr {$y + $column_half}]
    } else {
        set x [expr {[ring_edge $frame right] + $outside}]
        paint_box m1 [dict get $frame gate_right] [expr {$y - $column_half}] \
            $x [expr {$y + $column_half}]
    }
    return [list $x $y]
}

# TERMINAL STRAPS
# Column nets that need a metal2 strap, drain first. A net on the body is tied to the ring instead.
proc layout::strap_nets {device} {
    set nets {}
    foreach terminal {d s} {
        set net [dict get $device $terminal]
        if {$net eq [dict get $device b]} continue
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Straps run under the ring, the first leaving on the left and the second on the right. Each pin
# is a point from which a metal2 stub runs on to a channel. A net already wired in metal1 at the
# strap's height only gets its columns dropped to it.
proc layout::mos_straps {device frame {wired {}}} {
    rules strap_drop strap_pitch pin_outside
    set nets [column_nets $device $frame]
    set straps [strap_nets $device]
    foreach column [dict get $frame columns] net $nets {
        if {$net ni $straps} {tie_to_ring $frame $column}
    }
    set ring_y [ring_edge $frame bottom]
    set pins {}
    set index 0
    foreach net $straps {
        set y [expr {$ring_y - $strap_drop - $index * $strap_pitch}]
        if {$net in $wired} {
            foreach column [columns_of $frame $nets $net] {
                drop_to $frame $column $y 0
            }
            incr index
            continue
        }
        if {$index == 0} {
            set exit [expr {[ring_edge $frame left] - $pin_outside}]
        } else {
            set exit [expr {[ring_edge $frame right] + $pin_outside}]
        }
        set xs [list $exit]
        foreach column [columns_of $frame $nets $net] {
            drop_to $frame $column $y
            lappend xs [lindex $column 0]
        }
        strap_m2 $xs $y
        lappend pins [list $net $exit $y m2]
        incr index
    }
    return $pins
}

# PINS
# A row device: straps below, the gate via at the right end of the bar and the body taken from the
# top left of the ring. The gate via keeps clear of the stubs of other nets among its own pins and
# the pins in clear, which come from above into the same channel.
proc layout::mos_pins {device shape ox oy {clear {}}} {
    set frame [mos_frame $shape $ox $oy]
    set pins [mos_straps $device $frame]
    set body [body_pin $device $frame top]
    set gate [dict get $device g]
    gate_bar $frame
    set avoid_xs [other_xs [concat $clear $pins [list $body]] $gate]
    lappend pins [list $gate {*}[gate_via $frame right $avoid_xs] m2] $body
    return $pins
}

# A resistor's ends take a via where they are, the ends of its segments are joined in metal1, and
# its body is taken from the top left of the ring.
proc layout::res_pins {device shape ox oy} {
    rules body_inset column_half
    set pins {}
    foreach end [dict get $shape ends] net [list [dict get $device r0] [dict get $device r1]] {
        lassign $end x y
        cut_at via1 [expr {$ox + $x}] [expr {$oy + $y}]
        lappend pins [list $net [expr {$ox + $x}] [expr {$oy + $y}] m2]
    }
    foreach link [dict get $shape links] {
        lassign $link first second
        lassign $first x y1
        set y2 [lindex $second 1]
        paint_box m1 [expr {$ox + $x - $column_half}] [expr {$oy + $y1}] \
            [expr {$ox + $x + $column_half}] [expr {$oy + $y2}]
    }
    lassign [dict get $shape ring] x1 y1 x2 y2
    set body_x [expr {$ox + $x1 + $body_inset}]
    set body_y [expr {$oy + $y2}]
    body_tap $body_x $body_y
    lappend pins [list [dict get $device sub] $body_x $body_y m2]
    return $pins
}

proc layout::pin_nets {device} {
    if {[dict get $device type] eq "res"} {
        return [lsort -unique [list [dict get $device r0] [dict get $device r1] [dict get $device sub]]]
    }
    return [concat [strap_nets $device] [dict get $device g] [dict get $device b]]
}

# Straps hang below the ring, so a MOS cell takes more room than its box.
proc layout::footprint {device shape} {
    rules strap_drop strap_pitch riser_half
    lassign [dict get $shape bbox] x1 y1 x2 y2
    if {[dict get $device type] eq "res"} {
        return [list $x1 $y1 $x2 $y2]
    }
    set count [llength [strap_nets $device]]
    if {$count > 0} {
        set low [expr {[lindex [dict get $shape ring] 1] - $strap_drop \
            - ($count - 1) * $strap_pitch - $riser_half}]
        set y1 [expr {min($y1, $low)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ROWS
# Cells hang from the top of the row, so that the stubs of the shorter ones stay short.
proc layout::row_height {row} {
    set height 0
    foreach slot $row {
        set device [device [slot_name $slot]]
        lassign [footprint $device [lindex [device_cell $device] 1]] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    return $height
}

proc layout::place_row {row row_top where {left ""} {clear {}}} {
    rules row_margin device_gap
    set x [expr {$left eq "" ? $row_margin : $left}]
    set pins {}
    foreach slot $row {
        set name [slot_name $slot]
        set device [device $name]
        lassign [device_cell $device] cell shape
        lassign [footprint $device $shape] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$row_top - $by2}]
        if {[string match room:* $slot]} {
        } elseif {[dict get $device type] eq "res"} {
            place_cell $name $cell $ox $oy 90
            report_place $name $where [expr {$ox + $bx1}] [expr {$oy + $by1}]
            lappend pins {*}[res_pins $device $shape $ox $oy]
        } else {
            place_cell $name $cell $ox $oy
            report_place $name $where [expr {$ox + $bx1}] [expr {$oy + $by1}]
            lappend pins {*}[mos_pins $device $shape $ox $oy $clear]
        }
        set x [expr {$x + $bx2 - $bx1 + $device_gap}]
    }
    return [list $pins [expr {$row_top - [row_height $row]}]]
}

# Rows above a core stand from the bottom up, each over the channel of the pins below it, and the
# last one gets a channel of its own. A tall device named as beside stands at the left end of the
# rows from the bottom of the first, the rows start right of it, and its pins join the last
# channel. Returns the tracks of each channel.
proc layout::rows_above {rows pins bottom order {beside ""}} {
    rules channel_margin row_margin
    lassign [build_channel $pins [expr {$bottom + $channel_margin}] $order] tracks channel_top
    set channels [list $tracks]
    set row_bottom [expr {$channel_top + $row_margin}]
    set left ""
    set beside_pins {}
    if {$beside ne ""} {
        lassign [place_beside $beside $row_margin $row_bottom] beside_pins left
    }
    set index 1
    foreach row $rows {
        set row_top [expr {$row_bottom + [row_height $row]}]
        lassign [place_row $row $row_top "row $index above" $left] pins
        if {$index == [llength $rows]} {lappend pins {*}$beside_pins}
        lassign [build_channel $pins [expr {$row_top + $channel_margin}] $order] tracks channel_top
        lappend channels $tracks
        set row_bottom [expr {$channel_top + $row_margin}]
        incr index
    }
    return $channels
}

# A MOS device with the bottom left of its footprint at (x, y). Returns its pins and the x where the
# next device may start.
proc layout::place_beside {name x y} {
    rules device_gap
    set device [device $name]
    lassign [device_cell $device] cell shape
    lassign [footprint $device $shape] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    place_cell $name $cell $ox $oy
    report_place $name "beside the rows above" $x $y
    return [list [mos_pins $device $shape $ox $oy] [expr {$x + $bx2 - $bx1 + $device_gap}]]
}

# Rows below a core stand from the top down, each under its channel. The channel under the core
# also takes the core's pins that face down, so its nets are gathered before the row under it is
# placed, and the row's gate vias keep clear of those pins.
proc layout::rows_below {rows pins top order} {
    rules channel_margin row_margin track_pitch
    if {[llength $rows] == 0 && [llength $pins] > 0} {
        error "pins face down from the core, but no row below gives them a channel"
    }
    set channels {}
    set channel_top [expr {$top - $row_margin}]
    set index 1
    foreach row $rows {
        set nets [row_nets $row]
        foreach pin $pins {
            if {[lindex $pin 0] ni $nets} {lappend nets [lindex $pin 0]}
        }
        set channel_bottom [expr {$channel_top - [llength $nets] * $track_pitch}]
        lassign [place_row $row [expr {$channel_bottom - $channel_margin}] "row $index below" "" \
            $pins] row_pins row_bottom
        lassign [build_channel [concat $row_pins $pins] $channel_bottom $order] tracks
        lappend channels $tracks
        set channel_top [expr {$row_bottom - $row_margin}]
        set pins {}
        incr index
    }
    return $channels
}

proc layout::row_nets {row} {
    set nets {}
    foreach slot $row {
        if {[string match room:* $slot]} continue
        foreach net [pin_nets [device $slot]] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# CHANNELS
# One metal3 track per net, in the given order from the bottom up and then in the order found.
# Pins below the channel reach it with a metal2 stub from below, pins above it from above, and
# metal4 pins with a metal4 stub.
proc layout::channel_order {nets order} {
    set ordered {}
    foreach net [concat $order $nets] {
        if {$net in $nets && $net ni $ordered} {lappend ordered $net}
    }
    return $ordered
}

proc layout::build_channel {pins channel_bottom order} {
    variable obstacles
    rules track_pitch riser_half pad_half
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set tracks {}
    set index 0
    foreach net [channel_order $nets $order] {
        dict set tracks $net [list [expr {$channel_bottom + $track_pitch / 2 + $index * $track_pitch}]]
        incr index
    }

    set stubs {}
    foreach pin $pins {
        lassign $pin net px py layer
        set ty [lindex [dict get $tracks $net] 0]
        if {$layer eq "m4"} {
            set stub [list [expr {$px - $riser_half}] [expr {min($py, $ty) - $riser_half}] \
                [expr {$px + $riser_half}] [expr {max($py, $ty) + $riser_half}]]
            paint_box m4 {*}$stub
            cut_at via3 $px $ty
            lappend obstacles $stub
        } else {
            set reach [expr {$py < $ty ? -$pad_half : $pad_half}]
            set stub [list $net $px [expr {min($py + $reach, $ty)}] [expr {max($py + $reach, $ty)}]]
            foreach other $stubs {
                lassign $other other_net ox oy1 oy2
                if {$other_net ne $net && [stubs_meet $ox $px]
                        && [lindex $stub 3] > $oy1 && [lindex $stub 2] < $oy2} {
                    error "stubs of $net and $other_net meet near x [expr {$px / 200.0}] um"
                }
            }
            lappend stubs $stub
            riser_m2 $px [expr {$py + $reach}] $ty
            cut_at via2 $px $ty
        }
        dict lappend tracks $net $px
    }
    return [list $tracks [expr {$channel_bottom + $index * $track_pitch}]]
}

# Whether metal2 stubs at x1 and x2 would meet where their runs overlap in y
proc layout::stubs_meet {x1 x2} {
    rules stub_half pad_half stub_space
    return [expr {abs($x1 - $x2) < $stub_half + $pad_half + $stub_space}]
}

# The x of the pins of nets other than net
proc layout::other_xs {pins net} {
    return [lmap pin $pins {
        if {[lindex $pin 0] ne $net} {lindex $pin 1} else continue
    }]
}

# The first x from start towards limit, a track pitch at a time, where a stub meets none of
# avoid_xs, or start where there is none, so that the channel reports the stubs that meet.
proc layout::clear_x {start limit avoid_xs} {
    rules track_pitch
    set step [expr {$limit < $start ? -$track_pitch : $track_pitch}]
    for {set x $start} {($limit - $x) * $step >= 0} {incr x $step} {
        set clear 1
        foreach avoid_x $avoid_xs {
            if {[stubs_meet $x $avoid_x]} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
    }
    return $start
}

proc layout::add_obstacle {box} {
    variable obstacles
    lappend obstacles $box
}

# RISERS
# A net that meets more than one channel is joined by a metal4 riser beside one of its own stubs,
# where metal4 is free, or else in a field on the left. Nets take their places in the given order
# and then in the order found.
proc layout::riser_nets {channels order} {
    set spans {}
    foreach tracks $channels {
        dict for {net track} $tracks {
            dict lappend spans $net [lindex $track 0]
        }
    }
    set nets {}
    foreach net [concat $order [dict keys $spans]] {
        if {[dict exists $nets $net] || ![dict exists $spans $net]} continue
        if {[llength [dict get $spans $net]] > 1} {
            dict set nets $net [dict get $spans $net]
        }
    }
    return $nets
}

proc layout::riser_is_free {x y1 y2 obstacles} {
    rules riser_half metal4_space
    set reach [expr {$riser_half + $metal4_space}]
    foreach obstacle $obstacles {
        lassign $obstacle ox1 oy1 ox2 oy2
        if {$x + $reach > $ox1 && $x - $reach < $ox2
                && $y2 + $metal4_space > $oy1 && $y1 - $metal4_space < $oy2} {
            return 0
        }
    }
    return 1
}

# Returns the x of each riser.
proc layout::risers {channels order} {
    variable obstacles
    rules riser_half riser_pitch riser_offset
    set riser_x {}
    set field_x [expr {-$riser_pitch / 2}]
    dict for {net ys} [riser_nets $channels $order] {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $riser_half}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $riser_half}]
        set candidates {}
        foreach tracks $channels {
            if {[dict exists $tracks $net]} {
                foreach px [lsort -integer [lrange [dict get $tracks $net] 1 end]] {
                    lappend candidates [expr {$px - $riser_offset}] [expr {$px + $riser_offset}]
                }
            }
        }
        set chosen ""
        foreach candidate $candidates {
            if {[riser_is_free $candidate $y1 $y2 $obstacles]} {
                set chosen $candidate
                break
            }
        }
        if {$chosen eq ""} {
            set chosen $field_x
            set field_x [expr {$field_x - $riser_pitch}]
        }
        dict set riser_x $net $chosen
        puts [format "layout: riser of %s at x %.2f um" $net [expr {$chosen / 200.0}]]
        lappend obstacles [list [expr {$chosen - $riser_half}] $y1 [expr {$chosen + $riser_half}] $y2]
        paint_box m4 [expr {$chosen - $riser_half}] $y1 [expr {$chosen + $riser_half}] $y2
    }
    return $riser_x
}

# TRACKS
# Each track reaches from its first via to its last, and a net without a label so far is labelled
# on its first track between its first two vias, so that the label stays on metal3. Returns the
# label places.
proc layout::tracks {channels riser_x label_at} {
    rules riser_half riser_offset track_half track_length
    foreach tracks $channels {
        dict for {net track} $tracks {
            set ty [lindex $track 0]
            set xs [lrange $track 1 end]
            if {[dict exists $riser_x $net]} {
                lappend xs [dict get $riser_x $net]
                cut_at via3 [dict get $riser_x $net] $ty
            }
            set xs [lsort -integer $xs]
            set left [expr {[lindex $xs 0] - $riser_half}]
            set right [expr {max([lindex $xs end] + $riser_half, $left + $track_length)}]
            paint_box m3 $left [expr {$ty - $track_half}] $right [expr {$ty + $track_half}]
            if {![dict exists $label_at $net]} {
                if {[llength $xs] > 1} {
                    set lx [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
                } else {
                    set lx [expr {[lindex $xs 0] + $riser_offset / 2}]
                }
                dict set label_at $net [list $lx $ty m3]
            }
        }
    }
    return $label_at
}

proc layout::port_nets {} {
    variable ports
    return $ports
}

# LABELS
# A label stands at a point, as {x y layer}, or covers a box, as {x1 y1 x2 y2 layer}, which makes
# the whole box the port in the abstract. Ports are made in the netlist's order.
proc layout::labels {label_at} {
    variable ports
    rules label_half
    dict for {net place} $label_at {
        if {[llength $place] == 5} {
            lassign $place x1 y1 x2 y2 layer
            box values $x1 $y1 $x2 $y2
        } else {
            lassign $place lx ly layer
            box values [expr {$lx - $label_half}] [expr {$ly - $label_half}] \
                [expr {$lx + $label_half}] [expr {$ly + $label_half}]
        }
        label $net c $layer
    }
    foreach net $ports {
        if {![dict exists $label_at $net]} {
            error "port $net is not connected to any device"
        }
        findlabel $net
        port make
    }
}

# BUILD
# A block is a namespace named after its cell, with two procs: cells generates and measures every
# device cell before the layout is opened, and floorplan draws the cell and returns the places of
# its labels as net {x y layer}.
proc layout::build {cell parameter_file gds_file} {
    variable devices
    variable ports
    variable obstacles
    set handle [open $parameter_file]
    set parameters [read $handle]
    close $handle
    set ports [dict get $parameters ports]
    set devices [dict get $parameters devices]
    set obstacles {}

    ::${cell}::cells
    load $cell
    units internal
    labels [::${cell}::floorplan]
    write_gds $cell $gds_file
}

# Every slot must name a device of the netlist, and every device must have a place and a type that
# the library can draw.
proc layout::check_places {placed slots} {
    variable devices
    foreach slot [concat $placed $slots] {
        set name [slot_name $slot]
        if {![dict exists $devices $name]} {
            error "placement names $name, which is not in the netlist"
        }
    }
    foreach {name device} $devices {
        if {[lsearch -exact $placed $name] < 0} {
            error "device $name has no place"
        }
        if {[dict get $device type] ni {nfet pfet mim res}} {
            error "device $name has type [dict get $device type], which the layout cannot draw"
        }
    }
}

# The GDS is written under a partial name and then renamed, so that a failed run leaves no GDS
# that make would take as built.
proc layout::write_gds {cell gds_file} {
    lassign [top_box] x1 y1 x2 y2
    puts [format "layout: cell %s is %.2f um by %.2f um" $cell \
        [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    set partial [file rootname $gds_file].part.gds
    gds write $partial
    file rename -force $partial $gds_file
    puts "layout: wrote $gds_file"
}

# ABSTRACT
# Everything but the pins is hidden under one obstruction per layer, because the block is placed
# whole and nothing is routed through it.
proc layout::write_lef {cell gds_file lef_file} {
    gds read $gds_file
    if {[cellname list exists $cell] eq 0} {
        error "$gds_file holds no cell $cell"
    }
    load $cell
    set partial [file rootname $lef_file].part.lef
    lef write $partial -hide
    file rename -force $partial $lef_file
    puts "lef: wrote $lef_file"
}

# BATCH RUN
# A Tcl error in Magic's batch run still ends it with exit status 0, so the error is caught here
# and the run ends with status 1. The message comes after the trace, because make shows the last
# lines of the log.
proc layout::batch {tag script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr $::errorInfo
        puts stderr "$tag: $message"
        exit 1
    }
    quit -noprompt
}
