set parameter_file build/layout/csa_params.tcl
set gds_file build/gds/csa.gds

# PLACEMENT
# M1, M2, M3, M4, Cf, the pair M10 and M11, M12 and the tail M15 and M16
# form the core, which is placed by the procedures under CORE. The other
# devices stand in rows below and above the core, listed from the core
# outwards, so that the filter capacitors M13 and M18 take the outermost
# rows. A "room" slot is left empty with the width of the device named after
# it.
set core_devices {M1 M2 M3 M4 Cf M10 M11 M12 M15 M16}
set rows_below {
    {M14}
    {M13}
}
set rows_above {
    {M8 M9 M7 M6 M5}
    {R17}
    {M18}
}

# The pair keeps a slot for a dummy at each end and two slots for the second
# halves of an ABBA split.
set pair_slots {room:M10 M10 M11 room:M11 room:M11 room:M11}

# Tracks in each channel from the bottom up, and the order in which risers
# are given a place. Nets that are not listed follow in the order found.
set track_order {vss kg ikrum vref ibias pdiode vdd pbias}
set riser_order {vss vdd kg pbias vref ikrum ibias pdiode}

# DIMENSIONS
# Lengths are in Magic internal units of 5 nm.
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

set device_gap [um 1.5]
set well_gap [um 1.4]
set spine_clearance [um 0.64]
set gate_link_outside [um 1.5]
set column_half [um 0.115]
set contact_overhang [um 0.06]
set pad_half [um 0.16]
set metal4_space [um 0.3]
set pin_outside [um 0.4]
set body_inset [um 0.5]
set strap_drop [um 0.45]
set strap_pitch [um 0.6]
set stub_half [um 0.13]
set track_half [um 0.19]
set track_pitch [um 0.7]
set riser_half [um 0.2]
set riser_pitch [um 1.0]
set riser_offset [um 0.6]
set track_length [um 0.8]
set channel_margin [um 0.6]
set row_margin [um 0.8]
set input_room [um 1.5]
set plate_lift [um 1.5]
set plate_contact [um 0.2]
set stub_space [um 0.14]
set li_half [um 0.085]

# Cf's top plate contact covers this share of the plate, on the side away
# from the bottom plate contact, which keeps the plates' fringe small.
set mim_coverage +30

