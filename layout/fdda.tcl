source [file join [file dirname [info script]] netlist.tcl]

# CONNECTIVITY
# Devices, nets and sizes come from the netlisted schematic. The floorplan
# and the matched pairs must name exactly its devices.
set netlist_file build/fdda/fdda.spice
set subckt fdda

# FLOORPLAN
# Rows from the bottom up, devices from left to right. "|" is the block's
# axis. The devices right of it are mirrored, so that pairs listed at equal
# places from the axis are mirror images. Devices between two marks are
# centred on the axis and not mirrored. Rows that hold PMOS, or resistors
# on a body other than the substrate, share one n-well; a MIM capacitor has
# no body and sits in either kind of row. Each run of rows of the same kind
# gets its own guard ring. Two resistors in braces are drawn together as one
# array (RESISTOR ARRAY).
set floorplan {
    {XM_IA XM_TAIL3 XM_CS3 | XM_CN | XM_CS4 XM_TAIL4 XM_IB}
    {XM_RK XM_RB XM_IT XM_TAIL1 | {XR_DI XR_DF} | XM_TAIL2 XC_I XR_SH}
    {XR_Z1 XM_SW1 XM_CA XM_IN1 XM_FB1 | XM_FB2 XM_IN2 XM_CB XM_SW2 XR_Z2}
    {XM_SHD XM_VK XR_RR XM_VC XR_S1 XC_C1 XM_BM XM_CT1 XR_H1 XC_H1 XM_SK1 | XM_SKD XM_CK XM_HB XM_SN |
     XM_SK2 XC_H2 XR_H2 XM_CT2 XM_BN XC_C2 XR_S2 XM_VD XR_CA XM_SHB}
    {XM_SHC XC_V XM_RF XM_IC XM_VA XM_TT1 XC_S1 XM_OUT1 XM_TR1 XM_RP1 XM_CE | XM_CI |
     XM_CD XM_RP2 XM_TR2 XM_OUT2 XC_S2 XM_TT2 XM_VB XM_ID XM_VT XM_SP XM_SHR}
    {XM_CP XM_LD1 | XM_BP | XM_LD2 XM_CL}
}

# Matched pairs, which the floorplan must place as mirror images
set matched_pairs {
    {XM_IN1 XM_IN2} {XM_FB1 XM_FB2} {XM_TAIL1 XM_TAIL2} {XM_TAIL3 XM_TAIL4}
    {XM_CS3 XM_CS4} {XM_LD1 XM_LD2} {XM_OUT1 XM_OUT2} {XM_SK1 XM_SK2}
    {XM_RP1 XM_RP2} {XM_TR1 XM_TR2} {XM_TT1 XM_TT2} {XR_H1 XR_H2} {XC_H1 XC_H2}
    {XR_Z1 XR_Z2} {XC_C1 XC_C2} {XR_S1 XR_S2} {XC_S1 XC_S2} {XM_CA XM_CB}
    {XM_CT1 XM_CT2} {XM_CE XM_CD} {XM_IA XM_IB} {XM_IC XM_ID} {XM_VA XM_VB}
    {XM_VC XM_VD} {XM_SW1 XM_SW2}
}

# Mirrored nets climb between channels at mirrored places.
set net_pairs {
    {n1p n1n} {si1 si2} {sf1 sf2} {cf1 cf2} {OUTP OUTN} {z1 z2}
    {INP INN} {FBP FBN} {sca scb} {cia vint}
}

set ports {VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS}
set labelled_nets {n1p n1n si1 si2 sf1 sf2 cf1 cf2 m vsk vint vsv vbp vcn}
set supplies {VDD VSS}
set substrate VSS

set out_dir build/fdda

# DIMENSIONS (um)
set device_gap 2.0
set channel_clearance 1.5
set track_width 0.34
set supply_width 3.0
set metal_space 0.3
set strap_width 0.3
set swap_offset 0.8

# A guard ring keeps 1.5 um from the devices, so that the thick-oxide areas
# that Magic derives for ring and devices stay over 0.7 um apart. Nearer,
# Magic bridges them in the flat view only, and the GDS hierarchy disagrees.
set ring_offset 1.5

# Longer resistors are drawn as an even number of equal segments in series,
# joined on metal1, so that both ends come out at the top.
set resistor_segment 25.0

# Strips of a resistor array that join past their neighbours meet on a
# metal1 lane this wide beyond the strip ends.
set lane_width 0.4

# Gate contact centre above the diffusion edge, as the kit's generator
# draws it for each transistor type.
set gate_contact_offset {nfet_g5v0d10v5 0.275 pfet_g5v0d10v5 0.32}

# GEOMETRY HELPERS
proc snap_um {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Device dimensions go to a 0.01 um grid, so that their halves, drawn about
# the device's centre, stay on the 0.005 um manufacturing grid.
proc snap_size {value} {
    return [expr {round($value / 0.01) * 0.01}]
}

proc um {value} {
    return [format %.3fum [snap_um $value]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1_at {x y} {
    paint_box m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint_box m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_box m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    paint_box m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    paint_box m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    paint_box m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc to_um {values} {
    set scale [cif scale out]
    return [lmap value $values {expr {$value * $scale}}]
}

proc cell_bbox {} {
    select top cell
    set bbox [to_um [box values]]
    select clear
    return $bbox
}

proc grow_box {box1 box2} {
    if {$box1 eq {}} {
        return $box2
    }
    lassign $box1 a b c d
    lassign $box2 e f g h
    return [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
}

proc size_of {devices instance key} {
    set parameters [dict get $devices $instance parameters]
    if {![dict exists $parameters $key]} {
        error "$instance has no $key in the netlist"
    }
    set value [dict get $parameters $key]
    if {![string is double -strict $value]} {
        error "$instance has $key=$value in the netlist, which is not a plain number"
    }
    return $value
}

# DEVICES
# Each device cell holds the generator's device with a via1 on every
# terminal. A pin is {net x y}, the centre of that via's metal2 pad, from
# which a strap rises to the channel above the row.

proc draw_mos {kind size nets} {
    global gate_contact_offset
    if {![dict exists $gate_contact_offset $kind]} {
        error "no gate contact offset is known for $kind"
    }
    lassign $nets drain gate source body
    lassign $size total_w l nf

    # the generator takes the width of one finger
    set w [snap_size [expr {$total_w / double($nf)}]]
    set l [snap_size $l]
    set generator sky130::sky130_fd_pr__$kind
    set params [dict merge [${generator}_defaults] [dict create \
        w $w l $l nf $nf m 1 topc 1 botc 1 guard 1 viagt 100]]
    ${generator}_draw $params

    set ring_top [lindex [to_um [property FIXED_BBOX]] 3]
    set pitch [expr {$l + 0.29}]
    set first_strip [expr {-$nf / 2.0 * $pitch}]
    set pins {}

    # source and drain strips, sources on the outer strips
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$first_strip + $strip * $pitch}]
        set y [expr {$w / 2.0 - 0.2}]
        via1_at $x $y
        lappend pins [list [expr {$strip % 2 ? $drain : $source}] $x $y]
    }

    # gate contacts joined on metal1, tapped left of the first strip
    set gate_x [expr {$first_strip - 0.5}]
    set gate_y [expr {$w / 2.0 + [dict get $gate_contact_offset $kind]}]
    set last_gate_edge [expr {-$first_strip - $pitch / 2.0 + $l / 2.0}]
    paint_box m1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.115}] \
        $last_gate_edge [expr {$gate_y + 0.115}]
    via1_at $gate_x $gate_y
    lappend pins [list $gate $gate_x $gate_y]

    # body on the guard ring's top side
    set body_x [expr {-$first_strip + 0.5}]
    via1_at $body_x $ring_top
    lappend pins [list $body $body_x $ring_top]
    return $pins
}

