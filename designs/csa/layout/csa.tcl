set parameter_file build/layout/csa_params.tcl
set gds_file build/gds/csa.gds

# PLACEMENT
# Rows run from the bottom up. A "room" slot is left empty with the width of
# the device named after it, for parts that are added later.
set rows {
    {M1 Cf M12 room:M10 room:M10 M10 M11 room:M11 room:M11 M16}
    {M3 M2}
    {M4 M15 M14 M7 M8 M9}
    {M5 M6 M17 M19}
    {M13 M18 M20}
}

# Tracks in each channel from the bottom up, then risers from the cell
# outwards. Nets that are not listed follow in the order found.
set track_order {in vss out fold ks vref ikrum ibias pdiode vdd kg pbias nbias}
set riser_order {fold out ks vref ikrum ibias pdiode vdd vss kg pbias nbias}

# RULES
# Lengths are in Magic internal units of 5 nm.
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

set device_gap [um 1.5]
set pin_outside [um 0.4]
set body_inset [um 0.5]
set strap_offset [um 0.23]
set stub_half [um 0.13]
set track_half [um 0.15]
set track_pitch [um 0.7]
set riser_half [um 0.2]
set riser_pitch [um 1.0]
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
# directional enclosure rules ask for it.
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

# TERMINAL STRAPS
# Drains and sources are joined by metal2 straps across the fingers and taken
# out beside the guard ring; the gate is joined in metal1 along its contacts
# and the body is taken from the top of the ring. Each pin is a point from
# which a metal2 stub runs up to the channel.
proc mos_pins {name device shape ox oy} {
    global pin_outside body_inset strap_offset stub_half
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set columns [dict get $shape columns]
    set gates [dict get $shape gates]
    set nf [dict get $device nf]
    if {[llength $columns] != $nf + 1 || [llength $gates] != $nf} {
        error "device $name: found [llength $columns] contact columns and\
            [llength $gates] gate contacts for nf $nf"
    }

    set column_bottom [lindex $columns 0 1]
    set column_top [expr {[lindex $columns 0 3] + 12}]
    set middle [expr {([lindex $columns 0 1] + [lindex $columns 0 3]) / 2}]
    if {$nf == 1} {
        set drain_y $middle
        set source_y $middle
    } else {
        set drain_y [expr {$middle + $strap_offset}]
        set source_y [expr {$middle - $strap_offset}]
        if {$drain_y + 32 > $column_top} {
            error "device $name: fingers are too narrow for two straps"
        }
    }

    set drain_x [expr {$ox + $rx1 - $pin_outside}]
    set source_x [expr {$ox + $rx2 + $pin_outside}]
    set drains {}
    set sources {}
    set index 0
    foreach column $columns {
        set x [expr {$ox + ([lindex $column 0] + [lindex $column 2]) / 2}]
        if {$index % 2 == 0} {lappend drains $x} else {lappend sources $x}
        incr index
    }

    # drain strap
    foreach x $drains {via1_at $x [expr {$oy + $drain_y}]}
    paint_box m2 [expr {$drain_x - $stub_half}] [expr {$oy + $drain_y - 32}] \
        [expr {[lindex $drains end] + 32}] [expr {$oy + $drain_y + 32}]

    # source strap
    foreach x $sources {via1_at $x [expr {$oy + $source_y}]}
    paint_box m2 [expr {[lindex $sources 0] - 32}] [expr {$oy + $source_y - 32}] \
        [expr {$source_x + $stub_half}] [expr {$oy + $source_y + 32}]

    # gate bar
    set gate_y [expr {$oy + ([lindex $gates 0 1] + [lindex $gates 0 3]) / 2}]
    set gate_left [expr {$ox + [lindex $gates 0 0] - 12}]
    set gate_right [expr {$ox + [lindex $gates end 2] + 12}]
    paint_box m1 $gate_left [expr {$gate_y - 23}] $gate_right [expr {$gate_y + 23}]
    set gate_x [expr {$gate_right - 32}]
    via1_at $gate_x $gate_y

    # body tap
    set body_x [expr {$ox + $rx1 + $body_inset}]
    set body_y [expr {$oy + $ry2}]
    mcon_at $body_x $body_y
    via1_at $body_x $body_y

    return [list \
        [list [dict get $device d] $drain_x [expr {$oy + $drain_y}] m2] \
        [list [dict get $device b] $body_x $body_y m2] \
        [list [dict get $device g] $gate_x $gate_y m2] \
        [list [dict get $device s] $source_x [expr {$oy + $source_y}] m2]]
}

