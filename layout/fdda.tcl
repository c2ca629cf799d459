package require json

# CONNECTIVITY
# One line per instance, as in the reference netlist. Nets are in SPICE
# order: MOS drain gate source body, resistor ends then body, MIM top
# plate (c0) then bottom plate.
set netlist {
    XM_IN1    nfet_g5v0d10v5     n1p    INP    si1    VSS
    XM_IN2    nfet_g5v0d10v5     n1n    INN    si2    VSS
    XR_DI     res_xhigh_po_1p41  si1    si2    VSS
    XM_TAIL1  nfet_g5v0d10v5     si1    IBIAS  VSS    VSS
    XM_TAIL2  nfet_g5v0d10v5     si2    IBIAS  VSS    VSS
    XM_FB1    nfet_g5v0d10v5     n1n    FBP    sf1    VSS
    XM_FB2    nfet_g5v0d10v5     n1p    FBN    sf2    VSS
    XR_DF     res_xhigh_po_1p41  sf1    sf2    VSS
    XM_TAIL3  nfet_g5v0d10v5     sf1    IBIAS  VSS    VSS
    XM_TAIL4  nfet_g5v0d10v5     sf2    IBIAS  VSS    VSS
    XM_LD1    pfet_g5v0d10v5     n1p    vbp    VDD    VDD
    XM_LD2    pfet_g5v0d10v5     n1n    vbp    VDD    VDD
    XM_TR1    pfet_g5v0d10v5     n1p    cmc    st1    VDD
    XM_TR2    pfet_g5v0d10v5     n1n    cmc    st2    VDD
    XR_TR1    res_high_po_0p69   VDD    st1    VDD
    XR_TR2    res_high_po_0p69   VDD    st2    VDD
    XM_OUT1   pfet_g5v0d10v5     OUTP   n1p    VDD    VDD
    XM_OUT2   pfet_g5v0d10v5     OUTN   n1n    VDD    VDD
    XM_SK1    nfet_g5v0d10v5     OUTP   IBIAS  VSS    VSS
    XM_SK2    nfet_g5v0d10v5     OUTN   IBIAS  VSS    VSS
    XR_Z1     res_high_po_1p41   n1p    z1     VSS
    XR_Z2     res_high_po_1p41   n1n    z2     VSS
    XC_C1     cap_mim_m3_1       z1     OUTP
    XC_C2     cap_mim_m3_1       z2     OUTN
    XR_S1     res_xhigh_po_0p69  OUTP   CMS    VSS
    XR_S2     res_xhigh_po_0p69  OUTN   CMS    VSS
    XC_S1     cap_mim_m3_1       CMS    OUTP
    XC_S2     cap_mim_m3_1       CMS    OUTN
    XM_CA     nfet_g5v0d10v5     cmc    CMX    sca    VSS
    XM_CB     nfet_g5v0d10v5     cmd    VCM    scb    VSS
    XM_CT1    nfet_g5v0d10v5     sca    IBIAS  VSS    VSS
    XM_CT2    nfet_g5v0d10v5     scb    IBIAS  VSS    VSS
    XR_CA     res_high_po_0p69   sca    scb    VSS
    XM_CD     pfet_g5v0d10v5     cmc    cmd    VDD    VDD
    XM_CE     pfet_g5v0d10v5     cmd    cmd    VDD    VDD
    XR_CM     res_high_po_0p69   cmc    cmz    VSS
    XC_CM     cap_mim_m3_1       VDD    cmz
    XM_BN     nfet_g5v0d10v5     IBIAS  IBIAS  VSS    VSS
    XM_BM     nfet_g5v0d10v5     vbp    IBIAS  VSS    VSS
    XM_BP     pfet_g5v0d10v5     vbp    vbp    VDD    VDD
    XM_SP     pfet_g5v0d10v5     su     cmd    VDD    VDD
    XM_SD     nfet_g5v0d10v5     su     IBIAS  VSS    VSS
    XM_SW1    nfet_g5v0d10v5     n1p    su     sf2    VSS
    XM_SW2    nfet_g5v0d10v5     n1n    su     sf1    VSS
}