proc resistor_segments {length} {
    global resistor_segment
    set segments [expr {int(ceil($length / $resistor_segment))}]
    if {$segments > 1 && $segments % 2} {
        incr segments
    }
    return $segments
}

# The generator's parameters for strips of length l, with a guard ring
# of the body's kind
proc resistor_params {kind l strips body substrate} {
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [dict create \
        l $l m 1 nx $strips viagt 100]]
    if {$body ne $substrate} {
        dict set params n_guard 1
        dict set params hv_guard 1
    }
    return $params
}

# Where the generator puts the parts of strips of length l and width w,
# centred on the origin. It draws the body 0.16 short, with the end
# contacts centred 1.985 beyond it and their metal1 pads reaching 0.145
# further, and spaces strips by 0.48.
proc strip_geometry {l w strips} {
    set pitch [expr {$w + 0.48}]
    set contact_y [expr {($l - 0.16) / 2.0 + 1.985}]
    return [dict create pitch $pitch contact_y $contact_y \
        pad_top [expr {$contact_y + 0.145}] pad_half [expr {$w / 2.0 - 0.05}] \
        first_x [expr {-($strips - 1) / 2.0 * $pitch}] side_x [expr {$w / 2.0 + 0.55}] \
        pin_y [expr {$contact_y - 0.1}]]
}

# Joins two strips in series on metal1 at the top end (side 1) or the
# bottom end (side -1). Neighbours join across their pads. Strips further
# apart meet on a lane beyond the pads, over the strips between them.
proc join_strips {geometry x1 x2 side} {
    global metal_space lane_width
    dict with geometry {}
    set left [expr {min($x1, $x2) - $pad_half}]
    set right [expr {max($x1, $x2) + $pad_half}]
    if {abs($x2 - $x1) < 1.5 * $pitch} {
        paint_box m1 $left [expr {$side * ($contact_y + 0.1)}] $right [expr {$side * ($contact_y - 0.3)}]
        return
    }
    set lane_inner [expr {$side * ($pad_top + $metal_space)}]
    set lane_outer [expr {$side * ($pad_top + $metal_space + $lane_width)}]
    paint_box m1 $left $lane_inner $right $lane_outer
    foreach x [list $x1 $x2] {
        paint_box m1 [expr {$x - $pad_half}] [expr {$side * $contact_y}] [expr {$x + $pad_half}] $lane_outer
    }
}

proc draw_res {kind length nets substrate} {
    lassign $nets top bottom body

    set segments [resistor_segments $length]
    set l [snap_size [expr {double($length) / $segments}]]
    set params [resistor_params $kind $l $segments $body $substrate]
    sky130::sky130_fd_pr__${kind}_draw $params

    set ring_top [lindex [to_um [property FIXED_BBOX]] 3]
    set geometry [strip_geometry $l [dict get $params w] $segments]
    dict with geometry {}
    set pins {}

    # series joints alternate between bottom and top ends
    for {set joint 0} {$joint < $segments - 1} {incr joint} {
        set x [expr {$first_x + $joint * $pitch}]
        join_strips $geometry $x [expr {$x + $pitch}] [expr {$joint % 2 ? 1 : -1}]
    }

    via1_at $first_x $pin_y
    lappend pins [list $top $first_x $pin_y]
    if {$segments > 1} {
        via1_at [expr {-$first_x}] $pin_y
        lappend pins [list $bottom [expr {-$first_x}] $pin_y]
    } else {
        # a single segment's bottom end jogs aside on metal2
        via1_at 0 [expr {-$pin_y}]
        paint_box m2 0 [expr {-$pin_y - 0.18}] [expr {$side_x + 0.15}] [expr {-$pin_y + 0.18}]
        lappend pins [list $bottom $side_x [expr {-$pin_y}]]
    }

    set body_x [expr {$first_x - $side_x}]
    via1_at $body_x $ring_top
    lappend pins [list $body $body_x $ring_top]
    return $pins
}