# DRAWING PRIMITIVES
proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc paint_centred {layer x y half_x half_y} {
    paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# CUTS
# Half sizes in internal units of each cut and of its metal pads. A pad reaches beyond the cut in
# the direction where the directional enclosure rules ask for it; a via1 pad is 0.32 um long.
set cut_shapes {
    mcon {{mcon 17 17} {m1 32 32}}
    via1 {{via1 26 26} {m1 32 26} {m2 26 32}}
    via2 {{via2 28 28} {m2 28 37} {m3 33 33}}
    via3 {{via3 32 32} {m3 38 32} {m4 40 40}}
}

proc cut_at {cut x y} {
    foreach shape [dict get $::cut_shapes $cut] {
        lassign $shape layer half_x half_y
        paint_centred $layer $x $y $half_x $half_y
    }
}

# A metal2 to metal4 stack, its metal3 island grown to the minimum area.
proc stack_at {x y} {
    cut_at via2 $x $y
    cut_at via3 $x $y
    paint_centred m3 $x $y 50 50
}

# metal2 runs
proc strap_m2 {x1 x2 y} {
    global pad_half
    paint_box m2 [expr {min($x1, $x2) - $pad_half}] [expr {$y - $pad_half}] \
        [expr {max($x1, $x2) + $pad_half}] [expr {$y + $pad_half}]
}

proc riser_m2 {x y1 y2} {
    global stub_half
    paint_box m2 [expr {$x - $stub_half}] $y1 [expr {$x + $stub_half}] $y2
}

# MEASUREMENT
# Chunks of one layer met along a horizontal line through the loaded cell,
# from left to right.
proc chunks_along {layer y x_left x_right} {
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

proc layer_bbox {layer} {
    select top cell
    select clear
    select area $layer
    set area [select bbox]
    select clear
    return $area
}

# Magic keeps a column of contacts as one area, so a chunk on the row of
# contacts away from the gates spans the whole column. A bare cell has
# metal contacts on its gates only, and its columns are the diffusion
# contact strips met across their own middle.
proc measure_mos {cell type gate_side bare} {
    load $cell
    select top cell
    set bbox [box values]
    set ring [property FIXED_BBOX]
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

proc measure_mim {cell} {
    load $cell
    select top cell
    set bbox [box values]
    return [dict create bbox $bbox top [layer_bbox mimcc] capacitor [layer_bbox mimcap] plate [layer_bbox m3]]
}

# DEVICE CELLS
# One generated cell for each set of parameters. The generator's w is the
# finger width.
proc mos_cell {type model finger_w l nf gate_side bare} {
    global cells
    if {$gate_side eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set arguments [list w $finger_w l $l nf $nf guard 1 {*}$contacts]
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

proc mim_cell {w l} {
    global cells mim_coverage
    set key "mim $w $l"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l ccov $mim_coverage]
        dict set cells $key [list $cell [measure_mim $cell]]
    }
    return [dict get $cells $key]
}

# A poly resistor is generated straight in its own n-well ring, which ties its body, and is
# placed turned by 90 degrees, so that it lies along a row. The shape is given turned.
proc res_cell {model w l} {
    global cells
    set key "$model $w $l"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l guard 1 n_guard 1]
        load $cell
        select top cell
        set bbox [box values]
        set ring [property FIXED_BBOX]
        lassign $bbox x1 y1 x2 y2
        set ends {}
        foreach half [list [list $x1 0 $x2 $y2] [list $x1 $y1 $x2 0]] {
            box values {*}$half
            select clear
            select area m1
            lassign [select bbox] mx1 my1 mx2 my2
            lappend ends [list [expr {($mx1 + $mx2) / 2}] [expr {($my1 + $my2) / 2}]]
        }
        select clear
        set turned [dict create cell $cell]
        foreach item {bbox ring} box [list $bbox $ring] {
            lassign $box bx1 by1 bx2 by2
            dict set turned $item [list $by1 [expr {-$bx2}] $by2 [expr {-$bx1}]]
        }
        dict set turned ends [lmap end $ends {list [lindex $end 1] [expr {-[lindex $end 0]}]}]
        dict set cells $key [list $cell $turned]
    }
    return [dict get $cells $key]
}

proc device_cell {device {gate_side top} {bare 0} {nf ""}} {
    switch [dict get $device type] {
        mim {return [mim_cell [dict get $device w] [dict get $device l]]}
        res {return [res_cell [dict get $device model] [dict get $device w] [dict get $device l]]}
    }
    if {$nf eq ""} {set nf [dict get $device nf]}
    return [mos_cell [dict get $device type] [dict get $device model] [dict get $device finger_w] \
        [dict get $device l] $nf $gate_side $bare]
}

proc place_cell {name cell ox oy {orientation ""}} {
    if {$orientation eq ""} {
        set instance [getcell $cell child 0 0 parent $ox $oy]
    } else {
        set instance [getcell $cell $orientation child 0 0 parent $ox $oy]
    }
    select cell $instance
    identify $name
    select clear
}

proc report_place {name where x y} {
    puts [format "layout: %s placed in %s at x %.2f um, y %.2f um" $name $where \
        [expr {$x / 200.0}] [expr {$y / 200.0}]]
}

# MOS FRAMES
# The ring, the contact columns and the gate row of a placed MOS cell. The
# ends of a column with metal are taken a little inside the generated
# metal1.
proc mos_frame {shape ox oy} {
    global contact_overhang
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

proc ring_edge {frame side} {
    lassign [dict get $frame ring] x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

# The drain takes the columns of the parity that has fewer of them, which
# keeps the drain diffusion small.
proc column_nets {device frame} {
    set count [llength [dict get $frame columns]]
    set drain_parity [expr {($count / 2) < (($count + 1) / 2) ? 1 : 0}]
    set nets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend nets [dict get $device [expr {$index % 2 == $drain_parity ? "d" : "s"}]]
    }
    return $nets
}

proc columns_of {frame nets net} {
    set found {}
    foreach column [dict get $frame columns] column_net $nets {
        if {$column_net eq $net} {lappend found $column}
    }
    return $found
}

# strap side, away from the gate row
proc strap_side {frame} {
    return [expr {[dict get $frame gate_side] eq "top" ? "bottom" : "top"}]
}

# A bare column is tied to the ring in local interconnect.
proc tie_to_ring {frame column} {
    global column_half li_half
    lassign $column x low high
    if {[strap_side $frame] eq "bottom"} {
        set ring_y [ring_edge $frame bottom]
        set end $low
    } else {
        set ring_y [ring_edge $frame top]
        set end $high
    }
    if {[dict get $frame bare]} {
        paint_box li [expr {$x - $li_half}] $ring_y [expr {$x + $li_half}] $end
    } else {
        paint_box m1 [expr {$x - $column_half}] $ring_y [expr {$x + $column_half}] $end
        cut_at mcon $x $ring_y
    }
}

# Where a column is taken up to metal1. A bare column gets a contact at its
# end, kept clear of the gate contacts.
proc column_contact {frame column side} {
    global pad_half li_half
    lassign $column x low high
    if {![dict get $frame bare]} {
        return [expr {$side eq "bottom" ? $low : $high}]
    }
    set inset [expr {$side eq [dict get $frame gate_side] ? $pad_half : $li_half}]
    set y [expr {$side eq "bottom" ? $low + $inset : $high - $inset}]
    cut_at mcon $x $y
    return $y
}

# A column joins a strap at height y through the ring on the strap side,
# in metal1 only when the strap is a metal1 wire.
proc drop_to {frame column y {via 1}} {
    global column_half
    set end [column_contact $frame $column [strap_side $frame]]
    set x [lindex $column 0]
    paint_box m1 [expr {$x - $column_half}] $y [expr {$x + $column_half}] $end
    if {$via} {cut_at via1 $x $y}
}

# The same in metal2 from the column's contact, which keeps the wire a layer
# further from the ring.
proc drop_m2_to {frame column y} {
    set end [column_contact $frame $column [strap_side $frame]]
    set x [lindex $column 0]
    cut_at via1 $x $end
    riser_m2 $x $y $end
}

# A column leaves through the gate row in metal2 and runs on to height y.
proc rise_to {frame column y} {
    global contact_overhang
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
proc carry_columns {device frame net move y args} {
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

proc gate_bar {frame} {
    global column_half
    set y [dict get $frame gate_y]
    paint_box m1 [dict get $frame gate_left] [expr {$y - $column_half}] \
        [dict get $frame gate_right] [expr {$y + $column_half}]
}

proc gate_via {frame {side right}} {
    global pad_half
    if {$side eq "right"} {
        set x [expr {[dict get $frame gate_right] - $pad_half}]
    } else {
        set x [expr {[dict get $frame gate_left] + $pad_half}]
    }
    set y [dict get $frame gate_y]
    cut_at via1 $x $y
    return [list $x $y]
}

# gate bar carried out past the ring
proc gate_exit {frame side {outside ""}} {
    global column_half pin_outside
    if {$outside eq ""} {set outside $pin_outside}
    set y [dict get $frame gate_y]
    if {$side eq "left"} {
        set x [expr {[ring_edge $frame left] - $outside}]
        paint_box m1 $x [expr {$y - $column_half}] [dict get $frame gate_left] [expr {$y + $column_half}]
    } else {
        set x [expr {[ring_edge $frame right] + $outside}]
        paint_box m1 [dict get $frame gate_right] [expr {$y - $column_half}] $x [expr {$y + $column_half}]
    }
    return [list $x $y]
}

proc body_tap {x y} {
    cut_at mcon $x $y
    cut_at via1 $x $y
}

# TERMINAL STRAPS
# Column nets that need a metal2 strap, drain first. A net on the body is
# tied to the ring instead.
proc strap_nets {device} {
    set nets {}
    foreach terminal {d s} {
        set net [dict get $device $terminal]
        if {$net eq [dict get $device b]} continue
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Straps run under the ring, the first leaving on the left and the second
# on the right. Each pin is a point from which a metal2 stub runs on to a
# channel. A net already wired in metal1 at the strap's height only gets its
# columns dropped to it.
proc mos_straps {device frame {wired {}}} {
    global strap_drop strap_pitch pin_outside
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
        strap_m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        lappend pins [list $net $exit $y m2]
        incr index
    }
    return $pins
}

# A row device: straps below, the gate via at the right end of the bar and
# the body taken from the top left of the ring.
proc mos_pins {device shape ox oy} {
    global body_inset
    set frame [mos_frame $shape $ox $oy]
    set pins [mos_straps $device $frame]
    gate_bar $frame
    lappend pins [list [dict get $device g] {*}[gate_via $frame] m2]
    set body_x [expr {[ring_edge $frame left] + $body_inset}]
    set body_y [ring_edge $frame top]
    body_tap $body_x $body_y
    lappend pins [list [dict get $device b] $body_x $body_y m2]
    return $pins
}

# A resistor's ends take a via where they are, and its body is taken from the top left of the
# ring.
proc res_pins {device shape ox oy} {
    global body_inset
    set pins {}
    foreach end [dict get $shape ends] net [list [dict get $device r0] [dict get $device r1]] {
        lassign $end x y
        cut_at via1 [expr {$ox + $x}] [expr {$oy + $y}]
        lappend pins [list $net [expr {$ox + $x}] [expr {$oy + $y}] m2]
    }
    lassign [dict get $shape ring] x1 y1 x2 y2
    set body_x [expr {$ox + $x1 + $body_inset}]
    set body_y [expr {$oy + $y2}]
    body_tap $body_x $body_y
    lappend pins [list [dict get $device sub] $body_x $body_y m2]
    return $pins
}

proc pin_nets {device} {
    if {[dict get $device type] eq "res"} {
        return [lsort -unique [list [dict get $device r0] [dict get $device r1] [dict get $device sub]]]
    }
    return [concat [strap_nets $device] [dict get $device g] [dict get $device b]]
}

# Straps hang below the ring, so a MOS cell takes more room than its box.
proc footprint {device shape} {
    global strap_drop strap_pitch riser_half
    lassign [dict get $shape bbox] x1 y1 x2 y2
    if {[dict get $device type] eq "res"} {
        return [list $x1 $y1 $x2 $y2]
    }
    set count [llength [strap_nets $device]]
    if {$count > 0} {
        set low [expr {[lindex [dict get $shape ring] 1] - $strap_drop - ($count - 1) * $strap_pitch - $riser_half}]
        set y1 [expr {min($y1, $low)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ROWS
# Cells hang from the top of the row, so that the stubs of the shorter ones
# stay short.
proc row_height {row} {
    global devices
    set height 0
    foreach slot $row {
        set device [dict get $devices [lindex [split $slot :] end]]
        lassign [footprint $device [lindex [device_cell $device] 1]] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    return $height
}

proc place_row {row row_top where} {
    global devices row_margin device_gap
    set x $row_margin
    set pins {}
    foreach slot $row {
        set name [lindex [split $slot :] end]
        set device [dict get $devices $name]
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
            lappend pins {*}[mos_pins $device $shape $ox $oy]
        }
        set x [expr {$x + $bx2 - $bx1 + $device_gap}]
    }
    return [list $pins [expr {$row_top - [row_height $row]}]]
}

proc row_nets {row} {
    global devices
    set nets {}
    foreach slot $row {
        if {[string match room:* $slot]} continue
        foreach net [pin_nets [dict get $devices $slot]] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# CHANNELS
# One metal3 track per net. Pins below the channel reach it with a metal2
# stub from below, pins above it from above, and metal4 pins with a metal4
# stub.
proc channel_order {nets} {
    global track_order
    set ordered {}
    foreach net [concat $track_order $nets] {
        if {$net in $nets && $net ni $ordered} {lappend ordered $net}
    }
    return $ordered
}

proc build_channel {pins channel_bottom} {
    global track_pitch riser_half stub_half pad_half stub_space obstacles
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set tracks {}
    set index 0
    foreach net [channel_order $nets] {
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
                if {$other_net ne $net && abs($ox - $px) < $stub_half + $pad_half + $stub_space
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

# RISER PLACES
proc riser_is_free {x y1 y2 obstacles} {
    global riser_half metal4_space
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

# CORE
# M2 is drawn in two halves, the lower one mirrored, around one drain strap,
# the spine, which M3 joins from above and M1 from below. The halves keep
# their wells apart, so that the spine runs over the substrate and not over
# a well on vdd. LVS merges the
# parallel halves. The input runs in one metal1 wire at the height of M1's
# gate row and the output in one metal2 bus at the top of Cf, with Cf and the
# pair standing between them, M12 under the wire and M4 over the bus. The
# tail M16 hangs under the pair, which keeps ks a short metal1 wire.
proc build_core {} {
    global devices core_devices pair_slots row_margin device_gap well_gap spine_clearance gate_link_outside
    global strap_drop strap_pitch
    global pad_half column_half body_inset input_room plate_lift plate_contact riser_half

    foreach name $core_devices {
        set $name [dict get $devices $name]
    }
    set fold [dict get $M2 d]
    set in [dict get $M1 g]
    set out [dict get $M3 d]
    set ks [dict get $M10 s]
    foreach {check message} [list \
        [expr {[dict get $M1 d] eq $fold && [dict get $M3 s] eq $fold}] "M1, M2 and M3 do not share the fold node" \
        [expr {[dict get $Cf top] eq $in && [dict get $M10 d] eq $in && [dict get $M12 d] eq $in}] "Cf, M10 and M12 are not on M1's gate" \
        [expr {[dict get $Cf bottom] eq $out && [dict get $M4 d] eq $out && [dict get $M11 g] eq $out}] "Cf, M4 and M11 are not on M3's drain" \
        [expr {[dict get $M2 s] eq [dict get $M2 b] && [dict get $M4 s] eq [dict get $M4 b]
            && [dict get $M1 s] eq [dict get $M1 b] && [dict get $M12 s] eq [dict get $M12 b]
            && [dict get $M15 s] eq [dict get $M15 b] && [dict get $M16 s] eq [dict get $M16 b]}] "a source of M1, M2, M4, M12, M15 or M16 is not on its body" \
        [expr {[dict get $M11 s] eq $ks && [dict get $M16 d] eq $ks
            && [lsearch [strap_nets $M10] $ks] == [lsearch [strap_nets $M11] $ks]}] "M10, M11 and M16 do not share the tail node at one strap height" \
        [expr {[dict get $M15 d] eq [dict get $M15 g] && [dict get $M16 g] eq [dict get $M15 g]}] "M15 is not the diode on M16's gate" \
        [expr {[dict get $M2 nf] >= 2}] "M2 has fewer than two fingers to split"] {
        if {!$check} {error "core: $message"}
    }
    set up {}
    set down {}
    set spine_xs {}

    # M2 HALVES
    set upper_nf [expr {([dict get $M2 nf] + 1) / 2}]
    set lower_nf [expr {[dict get $M2 nf] / 2}]
    lassign [device_cell $M2 top 1 $upper_nf] upper_cell upper_shape
    lassign [device_cell $M2 bottom 1 $lower_nf] lower_cell lower_shape
    lassign [dict get $upper_shape bbox] ubx1 uby1 ubx2 uby2
    lassign [dict get $upper_shape ring] urx1 ury1 urx2 ury2
    lassign [dict get $lower_shape bbox] lbx1 lby1 lbx2 lby2
    lassign [dict get $lower_shape ring] lrx1 lry1 lrx2 lry2
    set upper_x [expr {$row_margin - $ubx1}]
    set upper_y [expr {$spine_clearance - $uby1}]
    set lower_x [expr {$upper_x + $urx1 - $lrx1}]
    set lower_y [expr {-$spine_clearance - $lby2}]
    place_cell M2_upper $upper_cell $upper_x $upper_y
    place_cell M2_lower $lower_cell $lower_x $lower_y
    report_place "M2 upper half" core [expr {$upper_x + $ubx1}] [expr {$upper_y + $uby1}]
    report_place "M2 lower half" core [expr {$lower_x + $lbx1}] [expr {$lower_y + $lby1}]
    set upper [mos_frame $upper_shape $upper_x $upper_y]
    set lower [mos_frame $lower_shape $lower_x $lower_y]
    foreach half [list $upper $lower] {
        lappend spine_xs {*}[carry_columns $M2 $half $fold drop_m2_to 0]
    }

    # gate rows joined on the left, far enough out that the link stays clear
    # of the spine
    lassign [gate_exit $upper left $gate_link_outside] pbias_x pbias_y
    set lower_gate_y [lindex [gate_exit $lower left $gate_link_outside] 1]
    paint_box m1 [expr {$pbias_x - $pad_half}] $lower_gate_y [expr {$pbias_x + $pad_half}] $pbias_y
    cut_at via1 $pbias_x $pbias_y
    lappend up [list [dict get $M2 g] $pbias_x $pbias_y m2]
    set x [expr {[ring_edge $upper left] + $body_inset}]
    body_tap $x [ring_edge $upper top]
    lappend up [list [dict get $M2 b] $x [ring_edge $upper top] m2]
    set x [expr {[ring_edge $lower left] + $body_inset}]
    body_tap $x [ring_edge $lower bottom]
    lappend down [list [dict get $M2 b] $x [ring_edge $lower bottom] m2]

    # M3
    # M3 stands in a well of its own right of the upper half, so that its
    # body can sit on its source. Its output column leaves across the fold
    # column in metal2, and its gate is taken up at the left end, clear of
    # the output bus.
    lassign [device_cell $M3 top 1] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set ox [expr {$upper_x + $ubx2 + $well_gap - $bx1}]
    set oy [expr {$strap_drop - [lindex [dict get $shape ring] 1]}]
    place_cell M3 $cell $ox $oy
    report_place M3 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set m3_right [expr {$ox + $bx2}]
    set cascode [mos_frame $shape $ox $oy]
    set cascode_nets [column_nets $M3 $cascode]
    foreach column [columns_of $cascode $cascode_nets $fold] {
        drop_to $cascode $column 0
        if {[dict get $M3 b] eq $fold} {tie_to_ring $cascode $column}
        lappend spine_xs [lindex $column 0]
    }
    gate_bar $cascode
    lappend up [list [dict get $M3 g] {*}[gate_via $cascode left] m2]
    if {[dict get $M3 b] ne $fold} {
        set x [ring_edge $cascode left]
        body_tap $x [ring_edge $cascode top]
        lappend up [list [dict get $M3 b] $x [ring_edge $cascode top] m2]
    }

    # M1
    # M1 keeps input_room of free space to the spine and to the lower half,
    # for a guard ring. Its drain columns rise through the gate row to the
    # spine, and the gate row is carried out to the right into the input wire.
    lassign [device_cell $M1 top 1] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set ox [expr {$lower_x + $lbx2 + $input_room - $bx1}]
    set oy [expr {-$input_room - [lindex [dict get $shape ring] 3]}]
    place_cell M1 $cell $ox $oy
    report_place M1 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set m1_right [expr {$ox + $bx2}]
    set input [mos_frame $shape $ox $oy]
    lappend spine_xs {*}[carry_columns $M1 $input $fold rise_to 0]
    lassign [gate_exit $input right] in_x in_y
    set in_xs [list $in_x]
    set x [ring_edge $input left]
    set y [ring_edge $input bottom]
    body_tap $x $y
    lappend down [list [dict get $M1 b] $x $y m2]

    # SPINE
    strap_m2 [tcl::mathfunc::min {*}$spine_xs] [tcl::mathfunc::max {*}$spine_xs] 0

    # CF
    # Cf is turned so that its top plate contact faces the input wire below
    # and the bottom plate's free end faces the output bus above. The input
    # reaches the top plate in metal4, which crosses the plate's margin only.
    lassign [device_cell $Cf] cell shape
    foreach item {bbox top capacitor plate} {
        lassign [dict get $shape $item] x1 y1 x2 y2
        set turned($item) [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
    }
    lassign $turned(bbox) bx1 by1 bx2 by2
    set ox [expr {$m1_right + $device_gap - $bx1}]
    set oy [expr {$in_y + $plate_lift - [lindex $turned(plate) 1]}]
    place_cell Cf $cell $ox $oy 270
    report_place Cf core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set cf_left [expr {$ox + $bx1}]
    set cf_right [expr {$ox + $bx2}]
    lassign $turned(top) tx1 ty1 tx2 ty2
    set x [expr {$ox + ($tx1 + $tx2) / 2}]
    paint_box m4 [expr {$x - $riser_half}] [expr {$in_y - $riser_half}] \
        [expr {$x + $riser_half}] [expr {$oy + $ty1 + $riser_half}]
    stack_at $x $in_y
    cut_at via1 $x $in_y
    lappend in_xs $x
    set plate_x $x

    # The output bus runs at the height of the plate's contact, or lower
    # where a tall Cf would take it past the top of M3's output column.
    lassign $turned(plate) px1 py1 px2 py2
    set contact_y [expr {$oy + $py2 - $plate_contact}]
    if {$contact_y < $oy + [lindex $turned(capacitor) 3] + $plate_contact} {
        error "core: Cf leaves no room for a contact beside its capacitor"
    }
    set output_columns [columns_of $cascode $cascode_nets $out]
    set out_y $contact_y
    foreach column $output_columns {
        set out_y [expr {min($out_y, [lindex $column 2] - $pad_half)}]
    }
    set x [expr {$ox + ($px1 + $px2) / 2}]
    cut_at via2 $x $contact_y
    if {$contact_y != $out_y} {riser_m2 $x $out_y $contact_y}
    set out_xs [list $x]

    # PAIR
    # The pair stands on the input wire. Its bodies are joined by a metal1
    # rail along the top of the rings, which later dummies can share.
    set x [expr {$cf_right + $device_gap}]
    set pair {}
    set rail_left $x
    foreach slot $pair_slots {
        set name [lindex [split $slot :] end]
        set device [dict get $devices $name]
        lassign [device_cell $device top] cell shape
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$in_y + $strap_drop - [lindex [dict get $shape ring] 1]}]
        if {![string match room:* $slot]} {
            place_cell $name $cell $ox $oy
            report_place $name core [expr {$ox + $bx1}] [expr {$oy + $by1}]
            dict set pair $name [mos_frame $shape $ox $oy]
        }
        set rail_right [expr {$x + $bx2 - $bx1}]
        set x [expr {$rail_right + $device_gap}]
    }
    set ks_y [expr {$in_y - [lsearch [strap_nets $M10] $ks] * $strap_pitch}]
    set ks_xs {}
    foreach name {M10 M11} {
        set frame [dict get $pair $name]
        set device [dict get $devices $name]
        lappend down {*}[mos_straps $device $frame [list $in $ks]]
        set nets [column_nets $device $frame]
        lappend in_xs {*}[lmap column [columns_of $frame $nets $in] {lindex $column 0}]
        lappend ks_xs {*}[lmap column [columns_of $frame $nets $ks] {lindex $column 0}]
        gate_bar $frame
        lassign [gate_via $frame] gate_x gate_y
        if {[dict get $device g] eq $out} {
            if {[ring_edge $frame top] + $strap_drop > $out_y} {
                error "core: $name reaches above the output bus"
            }
            riser_m2 $gate_x $gate_y $out_y
            lappend out_xs $gate_x
        } else {
            stack_at $gate_x $gate_y
            lappend up [list [dict get $device g] $gate_x $gate_y m4]
        }
        cut_at mcon [expr {[ring_edge $frame left] + $body_inset}] [ring_edge $frame top]
        set rail_y [ring_edge $frame top]
    }

    # TAIL
    # M16 and M15 hang under M11 and the slots right of it, gate rows at the
    # bottom. M16's drain column stands under M11's source column, which makes
    # ks one short metal1 wire, and its ring stays right of M11's kg stub.
    # M15's drain is joined to its gate in metal2 along the gate row.
    set frame [dict get $pair M11]
    set source_x [lindex [columns_of $frame [column_nets $M11 $frame] $ks] end 0]
    set left [ring_edge $frame left]
    set tail_top [expr {$ks_y - $strap_drop}]
    foreach name {M16 M15} gate_side {right left} body_side {left right} {
        set device [dict get $devices $name]
        lassign [device_cell $device bottom 1] cell shape
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        if {$name eq "M16"} {
            set frame [mos_frame $shape 0 0]
            set drain_x [lindex [columns_of $frame [column_nets $device $frame] $ks] 0 0]
            set ox [expr {max($left - [ring_edge $frame left], $source_x - $drain_x)}]
        } else {
            set ox [expr {$left - $bx1}]
        }
        set oy [expr {$tail_top - [lindex [dict get $shape ring] 3]}]
        place_cell $name $cell $ox $oy
        report_place $name core [expr {$ox + $bx1}] [expr {$oy + $by1}]
        set frame [mos_frame $shape $ox $oy]
        set drain [dict get $device d]
        gate_bar $frame
        lassign [gate_via $frame $gate_side] gate_x gate_y
        set diode_xs [list $gate_x]
        foreach column [dict get $frame columns] net [column_nets $device $frame] {
            if {$net eq $ks} {
                drop_to $frame $column $ks_y 0
                lappend ks_xs [lindex $column 0]
            } elseif {$net eq $drain} {
                rise_to $frame $column $gate_y
                lappend diode_xs [lindex $column 0]
            } else {
                tie_to_ring $frame $column
            }
        }
        if {[llength $diode_xs] > 1} {
            strap_m2 [tcl::mathfunc::min {*}$diode_xs] [tcl::mathfunc::max {*}$diode_xs] $gate_y
        }
        lappend down [list [dict get $device g] $gate_x $gate_y m2]
        if {$body_side eq "left"} {
            set x [expr {[ring_edge $frame left] + $body_inset}]
        } else {
            set x [expr {[ring_edge $frame right] - $body_inset}]
        }
        body_tap $x [ring_edge $frame bottom]
        lappend down [list [dict get $device b] $x [ring_edge $frame bottom] m2]
        set left [expr {$ox + $bx2 + $device_gap}]
        set tail_right [ring_edge $frame right]
    }
    paint_box m1 [expr {[tcl::mathfunc::min {*}$ks_xs] - $pad_half}] [expr {$ks_y - $column_half}] \
        [expr {[tcl::mathfunc::max {*}$ks_xs] + $pad_half}] [expr {$ks_y + $column_half}]

    # The rail is taken down to the channel right of the tail.
    set body_x [expr {max($rail_right - $pad_half, $tail_right + $device_gap)}]
    paint_box m1 $rail_left [expr {$rail_y - $pad_half}] [expr {$body_x + $pad_half}] [expr {$rail_y + $pad_half}]
    cut_at via1 $body_x $rail_y
    lappend down [list [dict get $M10 b] $body_x $rail_y m2]

    # M12
    # M12 hangs mirrored under the input wire, its drain strap being the wire,
    # with its first drain column under Cf's contact.
    lassign [device_cell $M12 bottom 1] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set frame [mos_frame $shape 0 0]
    set drain [lindex [columns_of $frame [column_nets $M12 $frame] $in] 0 0]
    set ox [expr {max($plate_x - $drain, $m1_right + $input_room - $bx1)}]
    set oy [expr {$in_y - $strap_drop - [lindex [dict get $shape ring] 3]}]
    place_cell M12 $cell $ox $oy
    report_place M12 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set leak [mos_frame $shape $ox $oy]
    lappend in_xs {*}[carry_columns $M12 $leak $in drop_to $in_y 0]
    lappend down [list [dict get $M12 g] {*}[gate_via $leak] m2]
    set x [expr {[ring_edge $leak left] + $body_inset}]
    body_tap $x [ring_edge $leak bottom]
    lappend down [list [dict get $M12 b] $x [ring_edge $leak bottom] m2]

    # M4
    # M4 stands on the bus, beside M3 and above Cf, or beside Cf where Cf
    # reaches above the bus.
    lassign [device_cell $M4 top 1] cell shape
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set oy [expr {$out_y + $strap_drop - [lindex [dict get $shape ring] 1]}]
    set left [expr {$m3_right + $device_gap}]
    if {$contact_y > $out_y} {set left [expr {max($left, $cf_right + $device_gap)}]}
    set ox [expr {$left - $bx1}]
    place_cell M4 $cell $ox $oy
    report_place M4 core [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set load [mos_frame $shape $ox $oy]
    lappend out_xs {*}[carry_columns $M4 $load $out drop_to $out_y]
    lappend up [list [dict get $M4 g] {*}[gate_via $load] m2]
    set x [expr {[ring_edge $load left] + $body_inset}]
    body_tap $x [ring_edge $load top]
    lappend up [list [dict get $M4 b] $x [ring_edge $load top] m2]

    # OUTPUT BUS
    # M3's output column is entered at the bus height, or at its lower end
    # where the bus runs below it.
    foreach column $output_columns {
        lassign $column x low high
        set y [expr {max($low + $pad_half, min($high - $pad_half, $out_y))}]
        cut_at mcon $x $y
        cut_at via1 $x $y
        if {$y != $out_y} {riser_m2 $x $y $out_y}
        lappend out_xs $x
    }
    strap_m2 [tcl::mathfunc::min {*}$out_xs] [tcl::mathfunc::max {*}$out_xs] $out_y

    # INPUT WIRE
    # The input stays in metal1 and the output in metal2, because Magic
    # couples wires of one layer across up to 8 um.
    paint_box m1 [expr {[tcl::mathfunc::min {*}$in_xs] - $pad_half}] [expr {$in_y - $column_half}] \
        [expr {[tcl::mathfunc::max {*}$in_xs] + $pad_half}] [expr {$in_y + $column_half}]

    return [dict create up $up down $down \
        labels [list $in [list [expr {($in_x + [lindex $in_xs 1]) / 2}] $in_y m1] \
            $out [list [expr {([lindex $out_xs 0] + [lindex $out_xs 1]) / 2}] $out_y m2]]]
}

# BUILD
# A Tcl error inside Magic's batch run would otherwise end with exit status 0.
if {[catch {
    set fh [open $parameter_file]
    set parameters [read $fh]
    close $fh
    set ports [dict get $parameters ports]
    set devices [dict get $parameters devices]

    set placed [concat $core_devices [concat {*}$rows_below] [concat {*}$rows_above]]
    foreach slot [concat $placed $pair_slots] {
        set name [lindex [split $slot :] end]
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

    # DEVICE CELLS
    # Every cell is generated and measured before the layout is opened. The
    # core's transistors are bare, without the generator's metal1 on their
    # columns, which keeps fold and out small. Each column is then reached at
    # one end through local interconnect, adding some 100 ohms to a finger.
    set cells {}
    foreach name [concat [concat {*}$rows_below] [concat {*}$rows_above] M10 M11 Cf] {
        device_cell [dict get $devices $name]
    }
    foreach name {M1 M3 M4} {
        device_cell [dict get $devices $name] top 1
    }
    set nf [dict get $devices M2 nf]
    device_cell [dict get $devices M2] top 1 [expr {($nf + 1) / 2}]
    device_cell [dict get $devices M2] bottom 1 [expr {$nf / 2}]
    foreach name {M12 M15 M16} {
        device_cell [dict get $devices $name] bottom 1
    }

    load csa
    units internal
    set obstacles {}
    set channels {}

    # CORE AND ROWS ABOVE
    set core [build_core]
    select top cell
    lassign [box values] core_x1 core_y1 core_x2 core_y2
    lappend obstacles [list $core_x1 $core_y1 $core_x2 $core_y2]

    lassign [build_channel [dict get $core up] [expr {$core_y2 + $channel_margin}]] tracks channel_top
    lappend channels $tracks
    set row_bottom [expr {$channel_top + $row_margin}]
    set index 1
    foreach row $rows_above {
        set row_top [expr {$row_bottom + [row_height $row]}]
        lassign [place_row $row $row_top "row $index above"] pins
        lassign [build_channel $pins [expr {$row_top + $channel_margin}]] tracks channel_top
        lappend channels $tracks
        set row_bottom [expr {$channel_top + $row_margin}]
        incr index
    }

    # ROWS BELOW
    # The channel under the core also takes the core's pins that face down,
    # so its nets are gathered before the row under it is placed.
    set channel_top_below [expr {$core_y1 - $row_margin}]
    set extra [dict get $core down]
    set index 1
    foreach row $rows_below {
        set nets [row_nets $row]
        foreach pin $extra {
            if {[lindex $pin 0] ni $nets} {lappend nets [lindex $pin 0]}
        }
        set channel_bottom [expr {$channel_top_below - [llength $nets] * $track_pitch}]
        lassign [place_row $row [expr {$channel_bottom - $channel_margin}] "row $index below"] pins row_bottom
        lassign [build_channel [concat $pins $extra] $channel_bottom] tracks
        lappend channels $tracks
        set channel_top_below [expr {$row_bottom - $row_margin}]
        set extra {}
        incr index
    }

    # RISERS
    # A net that meets more than one channel is joined by a metal4 riser beside
    # one of its own stubs, where metal4 is free, or else in a field on the left.
    set spans {}
    foreach tracks $channels {
        dict for {net track} $tracks {
            dict lappend spans $net [lindex $track 0]
        }
    }
    set riser_nets {}
    foreach net [concat $riser_order [dict keys $spans]] {
        if {[dict exists $spans $net] && [llength [dict get $spans $net]] > 1 && $net ni $riser_nets} {
            lappend riser_nets $net
        }
    }

    set riser_x {}
    set field_x [expr {-$riser_pitch / 2}]
    foreach net $riser_nets {
        set ys [dict get $spans $net]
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

    # TRACKS
    set label_at [dict get $core labels]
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

    # LABELS
    # Each channel net is labelled on its first track between its first two
    # vias, so that the label stays on metal3. Ports are made in the
    # netlist's order.
    dict for {net place} $label_at {
        lassign $place lx ly layer
        box values [expr {$lx - 4}] [expr {$ly - 4}] [expr {$lx + 4}] [expr {$ly + 4}]
        label $net c $layer
    }
    foreach net $ports {
        if {![dict exists $label_at $net]} {
            error "port $net is not connected to any device"
        }
        findlabel $net
        port make
    }

    # OUTPUT
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "layout: cell csa is %.2f um by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    set partial [file rootname $gds_file].part.gds
    gds write $partial
    file rename -force $partial $gds_file
    puts "layout: wrote $gds_file"
} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
