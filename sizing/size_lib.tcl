# Logical-effort sizing procedures

source [file join [file dirname [file normalize [info script]]] leakage_lib.tcl]

namespace eval ::sizing {
    variable probe_widths {0.42 1.00}
    variable ramp_start 0.1e-9
    variable ramp_end 1.1e-9
    variable ramp_stop 2e-9
    variable tolerance 1e-9
    variable reference_types {nfet_01v8 pfet_01v8_hvt}

    # Diffusion band of each device type in the slice rule table, and the
    # narrow band beside a gate pad at the low or high level
    variable bands {
        nfet_01v8     {ndiff_bottom ndiff_top}
        pfet_01v8_hvt {pdiff_bottom pdiff_top}
    }
    variable narrow_bands {
        nfet_01v8     {ndiff_bottom ndiff_narrow_top}
        pfet_01v8_hvt {pdiff_narrow_bottom pdiff_top}
    }

    # Count leakage sums that agree within one part in a million as equal,
    # as the off-current study does
    variable tie_tolerance 1e-6

    variable path_kinds {forward reverse forward+reverse reset weak off data}
    variable sleep_states {on full none}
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

# Length of a contacted drain from the gate edge, as the slice draws it. A
# contact sits at the least contact-to-gate pitch, or farther out beside a
# gate long enough to need more.
proc ::sizing::drain_extent {rules length} {
    foreach name {pitch_contact_gate contact contact_gate diff_enclosure} {
        if {![dict exists $rules $name]} {
            error "the slice rule table has no $name"
        }
    }
    set half [expr {[dict get $rules contact] / 2.0}]
    set pitch [expr {max([dict get $rules pitch_contact_gate], $half + [dict get $rules contact_gate] + $length / 2.0)}]
    return [expr {$pitch - $length / 2.0 + $half + [dict get $rules diff_enclosure]}]
}

# Height of the diffusion band of each device type, the widest finger
proc ::sizing::band_heights {rules {kind bands}} {
    variable $kind
    set heights {}
    dict for {type names} [set $kind] {
        lassign $names bottom top
        foreach name $names {
            if {![dict exists $rules $name]} {
                error "the slice rule table has no $name"
            }
        }
        set height [expr {[dict get $rules $top] - [dict get $rules $bottom]}]
        if {$height <= 0} {
            error "the $type band of the slice is $height um tall"
        }
        dict set heights $type $height
    }
    return $heights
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

    # Integrate the ramp current into charge, then divide by the swing
    set stop $ramp_stop
    lappend lines "" ".control" "set num_threads=1" "set numdgt=8" "tran 1p $stop"
    set capacitances {}
    dict for {type list} $lengths {
        foreach length $list {
            set names [list [probe cg $type $length]]
            foreach width $probe_widths {
                lappend names [probe cd $type $length $width]
            }
            foreach name $names {
                lappend lines "meas tran q$name integ i(v$name) from=0 to=$stop"
                lappend lines "let $name = -q$name / $vdd"
                lappend capacitances $name
            }
        }
    }
    lappend lines "print [join $capacitances { }]"

    # Read the on currents at the operating point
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
    if {![dict exists $measured drain $type $length $narrow]
            || ![dict exists $measured drain $type $length $wide]} {
        error "no drain capacitance measured for $type at L = $length um"
    }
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

# Width of drain contact that a device's fingers share: fingers alternate
# source and drain, so two neighbours share one drain strip
proc ::sizing::drain_width {width fingers} {
    return [expr {$width * int(ceil($fingers / 2.0))}]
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
proc ::sizing::multiplier {polarity stack ratio} {
    set factor $stack
    if {$polarity eq "p"} {
        set factor [expr {$factor * $ratio}]
    }
    return $factor
}

# Ideal width of one device against a load
proc ::sizing::ideal_width {load step_up reference multiplier} {
    return [expr {[unit_width $load $step_up $reference] * $multiplier}]
}

# Read the wire capacitance of every net from one flat extracted netlist
proc ::sizing::parse_extraction {text cell} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Join continuation lines, keeping the number of the first
    set lines {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$cell extraction line $index continues no line"
            }
            lassign [lindex $lines end] first joined
            lset lines end [list $first "$joined [string range $line 1 end]"]
            continue
        }
        lappend lines [list $index $line]
    }