# RESISTOR ARRAY
# Two resistors of one kind and length, each split into an even number of
# segments, as one row of strips in the order A B B A, repeated, so that
# both centroids lie on the array's centre line. Each resistor is also
# symmetric about that line. A's chain joins at the bottom first, so that
# B's neighbours meet inside A's lanes at the bottom and B's lanes enclose
# A's neighbours at the top. All four ends come out at the top of the
# outer strips, A outermost.
#
# A dummy strip at each end gives the outer strips the same neighbours as
# the inner ones. Its ends are tied on local interconnect to the guard
# ring's sides, so that Magic extracts it as a resistor shorted on the body
# net, which LVS drops. Left open, it comes out as a resistor between two
# nets of its own, and LVS fails.
#
# The ring's ends stand off two metal spaces and a lane from the strips,
# instead of the generator's 0.48 um, so that its metal1 clears the lanes.
proc draw_res_array {kind length nets_list substrate} {
    global metal_space lane_width

    set segments [expr {max([resistor_segments $length], 2)}]
    set strips [expr {2 * $segments + 2}]
    set l [snap_size [expr {double($length) / $segments}]]
    set body [lindex $nets_list 0 2]
    set params [resistor_params $kind $l $strips $body $substrate]
    dict set params end_spacing [expr {2 * $metal_space + $lane_width}]
    sky130::sky130_fd_pr__${kind}_draw $params

    lassign [to_um [property FIXED_BBOX]] ring_left ring_bottom ring_right ring_top
    set geometry [strip_geometry $l [dict get $params w] $strips]
    dict with geometry {}
    set pins {}

    # strips by position, the dummies left out
    set chains {{} {}}
    for {set position 0} {$position < 2 * $segments} {incr position} {
        set resistor [expr {$position % 4 == 0 || $position % 4 == 3 ? 0 : 1}]
        lset chains $resistor [concat [lindex $chains $resistor] \
            [expr {$first_x + ($position + 1) * $pitch}]]
    }

    # series joints, bottom end first
    foreach chain $chains nets $nets_list {
        for {set joint 0} {$joint < $segments - 1} {incr joint} {
            join_strips $geometry [lindex $chain $joint] [lindex $chain $joint+1] \
                [expr {$joint % 2 ? 1 : -1}]
        }
        foreach x [list [lindex $chain 0] [lindex $chain end]] net [lrange $nets 0 1] {
            via1_at $x $pin_y
            lappend pins [list $net $x $pin_y]
        }
    }

    # dummies
    foreach {ring_x dummy_x} [list $ring_left $first_x $ring_right [expr {-$first_x}]] {
        foreach side {1 -1} {
            paint_box li $ring_x [expr {$side * ($contact_y + 0.1)}] $dummy_x [expr {$side * ($contact_y - 0.3)}]
        }
    }

    set body_x [expr {$first_x - $side_x}]
    via1_at $body_x $ring_top
    lappend pins [list $body $body_x $ring_top]
    return $pins
}

proc draw_cap {kind size nets} {
    lassign $nets top bottom
    set w [snap_size [lindex $size 0]]
    set l [snap_size [lindex $size 1]]

    set generator sky130::sky130_fd_pr__$kind
    set params [dict merge [${generator}_defaults] [dict create w $w l $l nx 1 ny 1]]
    ${generator}_draw $params

    # FIXED_BBOX is the bottom plate without its contact column, which the
    # generator puts 1.2 um to the right. Metal3 keeps 1.2 um from the
    # bottom plate unless it belongs to it.
    lassign [to_um [property FIXED_BBOX]] plate_left plate_bottom plate_right plate_top
    set centre_x [expr {($plate_left + $plate_right) / 2.0}]
    set column_x [expr {$plate_right + 1.2}]
    set tap_y [expr {$plate_top + 1.6}]
    set pins {}

    # top plate out on metal4, then down to metal2
    paint_box m4 [expr {$centre_x - 0.3}] [expr {$plate_top - 0.7}] \
        [expr {$centre_x + 0.3}] [expr {$tap_y + 0.165}]
    via3_at $centre_x $tap_y
    paint_box m3 $centre_x [expr {$tap_y - 0.16}] [expr {$centre_x + 0.7}] [expr {$tap_y + 0.16}]
    via2_at [expr {$centre_x + 0.7}] $tap_y
    lappend pins [list $top [expr {$centre_x + 0.7}] $tap_y]

    # bottom plate tab above its contact column
    paint_box m3 [expr {$column_x - 0.2}] [expr {$plate_top - 0.1}] \
        [expr {$column_x + 0.2}] [expr {$tap_y + 0.165}]
    via2_at $column_x $tap_y
    lappend pins [list $bottom $column_x $tap_y]
    return $pins
}

# A guard ring whose contact centre lines are width by height, centred on
# the cell's origin. It is p+ on the substrate, or n+ with its n-well.
proc draw_ring {width height in_well net} {
    if {$in_well} {
        set params {plus_diff_type mvnsd plus_contact_type mvnsc
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.33}
    } else {
        set params {plus_diff_type mvpsd plus_contact_type mvpsc
            sub_type psub guard_sub_type psub guard_sub_surround 0}
    }
    set params [dict merge $sky130::ruleset $params {full_metal 1 viagt 100}]
    tech unlock *
    sky130::guard_ring $width $height $params
    tech revert

    set pins {}
    foreach x [list [expr {-$width / 2.0 + 0.6}] [expr {$width / 2.0 - 0.6}]] {
        via1_at $x [expr {$height / 2.0}]
        lappend pins [list $net $x [expr {$height / 2.0}]]
    }
    return $pins
}

# FREE PLACES
# Intervals are {low high} lists of x in um.
proc free_intervals {blocked low high} {
    set free {}
    set start $low
    foreach interval [lsort -real -index 0 $blocked] {
        lassign $interval a b
        if {$a > $start} {
            lappend free [list $start [expr {min($a, $high)}]]
        }
        set start [expr {max($start, $b)}]
        if {$start >= $high} {
            break
        }
    }
    if {$start < $high} {
        lappend free [list $start $high]
    }
    return $free
}

proc intersect_intervals {first second} {
    set result {}
    foreach p $first {
        foreach q $second {
            set a [expr {max([lindex $p 0], [lindex $q 0])}]
            set b [expr {min([lindex $p 1], [lindex $q 1])}]
            if {$a < $b} {
                lappend result [list $a $b]
            }
        }
    }
    return $result
}

proc mirror_intervals {intervals} {
    return [lmap interval $intervals {list [expr {-[lindex $interval 1]}] [expr {-[lindex $interval 0]}]}]
}

proc nearest_place {free target} {
    set best {}
    foreach interval $free {
        lassign $interval a b
        set x [expr {min(max($target, $a), $b)}]
        if {$best eq {} || abs($x - $target) < abs($best - $target)} {
            set best $x
        }
    }
    return $best
}

