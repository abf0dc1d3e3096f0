# Logical-effort sizing procedures

source [file join [file dirname [file normalize [info script]]] leakage_lib.tcl]

namespace eval ::sizing {
    variable probe_widths {0.42 1.00}
    variable ramp_start 0.1e-9
    variable ramp_end 1.1e-9
    variable ramp_stop 2e-9
    variable tolerance 1e-9
    variable reference_types {nfet_01v8 pfet_01v8_hvt}
}

# Check one capacitance in fF
proc ::sizing::check_load {load {name load}} {
    if {[string trim $load] eq ""} {
        error "$name is missing"
    }
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $load]} {
        error "$name \"$load\" is not a number"
    }
    set value [expr {double($load)}]
    if {$value <= 0} {
        error "$name must be positive, got $load fF"
    }
    return $value
}

# Read the off lengths that the off-current study chose
proc ::sizing::read_lengths {path types} {
    set text [read_file $path]

    # Evaluate the generated file in a safe interpreter
    set reader [interp create -safe]
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "[file tail $path] does not evaluate: $message"
    }
    set lengths {}
    foreach type $types {
        if {![$reader eval [list info exists off_length($type)]]} {
            interp delete $reader
            error "[file tail $path] has no off_length($type)"
        }
        set length [$reader eval [list set off_length($type)]]
        if {![string is double -strict $length] || $length <= 0} {
            interp delete $reader
            error "[file tail $path] gives off_length($type) as \"$length\", not a length"
        }
        dict set lengths $type [format %.2f $length]
    }
    interp delete $reader
    return $lengths
}

# Length of a contacted drain from the gate edge, as the slice draws it
proc ::sizing::drain_extent {rules length} {
    foreach name {pitch_contact_gate contact diff_enclosure} {
        if {![dict exists $rules $name]} {
            error "the slice rule table has no $name"
        }
    }
    return [expr {[dict get $rules pitch_contact_gate] - $length / 2.0
        + [dict get $rules contact] / 2.0 + [dict get $rules diff_enclosure]}]
}

# Name the probes of one device type at one length
proc ::sizing::probe {kind type length {width {}}} {
    set prefix [dict get $::leakage::devices $type prefix]
    set name "${kind}_${prefix}_[::leakage::length_token $length]"
    if {$width ne ""} {
        append name _w[::leakage::length_token $width]
    }
    return $name
}

proc ::sizing::probe_names {lengths} {
    variable probe_widths
    set names {}
    dict for {type list} $lengths {
        foreach length $list {
            lappend names [probe cg $type $length] [probe ion $type $length]
            foreach width $probe_widths {
                lappend names [probe cd $type $length $width]
            }
        }
    }
    return $names
}

