# NETLIST
# Nets each device family takes, in SPICE order
set terminal_count {nfet 4 pfet 4 res 3 cap 2}
set model_prefix sky130_fd_pr__

# The devices of one subcircuit, in netlist order, as a dict from instance
# name to {kind KIND nets NETS parameters PARAMETERS}. The kind is the model
# name without the kit prefix.
proc read_netlist {path subckt} {
    global terminal_count model_prefix

    if {![file isfile $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && $lines ne {}} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set devices [dict create]
    set state before
    foreach entry $lines {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$state eq "before"} {
            if {$first eq ".subckt" && [lindex $fields 1] eq $subckt} {
                set state inside
            }
            continue
        }
        if {$fields eq {} || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            set state after
            break
        }
        set where "line $number of $path"
        if {[string index $first 0] ne "x"} {
            error "$where is not a device instance ($line)"
        }
        set instance [lindex $fields 0]

        # parameters are the trailing name=value fields
        set end [llength $fields]
        while {$end > 0 && [string first = [lindex $fields $end-1]] >= 0} {
            incr end -1
        }
        set parameters [dict create]
        foreach field [lrange $fields $end end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                error "$instance on $where has a parameter that is not name=value ($field)"
            }
            dict set parameters $key $value
        }

        if {$end < 3 || [string first = [join [lrange $fields 0 $end-1]]] >= 0} {
            error "$instance on $where does not read as name, nets, model and parameters"
        }
        set model [lindex $fields $end-1]
        set nets [lrange $fields 1 $end-2]
        if {![string match $model_prefix* $model]} {
            error "$instance on $where has model $model, which is not a $model_prefix device"
        }
        set kind [string range $model [string length $model_prefix] end]
        set family [lindex [split $kind _] 0]
        if {![dict exists $terminal_count $family]} {
            error "$instance on $where is a $kind, which the layout does not draw"
        }
        set count [dict get $terminal_count $family]
        if {[llength $nets] != $count} {
            error "$instance on $where has [llength $nets] nets, not the $count that $kind takes"
        }
        if {[dict exists $devices $instance]} {
            error "$instance on $where appears twice in the netlist"
        }
        dict set devices $instance [dict create kind $kind nets $nets parameters $parameters]
    }

    switch $state {
        before {
            error "netlist $path has no .subckt $subckt"
        }
        inside {
            error "netlist $path has no .ends for .subckt $subckt"
        }
    }
    if {[dict size $devices] == 0} {
        error "netlist $path holds no devices in .subckt $subckt"
    }
    return $devices
}

# Every device of the netlist has one place in the floorplan, and every name
# in the floorplan and the matched pairs is a device of the netlist. A braced
# group in a row is an array of two resistors of one kind, length and body,
# and neither of them is in a matched pair. All faults are reported at once,
# one a line.
proc check_floorplan {devices floorplan matched_pairs} {
    set faults {}

    set placed {}
    set arrays {}
    foreach row $floorplan {
        foreach token $row {
            if {$token eq "|"} {
                continue
            }
            if {[llength $token] != 1} {
                lappend arrays $token
            }
            lappend placed {*}$token
        }
    }
    foreach instance [lsort -unique $placed] {
        if {[llength [lsearch -all -exact $placed $instance]] > 1} {
            lappend faults "$instance appears more than once in the floorplan"
        }
        if {![dict exists $devices $instance]} {
            lappend faults "$instance is in the floorplan but not in the netlist"
        }
    }
    foreach instance [dict keys $devices] {
        if {$instance ni $placed} {
            lappend faults "$instance is in the netlist but has no place in the floorplan"
        }
    }

    # arrays
    set in_array [dict create]
    foreach array $arrays {
        if {[llength $array] != 2} {
            lappend faults "array \{$array\} does not name two devices"
            continue
        }
        set shapes {}
        foreach instance $array {
            dict set in_array $instance $array
            if {![dict exists $devices $instance]} {
                continue
            }
            set kind [dict get $devices $instance kind]
            if {![string match res_* $kind]} {
                lappend faults "$instance in array \{$array\} is a $kind, not a resistor"
                continue
            }
            set parameters [dict get $devices $instance parameters]
            set length [expr {[dict exists $parameters L] ? [dict get $parameters L] : {}}]
            if {[string is double -strict $length]} {
                set length [expr {double($length)}]
            }
            lappend shapes "$kind L=$length on [lindex [dict get $devices $instance nets] 2]"
        }
        if {[llength $shapes] == 2 && [lindex $shapes 0] ne [lindex $shapes 1]} {
            lappend faults "array \{$array\} joins resistors that differ: [join $shapes { and }]"
        }
    }

    foreach pair $matched_pairs {
        if {[llength $pair] != 2} {
            lappend faults "matched pair \{$pair\} does not name two devices"
            continue
        }
        foreach instance $pair {
            if {![dict exists $devices $instance]} {
                lappend faults "$instance is in matched pair \{$pair\} but not in the netlist"
            }
            if {[dict exists $in_array $instance]} {
                lappend faults "$instance is in matched pair \{$pair\} but drawn in array \{[dict get $in_array $instance]\}"
            }
        }
    }

    if {$faults ne {}} {
        error [join $faults \n]
    }
}
