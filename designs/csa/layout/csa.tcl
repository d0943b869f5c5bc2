set parameter_file build/layout/csa_params.tcl
set gds_file build/gds/csa.gds

# PLACEMENT
# Rows run from the bottom up. A "room" slot is left empty with the width of
# the device named after it, for parts that are added later. M3 and M2 sit
# above M1 so that fold stays short, and the filter capacitors on kg, pbias
# and nbias take the top row, away from in and out.
set rows {
    {M1 Cf M12 room:M10 room:M10 M10 M11 room:M11 room:M11 M16}
    {M3 M2}
    {M4 M15 M14 M7 M8 M9}
    {M5 M6 M17 M19}
    {M13 M18 M20}
}

# The drain strap of these devices leaves on the right, which keeps the input
# short.
set strap_right {M12}

# Tracks in each channel from the bottom up, and the order in which risers
# are given a place. Nets that are not listed follow in the order found.
set track_order {in vss out fold ks vref ikrum ibias pdiode vdd kg pbias nbias}
set riser_order {fold out ks vref ikrum ibias pdiode vdd vss kg pbias nbias}

# DIMENSIONS
# Lengths are in Magic internal units of 5 nm.
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

set device_gap [um 1.5]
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
set mim_tab [um 0.8]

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

# Each cut gets metal beyond the contact in the direction where the
# directional enclosure rules ask for it. A via1 pad is 0.32 um long.
proc mcon_at {x y} {
    paint_centred mcon $x $y 17 17
    paint_centred m1 $x $y 32 32
}

proc via1_at {x y} {
    paint_centred via1 $x $y 26 26
    paint_centred m1 $x $y 32 26
    paint_centred m2 $x $y 26 32
}

proc via2_at {x y} {
    paint_centred via2 $x $y 28 28
    paint_centred m2 $x $y 28 37
    paint_centred m3 $x $y 33 33
}