# Where a riser of net may climb through row index, from its track in the
# channel below the row to its track in the channel above. It keeps clear of
# the straps from both rows, of resistors and capacitors in the row, and of
# the risers through this row and the rows either side, whose ends share the
# two channels. Metal of its own net is kept clear of too, since a near miss
# is a notch, but the riser may run straight over it.
proc riser_places {rows risers index net low high} {
    global track_width metal_space strap_width
    set half [expr {$track_width / 2.0}]
    set others {}
    foreach row_index [list [expr {$index - 1}] $index] {
        set row [lindex $rows $row_index]
        foreach pin [concat [dict get $row pins] [dict get $row ring_pins]] {
            lappend others [concat [lrange $pin 0 1] [expr {$strap_width / 2.0}]]
        }
    }
    foreach row_index [list [expr {$index - 1}] $index [expr {$index + 1}]] {
        if {[dict exists $risers $row_index]} {
            foreach riser [dict get $risers $row_index] {
                lappend others [concat $riser $half]
            }
        }
    }

    set blocked {}
    foreach other $others {
        lassign $other other_net x width
        set margin [expr {$width + $half + $metal_space}]
        if {$other_net eq $net} {
            lappend blocked [list [expr {$x - $margin}] [expr {$x - 0.001}]] \
                [list [expr {$x + 0.001}] [expr {$x + $margin}]]
        } else {
            lappend blocked [list [expr {$x - $margin}] [expr {$x + $margin}]]
        }
    }
    foreach solid [dict get [lindex $rows $index] solids] {
        lassign $solid left right
        lappend blocked [list [expr {$left - $half - $metal_space}] [expr {$right + $half + $metal_space}]]
    }
    return [free_intervals $blocked [expr {$low + $half}] [expr {$high - $half}]]
}

# A net's track in a channel as {y width}. A net of a swapped pair takes
# the track of its side of the axis.
proc track_at {channels swapped channel net x} {
    set track [dict get [lindex $channels $channel] $net]
    if {[dict exists $swapped [list $channel $net]]} {
        lassign [dict get $swapped [list $channel $net]] left_y right_y
        lset track 0 [expr {$x < 0 ? $left_y : $right_y}]
    }
    return $track
}

# The body a row stands on: the well net, or empty for the substrate.
# Capacitors, whose well is "any", follow the other devices of the row.
proc row_well {row well_of} {
    set wells [lsort -unique [lmap instance $row {
        if {$instance eq "|" || [dict get $well_of $instance] eq "any"} {
            continue
        }
        dict get $well_of $instance
    }]]
    if {[llength $wells] > 1} {
        error "row \{$row\} mixes bodies: [join $wells {, }] (empty is the substrate)"
    }
    return [lindex $wells 0]
}