# FLOORPLAN
# Rows from the bottom up, devices from left to right. "|" is the block's
# axis. The devices right of it are mirrored, so that pairs listed at equal
# places from the axis are mirror images. Rows that hold PMOS, or resistors
# on a body other than the substrate, share one n-well. Each run of rows of
# the same kind gets its own guard ring.
set floorplan {
    {XM_CA XM_SW1 XM_TAIL3 | XM_TAIL4 XM_SW2 XM_CB}
    {XM_SK1 XM_TAIL1 | XM_TAIL2 XM_SK2}
    {XM_IN1 XM_FB1 | XM_FB2 XM_IN2}
    {XC_CM XC_C1 XR_Z1 XR_S1 XC_S1 XM_CT1 XM_BN XR_CA XR_DI |
     XR_DF XR_CM XM_BM XM_CT2 XC_S2 XR_S2 XR_Z2 XC_C2 XM_SD}
    {XM_SP XM_OUT1 XM_TR1 XR_TR1 XM_CD XM_LD1 |
     XM_LD2 XM_CE XR_TR2 XM_TR2 XM_OUT2 XM_BP}
}

set ports {VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS}
set supplies {VDD VSS}
set substrate VSS

set sizes_file designs/fdda_sizes.json
set out_dir build/fdda

# DIMENSIONS (um)
set device_gap 2.0
set channel_clearance 2.5
set track_width 0.4
set supply_width 1.0
set metal_space 0.4
set strap_width 0.3

# A guard ring keeps 1.5 um from the devices, so that the thick-oxide areas
# that Magic derives for ring and devices stay over 0.7 um apart. Nearer,
# Magic bridges them in the flat view only, and the GDS hierarchy disagrees.
set ring_offset 1.5

# Longer resistors are drawn as an even number of equal segments in series,
# joined on metal1, so that both ends come out at the top.
set resistor_segment 25.0

# Gate contact centre above the diffusion edge, as the kit's generator
# draws it for each transistor type.
set gate_contact_offset {nfet_g5v0d10v5 0.275 pfet_g5v0d10v5 0.32}

set terminal_count {nfet 4 pfet 4 res 3 cap 2}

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
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