    set nets {}
    set wire {}
    set state before
    foreach pair $lines {
        lassign $pair index line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $fields 0]]
        set where "$cell extraction line $index"

        # Take the ports of the cell's own subcircuit
        if {$head eq ".subckt"} {
            if {$state ne "before"} {
                error "$where opens a second subcircuit, expected one flat $cell"
            }
            if {[lindex $fields 1] ne $cell} {
                error "$where opens subcircuit \"[lindex $fields 1]\", expected $cell"
            }
            foreach port [lrange $fields 2 end] {
                dict set nets $port 1
            }
            set state inside
            continue
        }
        if {$head eq ".ends"} {
            if {$state ne "inside"} {
                error "$where closes no subcircuit"
            }
            set state after
            continue
        }
        if {$head eq ".end"} {
            continue
        }
        if {$state ne "inside"} {
            error "$where lies outside the $cell subcircuit: $line"
        }

        # Note the four terminals of a device
        if {[string index $head 0] eq "x"} {
            if {[llength $fields] < 6} {
                error "$where is a device with fewer than four terminals and a model: $line"
            }
            foreach net [lrange $fields 1 4] {
                dict set nets $net 1
            }
            continue
        }

        # Add a wire capacitor to both of its nets
        if {[string match cw* $head]} {
            if {[llength $fields] != 4 || ![regexp $number [lindex $fields 3]]} {
                error "$where is not a wire capacitor \"Cw<n> net net farads\": $line"
            }
            lassign $fields name first second value
            set value [expr {double($value) * 1e15}]
            if {$value <= 0} {
                error "$where gives $name as $value fF, expected a positive capacitance"
            }
            foreach net [list $first $second] {
                dict set nets $net 1
                dict set wire $net [expr {([dict exists $wire $net] ? [dict get $wire $net] : 0.0) + $value}]
            }
            continue
        }
        error "$where is neither a device nor a wire capacitor: $line"
    }
    if {$state eq "before"} {
        error "the $cell extraction holds no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "the $cell extraction ends before .ends"
    }
    return [dict create nets [dict keys $nets] wire $wire]
}

# Read the extracted netlist of every cell from a folder
proc ::sizing::read_extraction {dir cells} {
    set extraction {}
    foreach cell $cells {
        set path [file join $dir $cell.spice]
        dict set extraction $cell [parse_extraction [read_file $path] $cell]
    }
    return $extraction
}

# Map a cell's net to its column net
proc ::sizing::net_name {shared cell net} {
    if {[dict exists $shared $cell $net]} {
        return [dict get $shared $cell $net]
    }
    return $cell/$net
}

# Nets of one cell that the circuits table names
proc ::sizing::cell_nets {devices} {
    set nets {}
    dict for {device properties} $devices {
        foreach key {gate drives drain} {
            if {[dict exists $properties $key] && [dict get $properties $key] ni $nets} {
                lappend nets [dict get $properties $key]
            }
        }
    }
    return $nets
}

# Wire capacitance of every circuits net, grouped by column net
proc ::sizing::wire_loads {extraction circuits shared} {
    set wires {}
    dict for {cell devices} $circuits {
        if {![dict exists $extraction $cell]} {
            error "the extraction has no cell $cell"
        }
        set nets [dict get $extraction $cell nets]
        set wire [dict get $extraction $cell wire]
        set names [cell_nets $devices]
        if {[dict exists $shared $cell]} {
            foreach net [dict keys [dict get $shared $cell]] {
                if {$net ni $names} {
                    lappend names $net
                }
            }
        }
        foreach net $names {
            if {$net ni $nets} {
                error "net $net of $cell is not in the extraction"
            }
            set value [expr {[dict exists $wire $net] ? [dict get $wire $net] : 0.0}]
            dict set wires [net_name $shared $cell $net] $cell/$net $value
        }
    }
    return $wires
}