# Build the capacitance and on-current deck
proc ::sizing::deck {library lengths extents} {
    variable probe_widths
    variable ramp_start
    variable ramp_end
    variable ramp_stop
    set conditions [dict get $::leakage::corners tt]
    set vdd [dict get $conditions vdd]

    set lines [list "* orderchain gate and drain capacitance and on current, corner tt"]
    lappend lines ".lib \"$library\" [dict get $conditions process]"
    lappend lines ".temp [dict get $conditions temp]"
    lappend lines "Vdd vdd 0 $vdd"
    lappend lines "Vramp ramp 0 pwl(0 0 $ramp_start 0 $ramp_end $vdd $ramp_stop $vdd)"

    dict for {type list} $lengths {
        set subckt [dict get $::leakage::devices $type subckt]
        set polarity [dict get $::leakage::devices $type prefix]
        if {$polarity eq "n"} {
            set rail 0
            set on_gate vdd
            set on_drain $vdd
        } else {
            set rail vdd
            set on_gate 0
            set on_drain 0
        }
        foreach length $list {
            set extent [dict get $extents $length]
            lappend lines "" "* $type at L = $length um"

            # Ramp the gate with source, drain and body at the rail
            set name [probe cg $type $length]
            lappend lines "V$name g$name ramp 0"
            lappend lines "X$name $rail g$name $rail $rail $subckt w=1 l=$length"

            # Ramp the drain of an off device with the drawn drain area
            foreach width $probe_widths {
                set name [probe cd $type $length $width]
                set area [format %.6f [expr {$width * $extent}]]
                set perimeter [format %.6f [expr {2 * ($width + $extent)}]]
                set off_gate [expr {$polarity eq "n" ? 0 : "vdd"}]
                lappend lines "V$name d$name ramp 0"
                lappend lines "X$name d$name $off_gate $rail $rail $subckt w=$width l=$length ad=$area pd=$perimeter"
            }

            # Hold an on device at |Vgs| = |Vds| = VDD
            set name [probe ion $type $length]
            lappend lines "V$name d$name 0 $on_drain"
            lappend lines "X$name d$name $on_gate $rail $rail $subckt w=1 l=$length"
        }
    }

    lappend lines "" ".control" "set num_threads=1" "set numdgt=8"
    lappend lines "tran 1p $ramp_stop"
    set charges {}
    dict for {type list} $lengths {
        foreach length $list {
            set names [list [probe cg $type $length]]
            foreach width $probe_widths {
                lappend names [probe cd $type $length $width]
            }
            foreach name $names {
                lappend lines "meas tran q$name integ i(v$name) from=0 to=$ramp_stop"
                lappend lines "let $name = -q$name / $vdd"
                lappend charges $name
            }
        }
    }
    lappend lines "print [join $charges { }]"
    lappend lines "op"
    set currents {}
    dict for {type list} $lengths {
        set sign [dict get $::leakage::devices $type sign]
        foreach length $list {
            set name [probe ion $type $length]
            lappend lines "let $name = $sign * i(v$name)"
            lappend currents $name
        }
    }
    lappend lines "print [join $currents { }]"
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Turn the printed figures into fF, fF per um and uA
proc ::sizing::parse_measurements {text lengths} {
    variable probe_widths
    set values [ngspice_values $text [probe_names $lengths]]
    dict for {name value} $values {
        if {$value <= 0} {
            error "ngspice gave $name = $value, expected a positive figure"
        }
    }

    set result {}
    dict for {type list} $lengths {
        foreach length $list {
            dict set result gate $type $length \
                [expr {[dict get $values [probe cg $type $length]] * 1e15}]
            dict set result on $type $length \
                [expr {[dict get $values [probe ion $type $length]] * 1e6}]
            foreach width $probe_widths {
                dict set result drain $type $length $width \
                    [expr {[dict get $values [probe cd $type $length $width]] * 1e15}]
            }
        }
    }
    return $result
}

# Drain capacitance in fF, linear in W between the two probe widths
proc ::sizing::drain_capacitance {measured type length width} {
    variable probe_widths
    lassign $probe_widths narrow wide
    set low [dict get $measured drain $type $length $narrow]
    set high [dict get $measured drain $type $length $wide]
    set slope [expr {($high - $low) / ($wide - $narrow)}]
    return [expr {$low + $slope * ($width - $narrow)}]
}

proc ::sizing::gate_capacitance {measured type length width} {
    if {![dict exists $measured gate $type $length]} {
        error "no gate capacitance measured for $type at L = $length um"
    }
    return [expr {$width * [dict get $measured gate $type $length]}]
}

# Look up an on current in uA
proc ::sizing::on_current {table type length} {
    set key [format %.2f $length]
    if {![dict exists $table $type $key]} {
        error "no on current for $type at L = $key um in the off-current study figures"
    }
    return [dict get $table $type $key]
}

# Input capacitance of the reference inverter per um of nfet width
proc ::sizing::reference_capacitance {gate_n gate_p ratio} {
    return [expr {$gate_n + $ratio * $gate_p}]
}

# Width of the reference nfet that drives a load at the step-up
proc ::sizing::unit_width {load step_up reference} {
    set load [check_load $load]
    if {![string is double -strict $step_up] || $step_up <= 0} {
        error "step-up \"$step_up\" must be a positive number"
    }
    if {![string is double -strict $reference] || $reference <= 0} {
        error "reference capacitance \"$reference\" must be a positive number"
    }
    return [expr {$load / ($step_up * $reference)}]
}

# Width of one device per um of reference nfet width
proc ::sizing::multiplier {polarity stack ratio {length_factor 1.0}} {
    set factor [expr {$stack * $length_factor}]
    if {$polarity eq "p"} {
        set factor [expr {$factor * $ratio}]
    }
    return $factor
}

# Ideal width of one device against a load
proc ::sizing::ideal_width {load step_up reference multiplier} {
    return [expr {[unit_width $load $step_up $reference] * $multiplier}]
}

# Finger count of a device, one unless its circuit entry gives more
proc ::sizing::fingers {properties} {
    if {![dict exists $properties fingers]} {
        return 1
    }
    set count [dict get $properties fingers]
    if {![string is integer -strict $count] || $count < 1} {
        error "finger count \"$count\" must be a whole number of at least 1"
    }
    return $count
}

# Width of drain contact that a device's fingers share: fingers alternate
# source and drain, so two neighbours share one drain strip
proc ::sizing::drain_width {properties width} {
    set count [fingers $properties]
    return [expr {$width / $count * int(ceil($count / 2.0))}]
}

# Clamp a width to the drawing limits and the grid
proc ::sizing::clamp {width low high grid} {
    variable tolerance
    if {![string is double -strict $width] || $width <= 0} {
        error "width \"$width\" must be a positive number"
    }
    if {$low > $high} {
        error "width limits $low to $high are the wrong way round"
    }
    set digits [expr {max(0, -int(floor(log10($grid) + $tolerance)))}]
    if {$width < $low - $tolerance} {
        return [list [format %.*f $digits $low] clamped]
    }
    if {$width > $high + $tolerance} {
        return [list [format %.*f $digits $high] clamped]
    }
    set drawn [expr {round($width / $grid) * $grid}]
    set drawn [expr {min($high, max($low, $drawn))}]
    return [list [format %.*f $digits $drawn] {}]
}

# Map a cell's net to its column net
proc ::sizing::net_name {shared cell net} {
    if {[dict exists $shared $cell $net]} {
        return [dict get $shared $cell $net]
    }
    return $cell/$net
}

# Load of every net from the drawn widths
proc ::sizing::net_loads {circuits shared fixed drawn lengths measured} {
    set loads {}
    dict for {net items} $fixed {
        dict for {item value} $items {
            dict set loads $net fixed $item [check_load $value "$net $item load"]
        }
    }
    dict for {cell devices} $circuits {
        dict for {device properties} $devices {
            set type [dict get $properties type]
            set width [dict get $drawn $cell $device]
            set length [dict get $lengths $cell $device]
            set net [net_name $shared $cell [dict get $properties gate]]
            dict set loads $net gates $cell/$device \
                [gate_capacitance $measured $type $length $width]
            if {[dict exists $properties drain]} {
                set net [net_name $shared $cell [dict get $properties drain]]
                dict set loads $net drains $cell/$device \
                    [drain_capacitance $measured $type $length [drain_width $properties $width]]
            }
        }
    }

    # Total each net
    dict for {net parts} $loads {
        set total 0.0
        foreach kind {fixed gates drains} {
            set sum 0.0
            if {[dict exists $parts $kind]} {
                foreach value [dict values [dict get $parts $kind]] {
                    set sum [expr {$sum + $value}]
                }
            }
            dict set loads $net sum_$kind $sum
            set total [expr {$total + $sum}]
        }
        dict set loads $net total $total
    }
    return $loads
}

# Drawn L of one device from its path
proc ::sizing::device_length {properties path_length off_lengths} {
    if {[dict get $properties path] eq "off"} {
        return [dict get $off_lengths [dict get $properties type]]
    }
    return [format %.2f $path_length]
}

# Size every device, repeating until no drawn width changes
proc ::sizing::solve {circuits shared fixed settings measured} {
    variable reference_types
    set step_up [dict get $settings step_up]
    set grid [dict get $settings grid]
    set limits [dict get $settings limits]
    set on_table [dict get $settings on_current]
    set path_length [dict get $settings path_length]
    set off_lengths [dict get $settings off_lengths]
    set passes_allowed [dict get $settings passes]

    lassign $reference_types type_n type_p
    set ratio [expr {double([on_current $on_table $type_n $path_length])
        / [on_current $on_table $type_p $path_length]}]
    set reference [reference_capacitance \
        [gate_capacitance $measured $type_n [format %.2f $path_length] 1.0] \
        [gate_capacitance $measured $type_p [format %.2f $path_length] 1.0] $ratio]

    # Set lengths and multipliers, and start every width at its lower limit
    set lengths {}
    set drawn {}
    set factors {}
    set held {}
    dict for {cell devices} $circuits {
        dict for {device properties} $devices {
            set type [dict get $properties type]
            if {![dict exists $limits $type]} {
                error "$cell $device has type $type, which has no width limits"
            }
            set length [device_length $properties $path_length $off_lengths]
            dict set lengths $cell $device $length
            dict set drawn $cell $device [format %.2f [lindex [dict get $limits $type] 0]]
            if {[dict exists $properties sizing] && [dict get $properties sizing] eq "minimum"} {
                dict set held $cell $device 1
            }
            set length_factor [expr {double([on_current $on_table $type $path_length])
                / [on_current $on_table $type $length]}]
            dict set factors $cell $device [multiplier \
                [dict get $::leakage::devices $type prefix] \
                [dict get $properties stack] $ratio $length_factor]
        }
    }

    for {set pass 1} {$pass <= $passes_allowed} {incr pass} {
        set loads [net_loads $circuits $shared $fixed $drawn $lengths $measured]
        set changed 0
        set rows {}
        dict for {cell devices} $circuits {
            dict for {device properties} $devices {
                set type [dict get $properties type]
                set net [net_name $shared $cell [dict get $properties drives]]
                set load [dict get $loads $net total]
                set row [dict create type $type net $net load $load \
                    length [dict get $lengths $cell $device] path [dict get $properties path]]
                if {[dict exists $held $cell $device]} {
                    dict set row effort -
                    dict set row ideal -
                    dict set row drawn [dict get $drawn $cell $device]
                    dict set row note minimum
                    dict set row stage_effort -
                    dict set rows $cell $device $row
                    continue
                }
                set ideal [ideal_width $load $step_up $reference [dict get $factors $cell $device]]
                set fingers [fingers $properties]
                lassign [clamp [expr {$ideal / $fingers}] {*}[dict get $limits $type] $grid] width note
                if {$fingers > 1} {
                    set width [format %.2f [expr {$width * $fingers}]]
                }
                if {$width ne [dict get $drawn $cell $device]} {
                    set changed 1
                    dict set drawn $cell $device $width
                }
                dict set row ideal $ideal
                dict set row drawn $width
                dict set row note $note
                dict set row stage_effort [expr {$step_up * $ideal / $width}]
                dict set rows $cell $device $row
            }
        }
        if {!$changed} {
            break
        }
    }
    if {$changed} {
        error "drawn widths still change after $passes_allowed passes"
    }

    # Compute the logical effort of each input from its sized devices
    dict for {cell devices} $circuits {
        dict for {device properties} $devices {
            if {[dict exists $held $cell $device]} {
                continue
            }
            set input 0.0
            dict for {other other_properties} $devices {
                if {[dict exists $held $cell $other]} continue
                if {[dict get $other_properties gate] ne [dict get $properties gate]} continue
                if {[dict get $other_properties drives] ne [dict get $properties drives]} continue
                set input [expr {$input + [dict get $factors $cell $other]
                    * [gate_capacitance $measured [dict get $other_properties type] \
                        [dict get $lengths $cell $other] 1.0]}]
            }
            dict set rows $cell $device effort [expr {$input / $reference}]
        }
    }

    return [dict create rows $rows loads $loads passes $pass ratio $ratio reference $reference]
}

# Sum the stage efforts of the devices along one path
proc ::sizing::path_effort {rows path} {
    set sum 0.0
    foreach {cell device} $path {
        if {![dict exists $rows $cell $device]} {
            error "path names $cell $device, which is not sized"
        }
        set effort [dict get $rows $cell $device stage_effort]
        if {$effort eq "-"} {
            error "path names $cell $device, which is held at its minimum"
        }
        set sum [expr {$sum + $effort}]
    }
    return $sum
}

# Format a figure that may be absent
proc ::sizing::figure {value pattern} {
    if {$value eq "-"} {
        return -
    }
    return [format $pattern $value]
}

# Format the device table
proc ::sizing::format_table {rows} {
    set format "%-14s %-12s %-14s %-21s %8s %5s %8s %5s %5s %5s  %-16s %s"
    set lines [list [format $format cell device type drives "load fF" g "ideal W" W L f path note]]
    dict for {cell devices} $rows {
        dict for {device row} $devices {
            lappend lines [format $format $cell $device [dict get $row type] \
                [dict get $row net] [format %.2f [dict get $row load]] \
                [figure [dict get $row effort] %.2f] [figure [dict get $row ideal] %.3f] \
                [dict get $row drawn] [dict get $row length] \
                [figure [dict get $row stage_effort] %.2f] \
                [dict get $row path] [dict get $row note]]
        }
    }
    return [join $lines \n]
}

# Format the load of every net
proc ::sizing::format_loads {loads} {
    set format "%-21s %9s %9s %9s %9s"
    set lines [list [format $format net "fixed fF" "gates fF" "drains fF" "total fF"]]
    foreach net [lsort [dict keys $loads]] {
        set parts [dict get $loads $net]
        lappend lines [format $format $net \
            [format %.3f [dict get $parts sum_fixed]] [format %.3f [dict get $parts sum_gates]] \
            [format %.3f [dict get $parts sum_drains]] [format %.3f [dict get $parts total]]]
    }
    return [join $lines \n]
}

# Format the sizes file that the layout scripts source
proc ::sizing::format_sizes {circuits rows generator} {
    set lines [list "# Generated by $generator, do not edit by hand" "set sizes \{"]
    dict for {cell devices} $circuits {
        lappend lines "    $cell \{"
        foreach group {on off} {
            set items {}
            dict for {device properties} $devices {
                set off [expr {[dict get $properties path] eq "off"}]
                if {$off != ($group eq "off")} continue
                set row [dict get $rows $cell $device]
                lappend items "$device {[dict get $row drawn] [dict get $row length]}"
            }
            for {set index 0} {$index < [llength $items]} {incr index 4} {
                lappend lines "        [join [lrange $items $index [expr {$index + 3}]] { }]"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "\}" ""
    return [join $lines \n]
}