# The top plate is taken straight up in metal4. The bottom plate gets a
# metal3 tab on its right side and leaves through metal2 like a MOS pin.
proc mim_pins {name device shape ox oy} {
    global mim_tab
    lassign [dict get $shape top] tx1 ty1 tx2 ty2
    lassign [dict get $shape plate] px1 py1 px2 py2
    set top_x [expr {$ox + ($tx1 + $tx2) / 2}]
    set top_y [expr {$oy + ($ty1 + $ty2) / 2}]
    set plate_y [expr {$oy + ($py1 + $py2) / 2}]
    set tab_end [expr {$ox + $px2 + $mim_tab}]
    set bottom_x [expr {$tab_end - 40}]

    # bottom plate tab
    paint_box m3 [expr {$ox + $px2 - 20}] [expr {$plate_y - 40}] $tab_end [expr {$plate_y + 40}]
    via2_at $bottom_x $plate_y

    return [list \
        [list [dict get $device top] $top_x $top_y m4] \
        [list [dict get $device bottom] $bottom_x $plate_y m2]]
}

# FLOORPLAN
load csa
units internal

# Every net that meets more than one channel gets a metal4 riser on the
# left, so the width of the riser field is known before the rows are placed.
set row_nets {}
foreach row $rows {
    set nets {}
    foreach slot $row {
        if {[string match room:* $slot]} continue
        set device [dict get $devices $slot]
        foreach terminal {d g s b top bottom} {
            if {[dict exists $device $terminal]} {
                set net [dict get $device $terminal]
                if {$net ni $nets} {lappend nets $net}
            }
        }
    }
    lappend row_nets $nets
}
set channel_count {}
foreach nets $row_nets {
    foreach net $nets {dict incr channel_count $net}
}
set riser_nets {}
foreach net [concat $riser_order [dict keys $channel_count]] {
    if {[dict exists $channel_count $net] && [dict get $channel_count $net] > 1
            && $net ni $riser_nets} {
        lappend riser_nets $net
    }
}
set riser_x {}
set index 0
foreach net $riser_nets {
    dict set riser_x $net [expr {-$riser_pitch / 2 - $index * $riser_pitch}]
    incr index
}

# ROWS AND CHANNELS
set row_bottom 0
set channel_tracks {}
set row_index 0
foreach row $rows {
    set x $row_margin
    set row_top $row_bottom
    set pins {}
    foreach slot $row {
        set name [lindex [split $slot :] end]
        lassign [dict get $cell_of $name] cell shape
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$row_bottom - $by1}]
        if {![string match room:* $slot]} {
            set instance [getcell $cell child 0 0 parent $ox $oy]
            select cell $instance
            identify $name
            select clear
            set device [dict get $devices $name]
            if {[dict get $device type] eq "mim"} {
                lappend pins {*}[mim_pins $name $device $shape $ox $oy]
            } else {
                lappend pins {*}[mos_pins $name $device $shape $ox $oy]
            }
            set row_top [expr {max($row_top, $oy + $by2)}]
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
    set track_y {}
    set slot_index 0
    foreach net $ordered {
        if {$net ne ""} {
            dict set track_y $net [expr {$channel_bottom + $track_pitch / 2 + $slot_index * $track_pitch}]
        }
        incr slot_index
    }
    set channel_top [expr {$channel_bottom + $slot_index * $track_pitch}]

    # stubs
    set track_span {}
    foreach pin $pins {
        lassign $pin net px py layer
        set ty [dict get $track_y $net]
        if {$layer eq "m4"} {
            paint_box m4 [expr {$px - $riser_half}] $py [expr {$px + $riser_half}] [expr {$ty + 40}]
            via3_at $px $ty
        } else {
            paint_box m2 [expr {$px - $stub_half}] [expr {$py - 32}] [expr {$px + $stub_half}] $ty
            via2_at $px $ty
        }
        dict lappend track_span $net $px
    }

    # tracks
    dict for {net xs} $track_span {
        if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
        set ty [dict get $track_y $net]
        paint_box m3 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$ty - $track_half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$ty + $track_half}]
        if {[dict exists $riser_x $net]} {
            via3_at [dict get $riser_x $net] $ty
            dict lappend riser_span $net $ty
        }
        dict set channel_tracks $net $row_index [list [tcl::mathfunc::min {*}$xs] $ty]
    }

    set row_bottom [expr {$channel_top + $row_margin}]
    incr row_index
}

# RISERS
foreach net $riser_nets {
    set ys [dict get $riser_span $net]
    set rx [dict get $riser_x $net]
    paint_box m4 [expr {$rx - $riser_half}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] \
        [expr {$rx + $riser_half}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
}

# PORTS
# Each port is labelled near the left end of its lowest track, clear of the
# via there, so that the label stays on metal3.
foreach net $ports {
    if {![dict exists $channel_tracks $net]} {
        error "port $net is not connected to any device"
    }
    set lowest [lindex [lsort -integer [dict keys [dict get $channel_tracks $net]]] 0]
    lassign [dict get $channel_tracks $net $lowest] lx ly
    box values [expr {$lx + 45}] [expr {$ly - $track_half}] [expr {$lx + 75}] [expr {$ly + $track_half}]
    label $net c m3
    port make
}

# OUTPUT
select top cell
gds write $gds_file
puts "layout: wrote $gds_file"