# Load of every net from the chosen sizes
proc ::sizing::net_loads {circuits shared fixed wires chosen measured} {
    set loads {}
    dict for {net items} $fixed {
        dict for {item value} $items {
            dict set loads $net fixed $item [check_load $value "$net $item load"]
        }
    }
    dict for {net items} $wires {
        dict for {item value} $items {
            dict set loads $net wire $item $value
        }
    }
    dict for {cell devices} $circuits {
        dict for {device properties} $devices {
            set type [dict get $properties type]
            lassign [dict get $chosen $cell $device] width length fingers
            set net [net_name $shared $cell [dict get $properties gate]]
            dict set loads $net gates $cell/$device \
                [gate_capacitance $measured $type $length [expr {$fingers * $width}]]
            if {[dict exists $properties drain]} {
                set net [net_name $shared $cell [dict get $properties drain]]
                dict set loads $net drains $cell/$device \
                    [drain_capacitance $measured $type $length [drain_width $width $fingers]]
            }
        }
    }

    # Total each net
    dict for {net parts} $loads {
        set total 0.0
        foreach kind {fixed wire gates drains} {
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

# Read one figure of a table entry, refusing a missing or unusable one
proc ::sizing::table_figure {table type corner width length key label {where ""}} {
    set entry [::leakage::entry $table $type $corner $width $length]
    if {![dict exists $entry $key]} {
        error "the off table gives no $label for $type at W = $width um, L = $length um$where"
    }
    set value [dict get $entry $key]
    if {![string is double -strict $value] || $value < 0 || ($value == 0 && $key ne "junction")} {
        error "the off table gives $type at W = $width um, L = $length um$where the $label \"$value\""
    }
    return $value
}

# On current of one finger in A, from the table's tt entry
proc ::sizing::drive {table type width length} {
    return [table_figure $table $type tt $width $length on "on current"]
}

# Off leakage of one finger in A at one corner
proc ::sizing::finger_leakage {table type width length corner} {
    return [table_figure $table $type $corner $width $length total total ", $corner"]
}

# Sleep leakage in A of a device of several fingers at one corner. Two
# neighbouring fingers share one drain, so the junction part counts once
# for every two fingers while the channel and gate-induced parts count for
# every finger.
proc ::sizing::device_leakage {table type width length fingers corner} {
    set total [finger_leakage $table $type $width $length $corner]
    set junction [table_figure $table $type $corner $width $length junction "junction part" ", $corner"]
    set drains [expr {($fingers + 1) / 2}]
    return [expr {$fingers * ($total - $junction) + $drains * $junction}]
}

# Weighted cost of a device: its sleep leakage at each corner over that
# corner's budget, plus its fingers over the site budget, since each finger
# takes about one site of the stage's width
proc ::sizing::device_cost {table type width length fingers leaks weights} {
    set cost [expr {$fingers * [dict get $weights finger]}]
    set leakage 0.0
    if {$leaks} {
        dict for {corner weight} $weights {
            if {$corner eq "finger"} continue
            set part [device_leakage $table $type $width $length $fingers $corner]
            set leakage [expr {$leakage + $part}]
            set cost [expr {$cost + $weight * $part}]
        }
    }
    return [list $cost $leakage]
}

# Count the fingers that carry a required drive
proc ::sizing::finger_count {required drive} {
    variable tolerance
    if {![string is double -strict $required] || $required < 0} {
        error "required drive \"$required\" must be a number of at least 0"
    }
    return [expr {max(1, int(ceil($required / $drive - $tolerance)))}]
}

# Order two choices: least cost, then least gate area, then fewest
# fingers, then the stronger drive, then the shorter L
proc ::sizing::compare {first second} {
    variable tie_tolerance
    variable tolerance
    set a [dict get $first cost]
    set b [dict get $second cost]
    if {abs($a - $b) > $tie_tolerance * max(abs($a), abs($b))} {
        return [expr {$a < $b ? -1 : 1}]
    }
    set a [dict get $first area]
    set b [dict get $second area]
    if {abs($a - $b) > $tolerance} {
        return [expr {$a < $b ? -1 : 1}]
    }
    foreach key {fingers drive length width} sense {1 -1 1 1} {
        set a [expr {$sense * [dict get $first $key]}]
        set b [expr {$sense * [dict get $second $key]}]
        if {abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

proc ::sizing::best {choices} {
    if {[llength $choices] == 0} {
        error "no choice to pick from"
    }
    set best [lindex $choices 0]
    foreach choice [lrange $choices 1 end] {
        if {[compare $choice $best] < 0} {
            set best $choice
        }
    }
    return $best
}

# Describe one (W, L, F) choice
proc ::sizing::choice {table type width length fingers leaks weights} {
    lassign [device_cost $table $type $width $length $fingers $leaks $weights] cost leakage
    return [dict create width $width length $length fingers $fingers leakage $leakage cost $cost \
        area [expr {$fingers * $width * $length}] \
        drive [expr {$fingers * [drive $table $type $width $length]}]]
}

# Table widths that fit a band and lengths that fit the slice pitch
proc ::sizing::offered {table type band longest} {
    variable tolerance
    lassign [::leakage::table_points $table $type] widths lengths
    set fitting [lmap width $widths {expr {$width <= $band + $tolerance ? $width : [continue]}}]
    if {[llength $fitting] == 0} {
        error "no width of $type in the off table fits its [format %.3f $band] um band"
    }
    set short [lmap length $lengths {expr {$length <= $longest + $tolerance ? $length : [continue]}}]
    if {[llength $short] == 0} {
        error "no length of $type in the off table is at most $longest um"
    }
    return [list $fitting $short]
}

# Choose the (W, L, F) of a path device that carries a required drive, in
# at most as many fingers as its layout draws. Where no choice carries the
# drive, the strongest one at the finger limit is taken and marked short,
# or with short_choice cost the one of least cost at the limit.
proc ::sizing::choose_path {table type band longest required leaks weights {limit {}} {short_choice strongest}} {
    lassign [offered $table $type $band $longest] widths lengths
    set choices {}
    set short {}
    foreach width $widths {
        foreach length $lengths {
            set fingers [finger_count $required [drive $table $type $width $length]]
            if {$limit ne "" && $fingers > $limit} {
                lappend short [choice $table $type $width $length $limit $leaks $weights]
                continue
            }
            lappend choices [choice $table $type $width $length $fingers $leaks $weights]
        }
    }
    if {[llength $choices] > 0} {
        return [dict replace [best $choices] short 0]
    }
    if {$short_choice eq "cost"} {
        return [dict replace [best $short] short 1]
    }
    set strongest [lindex [lsort -real -decreasing [lmap choice $short {dict get $choice drive}]] 0]
    set strong {}
    foreach choice $short {
        if {[dict get $choice drive] >= $strongest * (1 - 1e-9)} {
            lappend strong $choice
        }
    }
    return [dict replace [best $strong] short 1]
}

# Choose the (W, L) of a path device at a given finger count, or nothing
# when no choice at that count carries the drive
proc ::sizing::choose_at {table type band longest required leaks weights fingers} {
    lassign [offered $table $type $band $longest] widths lengths
    set choices {}
    foreach width $widths {
        foreach length $lengths {
            set choice [choice $table $type $width $length $fingers $leaks $weights]
            if {[dict get $choice drive] >= $required * (1 - 1e-9)} {
                lappend choices $choice
            }
        }
    }
    if {[llength $choices] == 0} {
        return {}
    }
    return [dict replace [best $choices] short 0]
}

# Choose two series partners at one common finger count, since their layout
# draws them as stacked pairs; the count of least summed cost wins, and
# where no count up to the limit carries both, each takes its strongest
# choice at the limit and is marked short
proc ::sizing::choose_pair {table first second limit} {
    set best {}
    for {set fingers 1} {$fingers <= $limit} {incr fingers} {
        set picks {}
        foreach device [list $first $second] {
            lassign $device type band longest required leaks weights
            set pick [choose_at $table $type $band $longest $required $leaks $weights $fingers]
            if {$pick eq ""} break
            lappend picks $pick
        }
        if {[llength $picks] < 2} continue
        set cost [expr {[dict get [lindex $picks 0] cost] + [dict get [lindex $picks 1] cost]}]
        if {$best eq "" || $cost < [lindex $best 0] * (1 - 1e-9)} {
            set best [list $cost {*}$picks]
        }
    }
    if {$best ne ""} {
        return [lrange $best 1 2]
    }

    # Take the strongest of each at the limit where no count carries both
    set picks {}
    foreach device [list $first $second] {
        lassign $device type band longest required leaks weights
        set pick [choose_at $table $type $band $longest $required $leaks $weights $limit]
        if {$pick eq ""} {
            set pick [choose_path $table $type $band $longest 1e9 $leaks $weights $limit]
        }
        lappend picks $pick
    }
    return $picks
}

# Choose the L of a device held at the least width and one finger
proc ::sizing::choose_minimum {table type width longest full empty weights} {
    lassign [offered $table $type $width $longest] widths lengths
    if {[lsearch -real $widths $width] < 0} {
        error "the off table has no $type width of $width um"
    }
    if {$full eq "full"} {
        set basis full
    } elseif {$empty eq "full"} {
        set basis empty
    } else {
        set basis none
    }
    set leaks [expr {$basis ne "none"}]
    set choices [lmap length $lengths {choice $table $type $width $length 1 $leaks $weights}]
    return [dict replace [best $choices] basis $basis]
}

# Choose the L of a weak device: the strongest drive not above a limit
proc ::sizing::choose_weak {table type width longest limit} {
    variable tolerance
    lassign [offered $table $type $width $longest] widths lengths
    set chosen {}
    foreach length $lengths {
        set drive [drive $table $type $width $length]
        if {$drive > $limit * (1 + $tolerance)} {
            continue
        }
        if {$chosen eq "" || $drive > [dict get $chosen drive]} {
            set chosen [dict create width $width length $length fingers 1 leakage 0.0 \
                area [expr {$width * $length}] drive $drive]
        }
    }
    if {$chosen eq ""} {
        error [format "no L of %s at W = %s um drives at most %.1f uA" $type $width [expr {$limit * 1e6}]]
    }
    return $chosen
}

# Check the entries of the circuits table
proc ::sizing::check_circuits {circuits table} {
    variable path_kinds
    variable sleep_states
    dict for {cell devices} $circuits {
        dict for {device properties} $devices {
            foreach key {type gate drives stack path full empty} {
                if {![dict exists $properties $key]} {
                    error "$cell $device has no $key"
                }
            }
            set type [dict get $properties type]
            if {![dict exists $::leakage::devices $type]} {
                error "$cell $device has type $type, which the off-current study does not model"
            }
            if {![dict exists $table $type]} {
                error "$cell $device has type $type, which the off table does not hold"
            }
            set stack [dict get $properties stack]
            if {![string is integer -strict $stack] || $stack < 1} {
                error "$cell $device has stack \"$stack\", expected a whole number of at least 1"
            }
            if {[dict get $properties path] ni $path_kinds} {
                error "$cell $device has path \"[dict get $properties path]\", expected one of [join $path_kinds {, }]"
            }
            foreach key {full empty} {
                if {[dict get $properties $key] ni $sleep_states} {
                    error "$cell $device has $key state \"[dict get $properties $key]\", expected on, full or none"
                }
            }
            if {[dict exists $properties fingers]} {
                set limit [dict get $properties fingers]
                if {![string is integer -strict $limit] || $limit < 1} {
                    error "$cell $device has a finger limit of \"$limit\", expected a whole number of at least 1"
                }
            }
            if {[dict exists $properties band] && [dict get $properties band] ne "narrow"} {
                error "$cell $device has band \"[dict get $properties band]\", expected narrow"
            }
            if {[dict exists $properties pair]} {
                set partner [dict get $properties pair]
                if {![dict exists $devices $partner] || [dict get $devices $partner pair] ne $device} {
                    error "$cell $device names $partner as its pair, which does not name it back"
                }
                if {![dict exists $properties fingers]} {
                    error "$cell $device has a pair but no finger limit"
                }
            }
        }
    }
}

# Band height of a device, the narrow one where its entry asks
proc ::sizing::device_band {properties bands settings} {
    set type [dict get $properties type]
    if {[dict exists $properties band]} {
        return [dict get $settings narrow $type]
    }
    return [dict get $bands $type]
}

# Tell whether a device's leakage counts in its choice: a data device's in
# either held value, a stage device's in the full chain only
proc ::sizing::weighs_leakage {properties} {
    set full [dict get $properties full]
    return [expr {$full eq "full" || ([dict get $properties path] eq "data" && [dict get $properties empty] eq "full")}]
}

# Size every device, repeating until no choice changes
proc ::sizing::solve {circuits shared fixed wires settings measured table} {
    variable reference_types
    set step_up [dict get $settings step_up]
    set path_length [format %.2f [dict get $settings path_length]]
    set reference_width [dict get $settings reference_width]
    set least_width [dict get $settings least_width]
    set weak_fraction [dict get $settings weak_fraction]
    set bands [dict get $settings bands]
    set longest [dict get $settings longest]
    set weights [dict get $settings weights]
    set passes_allowed [dict get $settings passes]
    set slack [expr {[dict exists $settings drive_slack] ? [dict get $settings drive_slack] : 0.0}]
    check_circuits $circuits $table

    # Set the unit of drive from the reference inverter at the path L
    set per_um {}
    foreach type $reference_types {
        dict set per_um $type [expr {[drive $table $type $reference_width $path_length] / $reference_width}]
    }
    lassign $reference_types type_n type_p
    set ratio [expr {[dict get $per_um $type_n] / [dict get $per_um $type_p]}]
    set reference [reference_capacitance \
        [gate_capacitance $measured $type_n $path_length 1.0] \
        [gate_capacitance $measured $type_p $path_length 1.0] $ratio]

    # Start every device at the least width, one finger and the path L
    set chosen {}
    dict for {cell devices} $circuits {
        dict for {device properties} $devices {
            set type [dict get $properties type]
            if {![dict exists $bands $type]} {
                error "$cell $device has type $type, which has no band in the slice"
            }
            if {![dict exists $per_um $type]} {
                dict set per_um $type [expr {[drive $table $type $reference_width $path_length] / $reference_width}]
            }
            dict set chosen $cell $device [list [format %.2f $least_width] $path_length 1]
        }
    }

    for {set pass 1} {$pass <= $passes_allowed} {incr pass} {
        set loads [net_loads $circuits $shared $fixed $wires $chosen $measured]
        set changed 0
        set rows {}
        set paired {}
        dict for {cell devices} $circuits {
            dict for {device properties} $devices {
                set type [dict get $properties type]
                set path [dict get $properties path]
                set full [dict get $properties full]
                set empty [dict get $properties empty]
                set net [net_name $shared $cell [dict get $properties drives]]
                set load [dict get $loads $net total]
                set band [device_band $properties $bands $settings]
                set leaks [weighs_leakage $properties]
                set row [dict create type $type net $net load $load path $path \
                    full $full empty $empty ideal - required - stage_effort - note {}]

                if {$path eq "off"} {
                    set pick [choose_minimum $table $type $least_width $longest $full $empty $weights]
                    dict set row note "minimum, L by [dict get $pick basis]"
                } else {
                    set polarity [dict get $::leakage::devices $type prefix]
                    set factor [multiplier $polarity [dict get $properties stack] $ratio]
                    set ideal [ideal_width $load $step_up $reference $factor]
                    set required [expr {$ideal * [dict get $per_um $type]}]
                    set wanted [expr {$required * (1 - $slack)}]
                    if {$path eq "weak"} {
                        set pick [choose_weak $table $type $least_width $longest \
                            [expr {$weak_fraction * $required}]]
                        dict set row note "weak, at most $weak_fraction of the drive"
                    } elseif {[dict exists $properties pair]} {
                        set partner [dict get $properties pair]
                        if {![dict exists $paired $cell $device]} {
                            set other [dict get $devices $partner]
                            set other_type [dict get $other type]
                            set other_net [net_name $shared $cell [dict get $other drives]]
                            set other_factor [multiplier [dict get $::leakage::devices $other_type prefix] \
                                [dict get $other stack] $ratio]
                            set other_required [expr {[ideal_width [dict get $loads $other_net total] \
                                $step_up $reference $other_factor] * [dict get $per_um $other_type] * (1 - $slack)}]
                            lassign [choose_pair $table \
                                [list $type $band $longest $wanted $leaks $weights] \
                                [list $other_type [device_band $other $bands $settings] \
                                    $longest $other_required [weighs_leakage $other] $weights] \
                                [dict get $properties fingers]] mine theirs
                            dict set paired $cell $device $mine
                            dict set paired $cell $partner $theirs
                        }
                        set pick [dict get $paired $cell $device]
                        dict set row note "least cost of the pair with $partner"
                        if {[dict get $pick short]} {
                            dict set row note "short of the drive at [dict get $properties fingers] stacks"
                        }
                    } else {
                        set limit {}
                        if {[dict exists $properties fingers]} {
                            set limit [dict get $properties fingers]
                        }
                        # A data device short of its drive keeps its least
                        # cost, since it is off the GasP paths and leaks in
                        # either held value
                        set pick [choose_path $table $type $band $longest $wanted \
                            $leaks $weights $limit [expr {$path eq "data" ? "cost" : "strongest"}]]
                        dict set row note [expr {$leaks ? "least cost" : "least cost, no leakage"}]
                        if {[dict get $pick short]} {
                            dict set row note "short of the drive at $limit fingers"
                            if {$path eq "data"} {
                                dict append row note ", least cost"
                            }
                        }
                    }
                    dict set row ideal $ideal
                    dict set row required $required
                    dict set row stage_effort [expr {$step_up * $required / [dict get $pick drive]}]
                }
                set size [list [format %.2f [dict get $pick width]] \
                    [format %.2f [dict get $pick length]] [dict get $pick fingers]]
                if {$size ne [dict get $chosen $cell $device]} {
                    set changed 1
                    dict set chosen $cell $device $size
                }
                lassign $size width length fingers
                dict set row width $width
                dict set row length $length
                dict set row fingers $fingers
                dict set row drive [dict get $pick drive]
                dict set rows $cell $device $row
            }
        }
        if {!$changed} {
            break
        }
    }
    if {$changed} {
        error "device sizes still change after $passes_allowed passes"
    }

    return [dict create rows $rows loads $loads passes $pass ratio $ratio \
        reference $reference per_um $per_um]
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
            error "path names $cell $device, which is not sized by logical effort"
        }
        set sum [expr {$sum + $effort}]
    }
    return $sum
}

# Leakage of one device in A in one sleep state at one corner
proc ::sizing::state_leakage {table row state corner} {
    if {[dict get $row $state] ne "full"} {
        return 0.0
    }
    return [device_leakage $table [dict get $row type] [dict get $row width] \
        [dict get $row length] [dict get $row fingers] $corner]
}

# Sum the sleep leakage of every cell and of the stage, whose cells are
# all of them unless named
proc ::sizing::sleep_sums {table rows corners {stage_cells {}}} {
    set sums {}
    dict for {cell devices} $rows {
        foreach state {full empty} {
            foreach corner $corners {
                set sum 0.0
                dict for {device row} $devices {
                    set sum [expr {$sum + [state_leakage $table $row $state $corner]}]
                }
                dict set sums $cell $state $corner $sum
                if {[llength $stage_cells] > 0 && $cell ni $stage_cells} {
                    continue
                }
                set stage [expr {[dict exists $sums stage $state $corner]
                    ? [dict get $sums stage $state $corner] : 0.0}]
                dict set sums stage $state $corner [expr {$stage + $sum}]
            }
        }
    }
    return $sums
}

# Format a figure that may be absent
proc ::sizing::figure {value pattern} {
    if {$value eq "-"} {
        return -
    }
    return [format $pattern $value]
}

# Format a leakage in pA to three significant figures
proc ::sizing::picoamps {value} {
    if {$value == 0} {
        return -
    }
    return [::leakage::significant [expr {$value * 1e12}]]
}

# Format the sleep table, with the sums of every cell and of the stage
proc ::sizing::format_sleep {table rows corners {stage_cells {}}} {
    set format "%-14s %-13s %5s %5s %2s %-5s %-5s"
    set header [format $format cell device W L F full empty]
    foreach state {full empty} {
        foreach corner $corners {
            append header [format " %11s" "$state $corner"]
        }
    }
    set lines [list "sleep leakage in pA, - where the device does not leak" $header]
    dict for {cell devices} $rows {
        dict for {device row} $devices {
            set line [format $format $cell $device [dict get $row width] [dict get $row length] \
                [dict get $row fingers] [dict get $row full] [dict get $row empty]]
            foreach state {full empty} {
                foreach corner $corners {
                    append line [format " %11s" [picoamps [state_leakage $table $row $state $corner]]]
                }
            }
            lappend lines $line
        }
    }

    # Sum the cells and the stage
    set sums [sleep_sums $table $rows $corners $stage_cells]
    foreach cell [list {*}[dict keys $rows] stage] {
        set line [format $format $cell sum "" "" "" "" ""]
        foreach state {full empty} {
            foreach corner $corners {
                append line [format " %11s" [picoamps [dict get $sums $cell $state $corner]]]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Format the device table
proc ::sizing::format_table {rows} {
    set format "%-14s %-13s %-14s %-22s %8s %8s %9s %5s %5s %2s %9s %5s  %-16s %s"
    set lines [list [format $format cell device type drives "load fF" "ideal W" "needed uA" \
        W L F "drive uA" f path note]]
    dict for {cell devices} $rows {
        dict for {device row} $devices {
            set required [dict get $row required]
            lappend lines [format $format $cell $device [dict get $row type] \
                [dict get $row net] [format %.2f [dict get $row load]] \
                [figure [dict get $row ideal] %.3f] \
                [expr {$required eq "-" ? "-" : [format %.1f [expr {$required * 1e6}]]}] \
                [dict get $row width] [dict get $row length] [dict get $row fingers] \
                [format %.1f [expr {[dict get $row drive] * 1e6}]] \
                [figure [dict get $row stage_effort] %.2f] \
                [dict get $row path] [dict get $row note]]
        }
    }
    return [join $lines \n]
}

# Format the load of every net
proc ::sizing::format_loads {loads} {
    set format "%-22s %9s %9s %9s %9s %9s"
    set lines [list [format $format net "stated fF" "wire fF" "gates fF" "drains fF" "total fF"]]
    foreach net [lsort [dict keys $loads]] {
        set parts [dict get $loads $net]
        lappend lines [format $format $net \
            [format %.3f [dict get $parts sum_fixed]] [format %.3f [dict get $parts sum_wire]] \
            [format %.3f [dict get $parts sum_gates]] [format %.3f [dict get $parts sum_drains]] \
            [format %.3f [dict get $parts total]]]
    }
    return [join $lines \n]
}

# Format the sizes file that the layout scripts source
proc ::sizing::format_sizes {circuits rows generator} {
    set lines [list "# Generated by $generator, do not edit by hand" "set sizes \{"]
    dict for {cell devices} $circuits {
        lappend lines "    $cell \{"
        set items {}
        foreach device [dict keys $devices] {
            set row [dict get $rows $cell $device]
            lappend items "$device {[dict get $row width] [dict get $row length] [dict get $row fingers]}"
        }
        for {set index 0} {$index < [llength $items]} {incr index 4} {
            lappend lines "        [join [lrange $items $index [expr {$index + 3}]] { }]"
        }
        lappend lines "    \}"
    }
    lappend lines "\}" ""
    return [join $lines \n]
}