# BUILD
proc build_block {} {
    global netlist_file subckt floorplan matched_pairs net_pairs ports labelled_nets supplies substrate out_dir
    global device_gap channel_clearance ring_offset track_width supply_width
    global metal_space strap_width swap_offset

    # Clear the last output first, so that a failed run leaves no layout.
    file mkdir $out_dir
    foreach stale [glob -nocomplain $out_dir/*.mag $out_dir/fdda.gds] {
        file delete $stale
    }

    # NETLIST AND CHECKS
    set devices [read_netlist $netlist_file $subckt]
    check_floorplan $devices $floorplan $matched_pairs

    set instances [dict keys $devices]
    set kind_of [dict create]
    set nets_of [dict create]
    foreach instance $instances {
        dict set kind_of $instance [dict get $devices $instance kind]
        dict set nets_of $instance [dict get $devices $instance nets]
        set parameters [dict get $devices $instance parameters]
        foreach key {m mult} {
            if {[dict exists $parameters $key] && [size_of $devices $instance $key] != 1} {
                error "$instance has $key=[dict get $parameters $key], and only 1 is drawn"
            }
        }
    }

    set all_nets [lsort -unique [concat {*}[dict values $nets_of]]]
    foreach net [concat $ports $labelled_nets [concat {*}$net_pairs]] {
        if {$net ni $all_nets} {
            error "$net is named in the script but has no pin in the netlist"
        }
    }

    # DEVICE CELLS
    cd $out_dir

    # A cell holds one device, or the two resistors of an array. Its place
    # in the floorplan names it in the dicts below.
    set cell_of [dict create]
    set pins_of [dict create]
    set bbox_of [dict create]
    set well_of [dict create]
    set family_of [dict create]
    foreach unit [lsearch -all -inline -not -exact [concat {*}$floorplan] |] {
        set instance [lindex $unit 0]
        set kind [dict get $kind_of $instance]
        set nets [dict get $nets_of $instance]
        set family [lindex [split $kind _] 0]
        set cell fdda_[string tolower [join $unit _]]
        cellname create $cell
        load $cell
        box values 0 0 0 0

        # the well is the body net of a device in an n-well, else empty
        switch $family {
            nfet - pfet {
                set size [list [size_of $devices $instance W] [size_of $devices $instance L] \
                    [size_of $devices $instance nf]]
                set pins [draw_mos $kind $size $nets]
                set body [lindex $nets 3]
                set well [expr {[string match pfet_* $kind] ? $body : {}}]
            }
            res {
                set length [size_of $devices $instance L]
                if {[llength $unit] > 1} {
                    set pins [draw_res_array $kind $length \
                        [lmap member $unit {dict get $nets_of $member}] $substrate]
                } else {
                    set pins [draw_res $kind $length $nets $substrate]
                }
                set body [lindex $nets 2]
                set well [expr {$body eq $substrate ? {} : $body}]
            }
            cap {
                set size [list [size_of $devices $instance W] [size_of $devices $instance L]]
                set pins [draw_cap $kind $size $nets]
                set body $substrate
                set well any
            }
        }
        if {$well eq {} && $body ne $substrate} {
            error "$instance has body $body, but only $substrate taps the substrate"
        }
        dict set cell_of $unit $cell
        dict set pins_of $unit $pins
        dict set bbox_of $unit [cell_bbox]
        dict set well_of $unit $well
        dict set family_of $unit $family
    }

    # ROWS
    # Devices in a row share their top edge, so that the straps to the channel
    # above are short. Pins keep their height below the row's top edge.
    set rows {}
    foreach row $floorplan {
        set marks [lsearch -all -exact $row |]
        switch [llength $marks] {
            0 {
                lassign [list {} $row {}] left_group centre_group right_group
            }
            1 {
                set left_group [lrange $row 0 [expr {[lindex $marks 0] - 1}]]
                set centre_group {}
                set right_group [lrange $row [expr {[lindex $marks 0] + 1}] end]
            }
            2 {
                lassign $marks first second
                set left_group [lrange $row 0 [expr {$first - 1}]]
                set centre_group [lrange $row [expr {$first + 1}] [expr {$second - 1}]]
                set right_group [lrange $row [expr {$second + 1}] end]
            }
            default {
                error "row \{$row\} has more than two axis marks"
            }
        }

        # placement is {origin_x mirrored left bottom right top}, with the
        # bounding box already mirrored
        set placement [dict create]
        set width [expr {-$device_gap}]
        foreach instance $centre_group {
            lassign [dict get $bbox_of $instance] left bottom right top
            set width [expr {$width + $right - $left + $device_gap}]
        }
        set x [expr {-$width / 2.0}]
        foreach instance $centre_group {
            lassign [dict get $bbox_of $instance] left bottom right top
            dict set placement $instance [list [snap_um [expr {$x - $left}]] 0 $left $bottom $right $top]
            set x [expr {$x + $right - $left + $device_gap}]
        }

        set edge [expr {$centre_group eq {} ? $device_gap / 2.0 : $width / 2.0 + $device_gap}]
        set x $edge
        foreach instance $right_group {
            lassign [dict get $bbox_of $instance] left bottom right top
            lassign [list [expr {-$right}] [expr {-$left}]] left right
            dict set placement $instance [list [snap_um [expr {$x - $left}]] 1 $left $bottom $right $top]
            set x [expr {$x + $right - $left + $device_gap}]
        }
        set x [expr {-$edge}]
        foreach instance [lreverse $left_group] {
            lassign [dict get $bbox_of $instance] left bottom right top
            dict set placement $instance [list [snap_um [expr {$x - $right}]] 0 $left $bottom $right $top]
            set x [expr {$x - ($right - $left) - $device_gap}]
        }

        # solids are the x spans of resistors and capacitors, which no
        # riser crosses
        set height 0.0
        set nets {}
        set pins {}
        set solids {}
        set span {}
        dict for {instance place} $placement {
            lassign $place origin_x mirrored left bottom right top
            set height [expr {max($height, $top - $bottom)}]
            foreach pin [dict get $pins_of $instance] {
                lassign $pin net x y
                set x [expr {$mirrored ? $origin_x - $x : $origin_x + $x}]
                lappend pins [list $net $x [expr {$y - $top}]]
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
            if {[dict get $family_of $instance] in {res cap}} {
                lappend solids [list [expr {$origin_x + $left}] [expr {$origin_x + $right}]]
            }
            set span [grow_box $span [list [expr {$origin_x + $left}] 0 [expr {$origin_x + $right}] 0]]
        }
        lappend rows [dict create placement $placement height $height \
            well [row_well $row $well_of] nets $nets pins $pins solids $solids \
            span [list [lindex $span 0] [lindex $span 2]] ring_pins {}]
    }

    # MATCHED PAIRS
    set place_of [dict create]
    for {set index 0} {$index < [llength $rows]} {incr index} {
        dict for {instance place} [dict get [lindex $rows $index] placement] {
            dict set place_of $instance [concat $index [lrange $place 0 1]]
        }
    }
    foreach pair $matched_pairs {
        lassign $pair a b
        lassign [dict get $place_of $a] a_row a_x a_mirrored
        lassign [dict get $place_of $b] b_row b_x b_mirrored
        if {$a_row != $b_row || abs($a_x + $b_x) > 0.001 || $a_mirrored == $b_mirrored
                || [dict get $bbox_of $a] ne [dict get $bbox_of $b]} {
            error "matched pair $a and $b is not placed as mirror images about the axis"
        }
    }

    # GUARD RING GROUPS
    # A group is a run of rows on the same body. Its ring ties to the channel
    # above the group's last row, from two pins on its top side.
    set groups {}
    set first 0
    for {set index 1} {$index <= [llength $rows]} {incr index} {
        set well [dict get [lindex $rows $first] well]
        if {$index == [llength $rows] || [dict get [lindex $rows $index] well] ne $well} {
            set last [expr {$index - 1}]
            set net [expr {$well eq {} ? $substrate : $well}]
            set x1 {}
            set x2 {}
            foreach row [lrange $rows $first $last] {
                lassign [dict get $row span] left right
                set x1 [expr {$x1 eq {} ? $left : min($x1, $left)}]
                set x2 [expr {$x2 eq {} ? $right : max($x2, $right)}]
            }
            set width [snap_um [expr {$x2 - $x1 + 2 * $ring_offset}]]
            set centre_x [snap_um [expr {($x1 + $x2) / 2.0}]]
            lappend groups [list $first $last $well $net $width $centre_x]

            set last_row [lindex $rows $last]
            if {$net ni [dict get $last_row nets]} {
                dict lappend last_row nets $net
            }
            foreach side {-1 1} {
                dict lappend last_row ring_pins \
                    [list $net [expr {$centre_x + $side * ($width / 2.0 - 0.6)}]]
            }
            lset rows $last $last_row
            set first $index
        }
    }

    # RISERS
    # A net in several channels climbs between them on metal2 through the
    # rows in between, near its pins. A mirrored pair of nets climbs at
    # mirrored places. The supplies, and a net that finds no place in some
    # row, run on spines at the block's sides instead.
    set channels_of [dict create]
    set pin_x_of [dict create]
    set low_x {}
    set high_x {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        foreach net [dict get $row nets] {
            dict lappend channels_of $net $index
        }
        foreach pin [dict get $row pins] {
            lassign $pin net x
            dict lappend pin_x_of [list $index $net] $x
        }
        lassign [dict get $row span] left right
        set low_x [expr {$low_x eq {} ? $left : min($low_x, $left)}]
        set high_x [expr {$high_x eq {} ? $right : max($high_x, $right)}]
    }

    set partner_of [dict create]
    foreach pair $net_pairs {
        lassign $pair a b
        dict set partner_of $a $b
        dict set partner_of $b $a
    }
    set order [concat [lmap pair $net_pairs {lindex $pair 0}] [lsort [dict keys $channels_of]]]

    set risers [dict create]
    set spine_nets {}
    set done {}
    set centre_keep [expr {$track_width / 2.0 + $metal_space / 2.0}]
    set outside_centre [list [list -1e9 [expr {-$centre_keep}]] [list $centre_keep 1e9]]
    foreach net $order {
        if {$net in $done || $net in $supplies} {
            continue
        }
        set channels [lsort -integer -unique [dict get $channels_of $net]]
        set partner [expr {[dict exists $partner_of $net] ? [dict get $partner_of $net] : {}}]
        if {$partner ne {} && ($partner in $done || ![dict exists $channels_of $partner]
                || [lsort -integer -unique [dict get $channels_of $partner]] ne $channels)} {
            set partner {}
        }
        lappend done $net {*}$partner
        if {[llength $channels] < 2} {
            continue
        }
        set low [lindex $channels 0]
        set high [lindex $channels end]

        set all_x {}
        foreach index $channels {
            lappend all_x {*}[dict get $pin_x_of [list $index $net]]
        }
        set placed_risers {}
        for {set index [expr {$low + 1}]} {$index <= $high} {incr index} {
            set near {}
            foreach row_index [list [expr {$index - 1}] $index] {
                if {[dict exists $pin_x_of [list $row_index $net]]} {
                    lappend near {*}[dict get $pin_x_of [list $row_index $net]]
                }
            }
            if {$near eq {}} {
                set near $all_x
            }
            set target [expr {[tcl::mathop::+ {*}$near] / double([llength $near])}]
            set free [riser_places $rows $risers $index $net $low_x $high_x]
            if {$partner ne {}} {
                set free_partner [riser_places $rows $risers $index $partner $low_x $high_x]
                set free [intersect_intervals $free [mirror_intervals $free_partner]]
                set free [intersect_intervals $free $outside_centre]
            }
            set x [nearest_place $free $target]
            if {$x eq {}} {
                break
            }
            set x [snap_um $x]
            dict lappend risers $index [list $net $x]
            lappend placed_risers [list $index $net]
            if {$partner ne {}} {
                dict lappend risers $index [list $partner [expr {-$x}]]
                lappend placed_risers [list $index $partner]
            }
        }

        if {[llength $placed_risers] < ($high - $low) * ($partner eq {} ? 1 : 2)} {
            foreach placed $placed_risers {
                lassign $placed index riser_net
                dict set risers $index [lsearch -all -inline -not -index 0 -exact \
                    [dict get $risers $index] $riser_net]
            }
            lappend spine_nets $net {*}$partner
            puts "fdda layout: [join [concat $net $partner] { and }] found no riser place, on spines"
            continue
        }
    }

    # TRACKS
    # Each net in a channel runs on metal3 from its leftmost to its rightmost
    # vertical, or out to its spine. Nets whose runs stay apart share a track
    # (left edge first). The supplies get tracks of their own, nearest the row.
    set pin_x_sum [dict create]
    set runs [dict create]
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        foreach pin [concat [dict get $row pins] [dict get $row ring_pins]] {
            lassign $pin net x
            set sum [expr {[dict exists $pin_x_sum $net] ? [dict get $pin_x_sum $net] : 0.0}]
            dict set pin_x_sum $net [expr {$sum + $x}]
            dict lappend runs [list $index $net] $x
        }
    }
    dict for {index row_risers} $risers {
        foreach riser $row_risers {
            lassign $riser net x
            dict lappend runs [list [expr {$index - 1}] $net] $x
            dict lappend runs [list $index $net] $x
        }
    }
    set spined [lmap net $supplies {
        expr {[llength [lsort -unique [dict get $channels_of $net]]] > 1 ? $net : [continue]}
    }]
    set spine_side [dict create]
    foreach net [concat $spined $spine_nets] {
        dict set spine_side $net [expr {[dict get $pin_x_sum $net] < 0 ? -1e6 : 1e6}]
    }
    foreach pair $net_pairs {
        lassign $pair a b
        if {$a in $spine_nets && $b in $spine_nets} {
            dict set spine_side $b [expr {-[dict get $spine_side $a]}]
        }
    }

    set slots_of [dict create]
    set track_of [dict create]
    set swap_of [dict create]
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set span_of [dict create]
        dict for {key xs} $runs {
            lassign $key channel net
            if {$channel != $index} {
                continue
            }
            if {[dict exists $spine_side $net]} {
                lappend xs [dict get $spine_side $net]
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.6)}]
            dict set span_of $net [list [expr {$low - 0.3}] [expr {$high + 0.3}]]
        }

        # A mirrored pair shares one track where its runs stay apart, and
        # takes two neighbouring tracks where they meet. Where both cross the
        # axis, they swap tracks there, so that each sees the same
        # neighbours as its partner.
        set slots {}
        set units {}
        set paired {}
        foreach net [lsort [dict keys $span_of]] {
            if {$net in $supplies} {
                dict set track_of [list $index $net] [llength $slots]
                lappend slots [list $supply_width {{-1e9 1e9}}]
            }
        }
        foreach pair $net_pairs {
            lassign $pair a b
            if {![dict exists $span_of $a] || ![dict exists $span_of $b]} {
                continue
            }
            lassign [dict get $span_of $a] a_low a_high
            lassign [dict get $span_of $b] b_low b_high
            set low [expr {min($a_low, $b_low)}]
            if {$a_high + $metal_space <= $b_low || $b_high + $metal_space <= $a_low} {
                lappend units [list $low [list 0 $a $a_low $a_high] [list 0 $b $b_low $b_high]]
            } elseif {abs($a_low + $b_high) < 0.01 && abs($a_high + $b_low) < 0.01
                    && $a_low < 0 && $a_high > 0 && ![dict exists $spine_side $a]} {
                set reach [expr {max(-$a_low, $a_high)}]
                lappend units [list $low [list 0 $a -$reach $reach] [list 1 $b -$reach $reach]]
                dict lappend swap_of $index [list $a $b]
            } else {
                lappend units [list $low [list 0 $a $a_low $a_high] [list 1 $b $b_low $b_high]]
            }
            lappend paired $a $b
        }
        dict for {net span} $span_of {
            if {$net ni $supplies && $net ni $paired} {
                lappend units [list [lindex $span 0] [concat 0 $net $span]]
            }
        }

        # a unit is its leftmost end, then {step net low high} for each net
        # on the slot found, or on the one above it
        foreach unit [lsort -real -index 0 $units] {
            set wanted [lrange $unit 1 end]
            for {set slot 0} {1} {incr slot} {
                set fits 1
                foreach want $wanted {
                    lassign $want step net net_low net_high
                    set taken [lindex $slots [expr {$slot + $step}]]
                    if {$taken eq {}} {
                        continue
                    }
                    lassign $taken width intervals
                    if {$width != $track_width} {
                        set fits 0
                    }
                    foreach interval $intervals {
                        if {[lindex $interval 0] < $net_high + $metal_space
                                && $net_low < [lindex $interval 1] + $metal_space} {
                            set fits 0
                        }
                    }
                }
                if {$fits} {
                    break
                }
            }
            foreach want $wanted {
                lassign $want step net net_low net_high
                set target [expr {$slot + $step}]
                while {[llength $slots] <= $target} {
                    lappend slots [list $track_width {}]
                }
                lset slots $target 1 [concat [lindex $slots $target 1] [list [list $net_low $net_high]]]
                dict set track_of [list $index $net] $target
            }
        }
        dict set slots_of $index $slots
    }

    # PLACEMENT AND CHANNELS
    cellname create fdda
    load fdda
    cellname delete (UNNAMED)

    set row_bottom [expr {2 * $ring_offset}]
    set channels {}
    set strap_pins {}
    set row_boxes {}
    set device_box {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        set row_top [snap_um [expr {$row_bottom + [dict get $row height]}]]
        set row_box {}
        dict for {instance place} [dict get $row placement] {
            lassign $place origin_x mirrored left bottom right top
            set origin_y [snap_um [expr {$row_top - $top}]]
            set cell [dict get $cell_of $instance]
            if {$mirrored} {
                getcell $cell h child 0 0 parent [um $origin_x] [um $origin_y]
            } else {
                getcell $cell child 0 0 parent [um $origin_x] [um $origin_y]
            }
            identify [join $instance _]
            set row_box [grow_box $row_box [list [expr {$origin_x + $left}] \
                [expr {$origin_y + $bottom}] [expr {$origin_x + $right}] $row_top]]
        }
        lappend row_boxes $row_box
        set device_box [grow_box $device_box $row_box]

        foreach pin [dict get $row pins] {
            lassign $pin net x depth
            lappend strap_pins [list $net $x [expr {$row_top + $depth}] $index]
        }

        set y [expr {$row_top + $channel_clearance}]
        set slot_y {}
        foreach slot [dict get $slots_of $index] {
            set width [lindex $slot 0]
            lappend slot_y [list [snap_um [expr {$y + $width / 2.0}]] $width]
            set y [expr {$y + $width + $metal_space}]
        }
        set tracks [dict create]
        dict for {key slot} $track_of {
            lassign $key channel net
            if {$channel == $index} {
                dict set tracks $net [lindex $slot_y $slot]
            }
        }
        lappend channels $tracks
        set row_bottom [snap_um [expr {$y - $metal_space + $channel_clearance}]]
    }

    # GUARD RINGS
    set block_box $device_box
    foreach group $groups {
        lassign $group first last well net width centre_x
        set box {}
        foreach row_box [lrange $row_boxes $first $last] {
            set box [grow_box $box $row_box]
        }
        lassign $box x1 y1 x2 y2
        set height [snap_um [expr {$y2 - $y1 + 2 * $ring_offset}]]
        set centre_y [snap_um [expr {($y1 + $y2) / 2.0}]]

        set ring [lsearch -exact $groups $group]
        set cell fdda_ring$ring
        cellname create $cell
        load $cell
        box values 0 0 0 0
        set pins [draw_ring $width $height [expr {$well ne {}}] $net]
        set ring_box [cell_bbox]
        load fdda
        getcell $cell child 0 0 parent [um $centre_x] [um $centre_y]
        identify RING$ring

        foreach pin $pins {
            lassign $pin net x y
            lappend strap_pins [list $net [expr {$centre_x + $x}] [expr {$centre_y + $y}] $last]
        }
        lassign $ring_box x1 y1 x2 y2
        set block_box [grow_box $block_box [list [expr {$centre_x + $x1}] [expr {$centre_y + $y1}] \
            [expr {$centre_x + $x2}] [expr {$centre_y + $y2}]]]
    }

    # SPINES
    # A spine is a vertical metal2 wire at the side of the block nearer the
    # net's pins. Mirrored nets get spines at mirrored places.
    set spine_of [dict create]
    set left_x [expr {[lindex $block_box 0] - $channel_clearance}]
    set right_x [expr {[lindex $block_box 2] + $channel_clearance}]
    foreach net [concat $spined $spine_nets] {
        if {[dict exists $spine_of $net]} {
            continue
        }
        set width [expr {$net in $supplies ? $supply_width : $track_width}]
        set partner [expr {[dict exists $partner_of $net] ? [dict get $partner_of $net] : {}}]
        if {$partner in $spine_nets} {
            # both sides step out to the same offset
            set offset [expr {max([lindex $block_box 0] - $left_x, $right_x - [lindex $block_box 2])}]
            set left_x [expr {[lindex $block_box 0] - $offset}]
            set right_x [expr {[lindex $block_box 2] + $offset}]
            set pair [expr {[dict get $pin_x_sum $net] < 0 ? [list $net $partner] : [list $partner $net]}]
            dict set spine_of [lindex $pair 0] [list [snap_um [expr {$left_x - $width / 2.0}]] $width]
            dict set spine_of [lindex $pair 1] [list [snap_um [expr {$right_x + $width / 2.0}]] $width]
            set left_x [expr {$left_x - $width - $metal_space}]
            set right_x [expr {$right_x + $width + $metal_space}]
        } elseif {[dict get $pin_x_sum $net] < 0} {
            dict set spine_of $net [list [snap_um [expr {$left_x - $width / 2.0}]] $width]
            set left_x [expr {$left_x - $width - $metal_space}]
        } else {
            dict set spine_of $net [list [snap_um [expr {$right_x + $width / 2.0}]] $width]
            set right_x [expr {$right_x + $width + $metal_space}]
        }
    }

    # ROUTING
    # Straps on metal2 rise from every pin to its net's track on metal3 in the
    # channel above. A via2 sits only where a strap, a riser or a spine meets
    # its own net.
    set track_span [dict create]
    set add_to_track {{track_span channel net x} {
        upvar $track_span spans
        set key [list $channel $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }}

    # SWAPS
    # The first net of a swapped pair climbs from the lower track to the
    # upper one on metal3 at the axis. The second crosses under it on metal2,
    # within swap_offset of the axis, where no other vertical may pass.
    set swapped [dict create]
    dict for {index pairs} $swap_of {
        set tracks [lindex $channels $index]
        set verticals {}
        foreach pin $strap_pins {
            lassign $pin net x y channel
            if {$channel == $index} {
                lappend verticals [list $x $y [lindex [dict get $tracks $net] 0]]
            }
        }
        foreach {row_index from_below} [list $index 1 [expr {$index + 1}] 0] {
            if {[dict exists $risers $row_index]} {
                foreach riser [dict get $risers $row_index] {
                    lassign $riser net x
                    set y [lindex [dict get $tracks $net] 0]
                    lappend verticals [expr {$from_below ? [list $x -1e9 $y] : [list $x $y 1e9]}]
                }
            }
        }
        set reach [expr {$swap_offset + $track_width + $metal_space}]
        foreach pair $pairs {
            lassign $pair a b
            set low_y [lindex [dict get $tracks $a] 0]
            set high_y [lindex [dict get $tracks $b] 0]
            set clear 1
            foreach vertical $verticals {
                lassign $vertical x y1 y2
                if {abs($x) < $reach && $y1 < $high_y + 1.0 && $y2 > $low_y - 1.0} {
                    set clear 0
                }
            }
            if {$clear} {
                dict set swapped [list $index $a] [list $low_y $high_y]
                dict set swapped [list $index $b] [list $high_y $low_y]
            } else {
                puts "fdda layout: $a and $b keep their tracks in channel [expr {$index + 1}], a vertical is in the way at the axis"
            }
        }
    }

    set half [expr {$strap_width / 2.0}]
    foreach pin $strap_pins {
        lassign $pin net x y channel
        lassign [track_at $channels $swapped $channel $net $x] track_y width
        paint_box m2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$track_y + $width / 2.0}]
        via2_at $x $track_y
        apply $add_to_track track_span $channel $net $x
    }

    dict for {index row_risers} $risers {
        foreach riser $row_risers {
            lassign $riser net x
            set bottom_y [lindex [track_at $channels $swapped [expr {$index - 1}] $net $x] 0]
            set top_y [lindex [track_at $channels $swapped $index $net $x] 0]
            paint_box m2 [expr {$x - $track_width / 2.0}] [expr {$bottom_y - $track_width / 2.0}] \
                [expr {$x + $track_width / 2.0}] [expr {$top_y + $track_width / 2.0}]
            via2_at $x $bottom_y
            via2_at $x $top_y
            apply $add_to_track track_span [expr {$index - 1}] $net $x
            apply $add_to_track track_span $index $net $x
        }
    }

    set half [expr {$track_width / 2.0}]
    dict for {index pairs} $swap_of {
        foreach pair $pairs {
            lassign $pair a b
            if {![dict exists $swapped [list $index $a]]} {
                continue
            }
            lassign [dict get $swapped [list $index $a]] low_y high_y
            lassign [dict get $track_span [list $index $a]] a_low a_high
            lassign [dict get $track_span [list $index $b]] b_low b_high

            paint_box m3 [expr {$a_low - 0.3}] [expr {$low_y - $half}] $half [expr {$low_y + $half}]
            paint_box m3 [expr {-$half}] [expr {$low_y - $half}] $half [expr {$high_y + $half}]
            paint_box m3 [expr {-$half}] [expr {$high_y - $half}] [expr {$a_high + 0.3}] [expr {$high_y + $half}]

            paint_box m3 [expr {$b_low - 0.3}] [expr {$high_y - $half}] [expr {-$swap_offset + 0.19}] [expr {$high_y + $half}]
            via2_at [expr {-$swap_offset}] $high_y
            paint_box m2 [expr {-$swap_offset - $half}] [expr {$low_y - $half}] [expr {-$swap_offset + $half}] [expr {$high_y + $half}]
            paint_box m2 [expr {-$swap_offset - $half}] [expr {$low_y - $half}] [expr {$swap_offset + $half}] [expr {$low_y + $half}]
            via2_at $swap_offset $low_y
            paint_box m3 [expr {$swap_offset - 0.19}] [expr {$low_y - $half}] [expr {$b_high + 0.3}] [expr {$low_y + $half}]
        }
    }

    set spine_span [dict create]
    dict for {key span} $track_span {
        lassign $key channel net
        lassign $span low high
        lassign [dict get [lindex $channels $channel] $net] track_y width
        if {[dict exists $spine_of $net]} {
            set spine_x [lindex [dict get $spine_of $net] 0]
            set low [expr {min($low, $spine_x)}]
            set high [expr {max($high, $spine_x)}]
            via2_at $spine_x $track_y
            if {[dict exists $spine_span $net]} {
                lassign [dict get $spine_span $net] bottom top
                dict set spine_span $net [list [expr {min($bottom, $track_y)}] [expr {max($top, $track_y)}]]
            } else {
                dict set spine_span $net [list $track_y $track_y]
            }
        }
        if {[dict exists $swapped $key]} {
            continue
        }
        set high [expr {max($high, $low + 0.6)}]
        paint_box m3 [expr {$low - 0.3}] [expr {$track_y - $width / 2.0}] \
            [expr {$high + 0.3}] [expr {$track_y + $width / 2.0}]
    }

    dict for {net span} $spine_span {
        lassign $span bottom top
        lassign [dict get $spine_of $net] spine_x width
        paint_box m2 [expr {$spine_x - $width / 2.0}] [expr {$bottom - 0.6}] \
            [expr {$spine_x + $width / 2.0}] [expr {$top + 0.6}]
    }

    # PORTS AND NET LABELS
    # Each label sits on the net's spine, or else on the left end of its
    # lowest track. Only the ports are made pins.
    set index 0
    foreach net [concat $ports $labelled_nets] {
        if {[dict exists $spine_of $net]} {
            lassign [dict get $spine_of $net] spine_x width
            set bottom [lindex [dict get $spine_span $net] 0]
            box values [um [expr {$spine_x - $width / 2.0}]] [um [expr {$bottom - 0.6}]] \
                [um [expr {$spine_x + $width / 2.0}]] [um [expr {$bottom - 0.2}]]
            label $net c metal2
        } else {
            set keys [lsort -index 0 -integer [lsearch -all -inline -index 1 -exact [dict keys $track_span] $net]]
            set key [lindex $keys 0]
            set low [lindex [dict get $track_span $key] 0]
            lassign [track_at $channels $swapped [lindex $key 0] $net $low] track_y width
            box values [um [expr {$low - 0.3}]] [um [expr {$track_y - $width / 2.0}]] \
                [um [expr {$low + 0.1}]] [um [expr {$track_y + $width / 2.0}]]
            label $net c metal3
        }
        if {$net in $ports} {
            port make [incr index]
        }
    }

    # OUTPUT
    lassign [cell_bbox] x1 y1 x2 y2
    puts [format "fdda layout: %.2f x %.2f um, %.0f um2, %d risers, spines for %s" \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] \
        [llength [concat {*}[dict values $risers]]] [join [dict keys $spine_of] {, }]]

    writeall force
    gds write fdda.gds
}

if {[catch build_block message]} {
    foreach line [split $message \n] {
        puts stderr "fdda layout: $line"
    }
    exit 1
}
quit -noprompt