proc size_of {sizes instance key} {
    if {![dict exists $sizes $instance $key]} {
        error "$instance has no $key in the sizes file"
    }
    return [dict get $sizes $instance $key]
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

proc draw_res {kind length nets substrate} {
    global resistor_segment
    lassign $nets top bottom body

    set segments [expr {int(ceil($length / $resistor_segment))}]
    if {$segments > 1 && $segments % 2} {
        incr segments
    }
    set l [snap_size [expr {double($length) / $segments}]]
    set generator sky130::sky130_fd_pr__$kind
    set params [dict merge [${generator}_defaults] [dict create \
        l $l m 1 nx $segments viagt 100]]
    if {$body ne $substrate} {
        dict set params n_guard 1
        dict set params hv_guard 1
    }
    set w [dict get $params w]
    ${generator}_draw $params

    set ring_top [lindex [to_um [property FIXED_BBOX]] 3]
    # the generator draws the body 0.16 short, with the end contacts
    # centred 1.985 beyond it, and spaces segments by 0.48
    set contact_y [expr {($l - 0.16) / 2.0 + 1.985}]
    set pitch [expr {$w + 0.48}]
    set pad_half [expr {$w / 2.0 - 0.05}]
    set first_x [expr {-($segments - 1) / 2.0 * $pitch}]
    set side_x [expr {$w / 2.0 + 0.55}]
    set pin_y [expr {$contact_y - 0.1}]
    set pins {}

    # series joints alternate between bottom and top ends
    for {set joint 0} {$joint < $segments - 1} {incr joint} {
        set x [expr {$first_x + $joint * $pitch}]
        if {$joint % 2} {
            set y1 [expr {$contact_y - 0.3}]
            set y2 [expr {$contact_y + 0.1}]
        } else {
            set y1 [expr {-$contact_y - 0.1}]
            set y2 [expr {-$contact_y + 0.3}]
        }
        paint_box m1 [expr {$x - $pad_half}] $y1 [expr {$x + $pitch + $pad_half}] $y2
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

# BUILD
proc build_block {} {
    global netlist floorplan ports supplies substrate sizes_file out_dir terminal_count
    global device_gap channel_clearance ring_offset track_width supply_width
    global metal_space strap_width

    # Clear the last output first, so that a failed run leaves no layout.
    file mkdir $out_dir
    foreach stale [glob -nocomplain $out_dir/*.mag $out_dir/fdda.gds] {
        file delete $stale
    }

    # SIZES AND CHECKS
    set handle [open $sizes_file]
    set sizes [::json::json2dict [read $handle]]
    close $handle

    set instances {}
    set kind_of [dict create]
    set nets_of [dict create]
    foreach line [split [string trim $netlist] \n] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields instance kind
        set family [lindex [split $kind _] 0]
        if {![dict exists $terminal_count $family]} {
            error "$instance is a $kind, which this script does not draw"
        }
        if {[llength $fields] - 2 != [dict get $terminal_count $family]} {
            error "$instance needs [dict get $terminal_count $family] nets in the netlist table"
        }
        lappend instances $instance
        dict set kind_of $instance $kind
        dict set nets_of $instance [lrange $fields 2 end]
    }

    foreach instance [dict keys $sizes] {
        if {$instance ni $instances} {
            error "$instance is in the sizes file but not in the netlist table"
        }
    }
    foreach instance $instances {
        if {![dict exists $sizes $instance]} {
            error "$instance has no entry in the sizes file"
        }
        if {[size_of $sizes $instance mult] != 1} {
            error "$instance has mult [size_of $sizes $instance mult], and only 1 is drawn"
        }
    }

    # The netlist table rules the floorplan. A name that left the table is
    # dropped, and a new instance goes to the end of the top row on its body.
    set placed [lsearch -all -inline -not -exact [concat {*}$floorplan] |]
    foreach instance [lsort -unique $placed] {
        if {[llength [lsearch -all -exact $placed $instance]] > 1} {
            error "$instance appears twice in the floorplan"
        }
        if {$instance ni $instances} {
            puts "fdda layout: $instance is not in the netlist table, left out of the floorplan"
        }
    }
    set floorplan [lmap row $floorplan {
        lmap instance $row {expr {$instance eq "|" || $instance in $instances ? $instance : [continue]}}
    }]

    # DEVICE CELLS
    cd $out_dir

    set cell_of [dict create]
    set pins_of [dict create]
    set bbox_of [dict create]
    set well_of [dict create]
    foreach instance $instances {
        set kind [dict get $kind_of $instance]
        set nets [dict get $nets_of $instance]
        set cell fdda_[string tolower $instance]
        cellname create $cell
        load $cell
        box values 0 0 0 0

        # the well is the body net of a device in an n-well, else empty
        switch [lindex [split $kind _] 0] {
            nfet - pfet {
                set size [list [size_of $sizes $instance W] [size_of $sizes $instance L] \
                    [size_of $sizes $instance nf]]
                set pins [draw_mos $kind $size $nets]
                set body [lindex $nets 3]
                set well [expr {[string match pfet_* $kind] ? $body : {}}]
            }
            res {
                set pins [draw_res $kind [size_of $sizes $instance L] $nets $substrate]
                set body [lindex $nets 2]
                set well [expr {$body eq $substrate ? {} : $body}]
            }
            cap {
                set size [list [size_of $sizes $instance W] [size_of $sizes $instance L]]
                set pins [draw_cap $kind $size $nets]
                set body $substrate
                set well {}
            }
        }
        if {$well eq {} && $body ne $substrate} {
            error "$instance has body $body, but only $substrate taps the substrate"
        }
        dict set cell_of $instance $cell
        dict set pins_of $instance $pins
        dict set bbox_of $instance [cell_bbox]
        dict set well_of $instance $well
    }

    foreach instance $instances {
        if {$instance in $placed} {
            continue
        }
        set well [dict get $well_of $instance]
        set target -1
        for {set index 0} {$index < [llength $floorplan]} {incr index} {
            set row [lsearch -all -inline -not -exact [lindex $floorplan $index] |]
            if {$row ne {} && [dict get $well_of [lindex $row 0]] eq $well} {
                set target $index
            }
        }
        if {$target < 0} {
            error "no row of the floorplan takes $instance"
        }
        puts "fdda layout: $instance is not in the floorplan, placed at the end of row [expr {$target + 1}]"
        lset floorplan $target [concat [lindex $floorplan $target] $instance]
    }

    # ROWS
    # Devices in a row share their top edge, so that the straps to the channel
    # above are short. Pins keep their height below the row's top edge.
    set rows {}
    foreach row $floorplan {
        set axis [lsearch -exact $row |]
        if {$axis < 0} {
            set width [expr {-$device_gap}]
            foreach instance $row {
                lassign [dict get $bbox_of $instance] left bottom right top
                set width [expr {$width + $right - $left + $device_gap}]
            }
            set left_group {}
            set right_group $row
            set x [expr {-$width / 2.0}]
            set mirror 0
        } else {
            set left_group [lrange $row 0 [expr {$axis - 1}]]
            set right_group [lrange $row [expr {$axis + 1}] end]
            set x [expr {$device_gap / 2.0}]
            set mirror 1
        }

        # placement is {origin_x mirrored left bottom right top}, with the
        # bounding box already mirrored
        set placement [dict create]
        foreach instance $right_group {
            lassign [dict get $bbox_of $instance] left bottom right top
            if {$mirror} {
                lassign [list [expr {-$right}] [expr {-$left}]] left right
            }
            dict set placement $instance [list [snap_um [expr {$x - $left}]] $mirror $left $bottom $right $top]
            set x [expr {$x + $right - $left + $device_gap}]
        }
        set x [expr {-$device_gap / 2.0}]
        foreach instance [lreverse $left_group] {
            lassign [dict get $bbox_of $instance] left bottom right top
            dict set placement $instance [list [snap_um [expr {$x - $right}]] 0 $left $bottom $right $top]
            set x [expr {$x - ($right - $left) - $device_gap}]
        }

        set height 0.0
        set nets {}
        set pins {}
        set wells [lsort -unique [lmap instance [dict keys $placement] {dict get $well_of $instance}]]
        if {[llength $wells] > 1} {
            error "row \{$row\} mixes bodies: [join $wells {, }] (empty is the substrate)"
        }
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
        }
        lappend rows [dict create placement $placement height $height \
            well [lindex $wells 0] nets $nets pins $pins]
    }

    # GUARD RING GROUPS
    # A group is a run of rows on the same body. Its ring ties to the channel
    # above the group's last row.
    set groups {}
    set first 0
    for {set index 1} {$index <= [llength $rows]} {incr index} {
        set well [dict get [lindex $rows $first] well]
        if {$index == [llength $rows] || [dict get [lindex $rows $index] well] ne $well} {
            set net [expr {$well eq {} ? $substrate : $well}]
            lappend groups [list $first [expr {$index - 1}] $well $net]
            set last_row [lindex $rows [expr {$index - 1}]]
            if {$net ni [dict get $last_row nets]} {
                dict lappend last_row nets $net
                lset rows [expr {$index - 1}] $last_row
            }
            set first $index
        }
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
    foreach row $rows {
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
            identify $instance
            set row_box [grow_box $row_box [list [expr {$origin_x + $left}] \
                [expr {$origin_y + $bottom}] [expr {$origin_x + $right}] $row_top]]
        }
        lappend row_boxes $row_box
        set device_box [grow_box $device_box $row_box]

        foreach pin [dict get $row pins] {
            lassign $pin net x depth
            lappend strap_pins [list $net $x [expr {$row_top + $depth}] [llength $channels]]
        }

        # supplies take the tracks nearest the row
        set nets [dict get $row nets]
        set supply_nets [lsort [lmap net $nets {expr {$net in $supplies ? $net : [continue]}}]]
        set signal_nets [lsort [lmap net $nets {expr {$net in $supplies ? [continue] : $net}}]]
        set y [expr {$row_top + $channel_clearance}]
        set tracks [dict create]
        foreach net [concat $supply_nets $signal_nets] {
            set width [expr {$net in $supplies ? $supply_width : $track_width}]
            dict set tracks $net [list [snap_um [expr {$y + $width / 2.0}]] $width]
            set y [expr {$y + $width + $metal_space}]
        }
        lappend channels $tracks
        set row_bottom [snap_um [expr {$y - $metal_space + $channel_clearance}]]
    }

    # GUARD RINGS
    set block_box $device_box
    foreach group $groups {
        lassign $group first last well net
        set box {}
        foreach row_box [lrange $row_boxes $first $last] {
            set box [grow_box $box $row_box]
        }
        lassign $box x1 y1 x2 y2
        set width [snap_um [expr {$x2 - $x1 + 2 * $ring_offset}]]
        set height [snap_um [expr {$y2 - $y1 + 2 * $ring_offset}]]
        set centre_x [snap_um [expr {($x1 + $x2) / 2.0}]]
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
    # A net that appears in more than one channel is joined by a vertical
    # metal2 spine at the side of the block nearer its pins.
    set channels_of [dict create]
    set pin_x_sum [dict create]
    foreach pin $strap_pins {
        lassign $pin net x y channel
        dict lappend channels_of $net $channel
        if {![dict exists $pin_x_sum $net]} {
            dict set pin_x_sum $net 0.0
        }
        dict set pin_x_sum $net [expr {[dict get $pin_x_sum $net] + $x}]
    }

    set spine_of [dict create]
    set left_x [expr {[lindex $block_box 0] - $channel_clearance}]
    set right_x [expr {[lindex $block_box 2] + $channel_clearance}]
    foreach net [concat $supplies [lsort [dict keys $channels_of]]] {
        if {[dict exists $spine_of $net] || ![dict exists $channels_of $net]
                || [llength [lsort -unique [dict get $channels_of $net]]] < 2} {
            continue
        }
        set width [expr {$net in $supplies ? $supply_width : $track_width}]
        if {[dict get $pin_x_sum $net] < 0} {
            dict set spine_of $net [list [snap_um [expr {$left_x - $width / 2.0}]] $width]
            set left_x [expr {$left_x - $width - $metal_space}]
        } else {
            dict set spine_of $net [list [snap_um [expr {$right_x + $width / 2.0}]] $width]
            set right_x [expr {$right_x + $width + $metal_space}]
        }
    }

    # ROUTING
    # Straps on metal2 rise from every pin to its net's track on metal3 in the
    # channel above. A via2 sits only where a strap or a spine meets its own
    # net.
    set track_span [dict create]
    foreach pin $strap_pins {
        lassign $pin net x y channel
        lassign [dict get [lindex $channels $channel] $net] track_y width
        set half [expr {$strap_width / 2.0}]
        paint_box m2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$track_y + $width / 2.0}]
        via2_at $x $track_y
        set key [list $channel $net]
        if {[dict exists $track_span $key]} {
            lassign [dict get $track_span $key] low high
            dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set track_span $key [list $x $x]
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

    # PORTS
    # Each port is labelled on its spine, or on its track when the net stays
    # in one channel.
    set index 0
    foreach port $ports {
        incr index
        if {[dict exists $spine_of $port]} {
            lassign [dict get $spine_of $port] spine_x width
            set bottom [lindex [dict get $spine_span $port] 0]
            box values [um [expr {$spine_x - $width / 2.0}]] [um [expr {$bottom - 0.6}]] \
                [um [expr {$spine_x + $width / 2.0}]] [um [expr {$bottom - 0.2}]]
            label $port c metal2
        } else {
            set keys [lsearch -all -inline -index 1 -exact [dict keys $track_span] $port]
            if {$keys eq {}} {
                error "port $port has no pin in the netlist table"
            }
            set key [lindex $keys 0]
            set low [lindex [dict get $track_span $key] 0]
            lassign [dict get [lindex $channels [lindex $key 0]] $port] track_y width
            box values [um [expr {$low - 0.3}]] [um [expr {$track_y - $width / 2.0}]] \
                [um [expr {$low + 0.1}]] [um [expr {$track_y + $width / 2.0}]]
            label $port c metal3
        }
        port make $index
    }

    # OUTPUT
    lassign [cell_bbox] x1 y1 x2 y2
    puts [format "fdda layout: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]

    writeall force
    gds write fdda.gds
}

if {[catch build_block message]} {
    puts stderr "fdda layout: $message"
    exit 1
}
quit -noprompt