proc via3_at {x y} {
    paint_centred via3 $x $y 32 32
    paint_centred m3 $x $y 38 32
    paint_centred m4 $x $y 40 40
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

proc measure_mos {cell} {
    load $cell
    select top cell
    set bbox [box values]
    set ring [property FIXED_BBOX]
    set contacts [layer_bbox mcon]
    lassign $contacts x1 y1 x2 y2
    set columns [chunks_along mcon [expr {$y1 + 2}] $x1 $x2]
    set gates [chunks_along mcon [expr {$y2 - 2}] $x1 $x2]
    return [dict create bbox $bbox ring $ring columns $columns gates $gates]
}

proc measure_mim {cell} {
    load $cell
    select top cell
    set bbox [box values]
    return [dict create bbox $bbox top [layer_bbox mimcc] plate [layer_bbox m3]]
}

# TERMINAL STRAPS
# Column nets that need a metal2 strap, drain first. A net on the body is
# tied to the ring instead, unless the device was drawn without one.
proc strap_nets {device shape} {
    set nets {}
    foreach terminal {d s} {
        set net [dict get $device $terminal]
        if {[dict get $shape ring] ne "" && $net eq [dict get $device b]} continue
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

# The gate is joined in metal1 along its contacts and the body is taken from
# the top of the ring. Straps run under the ring and leave beside it. Each pin
# is a point from which a metal2 stub runs up to the channel.
proc mos_pins {name device shape ox oy} {
    global pin_outside body_inset strap_drop strap_pitch strap_right
    global column_half contact_overhang pad_half
    set ring [dict get $shape ring]
    if {$ring eq ""} {
        lassign [dict get $shape bbox] rx1 ry1 rx2 ry2
    } else {
        lassign $ring rx1 ry1 rx2 ry2
    }
    set columns [dict get $shape columns]
    set gates [dict get $shape gates]
    set nf [dict get $device nf]
    if {[llength $columns] != $nf + 1 || [llength $gates] != $nf} {
        error "device $name: found [llength $columns] contact columns and\
            [llength $gates] gate contacts for nf $nf"
    }
    set column_bottom [expr {$oy + [lindex $columns 0 1] - $contact_overhang}]
    set ring_y [expr {$oy + $ry1}]
    set straps [strap_nets $device $shape]

    # columns
    set column_nets {}
    set index 0
    foreach column $columns {
        set net [dict get $device [expr {$index % 2 == 0 ? "d" : "s"}]]
        set x [expr {$ox + ([lindex $column 0] + [lindex $column 2]) / 2}]
        lappend column_nets [list $x $net]
        incr index
    }

    # ties to the ring
    foreach entry $column_nets {
        lassign $entry x net
        if {$net ni $straps} {
            paint_box m1 [expr {$x - $column_half}] $ring_y [expr {$x + $column_half}] $column_bottom
            mcon_at $x $ring_y
        }
    }

    # straps
    set sides [expr {$name in $strap_right ? {right left} : {left right}}]
    set pins {}
    set strap_index 0
    foreach net $straps {
        set y [expr {$ring_y - $strap_drop - $strap_index * $strap_pitch}]
        if {[lindex $sides $strap_index] eq "left"} {
            set xs [list [expr {$ox + $rx1 - $pin_outside}]]
        } else {
            set xs [list [expr {$ox + $rx2 + $pin_outside}]]
        }
        foreach entry $column_nets {
            lassign $entry x column_net
            if {$column_net ne $net} continue
            paint_box m1 [expr {$x - $column_half}] $y [expr {$x + $column_half}] $column_bottom
            via1_at $x $y
            lappend xs $x
        }
        paint_box m2 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}] [expr {$y - $pad_half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $pad_half}] [expr {$y + $pad_half}]
        lappend pins [list $net [lindex $xs 0] $y m2]
        incr strap_index
    }

    # gate bar
    set gate_y [expr {$oy + ([lindex $gates 0 1] + [lindex $gates 0 3]) / 2}]
    set gate_left [expr {$ox + [lindex $gates 0 0] - $contact_overhang}]
    set gate_right [expr {$ox + [lindex $gates end 2] + $contact_overhang}]
    paint_box m1 $gate_left [expr {$gate_y - $column_half}] $gate_right [expr {$gate_y + $column_half}]
    set gate_x [expr {$gate_right - $pad_half}]
    via1_at $gate_x $gate_y
    lappend pins [list [dict get $device g] $gate_x $gate_y m2]

    # body tap
    if {$ring ne ""} {
        set body_x [expr {$ox + $rx1 + $body_inset}]
        set body_y [expr {$oy + $ry2}]
        mcon_at $body_x $body_y
        via1_at $body_x $body_y
        lappend pins [list [dict get $device b] $body_x $body_y m2]
    }
    return $pins
}

# Straps hang below the ring, so a MOS cell takes more room than its box.
proc footprint {device shape} {
    global strap_drop strap_pitch riser_half
    lassign [dict get $shape bbox] x1 y1 x2 y2
    if {[dict get $device type] eq "mim"} {return [list $x1 $y1 $x2 $y2]}
    set count [llength [strap_nets $device $shape]]
    if {$count > 0} {
        set ring [dict get $shape ring]
        set bottom [expr {$ring eq "" ? $y1 : [lindex $ring 1]}]
        set low [expr {$bottom - $strap_drop - ($count - 1) * $strap_pitch - $riser_half}]
        set y1 [expr {min($y1, $low)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# The top plate is taken straight up in metal4. The bottom plate gets a
# metal3 tab on its right side and leaves through metal2 like a MOS pin.
proc mim_pins {name device shape ox oy} {
    global mim_tab riser_half
    lassign [dict get $shape top] tx1 ty1 tx2 ty2
    lassign [dict get $shape plate] px1 py1 px2 py2
    set top_x [expr {$ox + ($tx1 + $tx2) / 2}]
    set top_y [expr {$oy + ($ty1 + $ty2) / 2}]
    set plate_y [expr {$oy + ($py1 + $py2) / 2}]
    set tab_end [expr {$ox + $px2 + $mim_tab}]
    set bottom_x [expr {$tab_end - $riser_half}]

    # bottom plate tab
    paint_box m3 [expr {$ox + $px2 - $riser_half}] [expr {$plate_y - $riser_half}] \
        $tab_end [expr {$plate_y + $riser_half}]
    via2_at $bottom_x $plate_y

    return [list \
        [list [dict get $device top] $top_x $top_y m4] \
        [list [dict get $device bottom] $bottom_x $plate_y m2]]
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

# BUILD
# A Tcl error inside Magic's batch run would otherwise end with exit status 0.
if {[catch {
    # DEVICE CELLS
    set fh [open $parameter_file]
    set parameters [read $fh]
    close $fh
    set ports [dict get $parameters ports]
    set devices [dict get $parameters devices]

    set cell_of {}
    set shape_of {}
    foreach {name device} $devices {
        set type [dict get $device type]
        if {$type eq "mim"} {
            set arguments [list w [dict get $device w] l [dict get $device l]]
            set generator sky130::sky130_fd_pr__cap_mim_m3_1
        } elseif {$type in {nfet pfet}} {
            set arguments [list w [dict get $device finger_w] l [dict get $device l] \
                nf [dict get $device nf] guard 1 topc 1 botc 0]
            set generator sky130::sky130_fd_pr__${type}_01v8
        } else {
            error "device $name has type $type, which the layout cannot draw"
        }
        set key "$generator $arguments"
        if {![dict exists $shape_of $key]} {
            set cell [magic::gencell_makecell $generator {*}$arguments]
            if {$type eq "mim"} {
                dict set shape_of $key [list $cell [measure_mim $cell]]
            } else {
                dict set shape_of $key [list $cell [measure_mos $cell]]
            }
        }
        dict set cell_of $name [dict get $shape_of $key]
    }

    foreach row $rows {
        foreach slot $row {
            set name [lindex [split $slot :] end]
            if {![dict exists $cell_of $name]} {
                error "placement names $name, which is not in the netlist"
            }
        }
    }
    foreach {name device} $devices {
        if {[lsearch -exact [concat {*}$rows] $name] < 0} {
            error "device $name has no place in a row"
        }
    }

    # ROWS AND CHANNELS
    load csa
    units internal

    set row_bottom 0
    set channels {}
    set obstacles {}
    foreach row $rows {
        set x $row_margin
        # Cells hang from the top of the row, so that the stubs of the
        # shorter ones stay short.
        set height 0
        foreach slot $row {
            set name [lindex [split $slot :] end]
            lassign [footprint [dict get $devices $name] [lindex [dict get $cell_of $name] 1]] bx1 by1 bx2 by2
            set height [expr {max($height, $by2 - $by1)}]
        }
        set row_top [expr {$row_bottom + $height}]

        set pins {}
        foreach slot $row {
            set name [lindex [split $slot :] end]
            lassign [dict get $cell_of $name] cell shape
            set device [dict get $devices $name]
            lassign [footprint $device $shape] bx1 by1 bx2 by2
            set ox [expr {$x - $bx1}]
            set oy [expr {$row_top - $by2}]
            if {![string match room:* $slot]} {
                set instance [getcell $cell child 0 0 parent $ox $oy]
                select cell $instance
                identify $name
                select clear
                puts [format "layout: %s placed in row %d at x %.2f um, y %.2f um" \
                    $name [expr {[llength $channels] + 1}] [expr {($ox + $bx1) / 200.0}] [expr {($oy + $by1) / 200.0}]]
                if {[dict get $device type] eq "mim"} {
                    lappend pins {*}[mim_pins $name $device $shape $ox $oy]
                    lappend obstacles [list [expr {$ox + $bx1}] [expr {$oy + $by1}] \
                        [expr {$ox + $bx2}] [expr {$oy + $by2}]]
                } else {
                    lappend pins {*}[mos_pins $name $device $shape $ox $oy]
                }
            }
            set x [expr {$x + $bx2 - $bx1 + $device_gap}]
        }

        # track slots
        set nets {}
        foreach pin $pins {
            set net [lindex $pin 0]
            if {$net ni $nets} {lappend nets $net}
        }
        set ordered {}
        foreach net [concat $track_order $nets] {
            if {$net in $nets && $net ni $ordered} {lappend ordered $net}
        }
        # The input keeps a free track on either side for a later shield.
        if {[lindex $ordered 0] eq "in"} {
            set ordered [concat {{}} in {{}} [lrange $ordered 1 end]]
        }
        set channel_bottom [expr {$row_top + $channel_margin}]
        set tracks {}
        set slot_index 0
        foreach net $ordered {
            if {$net ne ""} {
                dict set tracks $net [list [expr {$channel_bottom + $track_pitch / 2 + $slot_index * $track_pitch}]]
            }
            incr slot_index
        }
        set channel_top [expr {$channel_bottom + $slot_index * $track_pitch}]

        # stubs
        foreach pin $pins {
            lassign $pin net px py layer
            set ty [lindex [dict get $tracks $net] 0]
            if {$layer eq "m4"} {
                set stub [list [expr {$px - $riser_half}] $py [expr {$px + $riser_half}] [expr {$ty + $riser_half}]]
                paint_box m4 {*}$stub
                via3_at $px $ty
                lappend obstacles $stub
            } else {
                paint_box m2 [expr {$px - $stub_half}] [expr {$py - $pad_half}] [expr {$px + $stub_half}] $ty
                via2_at $px $ty
            }
            dict lappend tracks $net $px
        }
        lappend channels $tracks

        set row_bottom [expr {$channel_top + $row_margin}]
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
                break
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
    set label_at {}
    foreach tracks $channels {
        dict for {net track} $tracks {
            set ty [lindex $track 0]
            set xs [lrange $track 1 end]
            if {[dict exists $riser_x $net]} {
                lappend xs [dict get $riser_x $net]
                via3_at [dict get $riser_x $net] $ty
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
                dict set label_at $net [list $lx $ty]
            }
        }
    }

    # LABELS
    # Each net is labelled on its lowest track between its first two vias, so
    # that the label stays on metal3. Ports are made in the netlist's order.
    dict for {net place} $label_at {
        lassign $place lx ly
        box values [expr {$lx - 4}] [expr {$ly - 4}] [expr {$lx + 4}] [expr {$ly + 4}]
        label $net c m3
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
