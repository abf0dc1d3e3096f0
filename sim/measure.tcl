# Ring, latency and leakage measurements

namespace eval ::measure {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a wrdata file written with one time column and vector names
proc ::measure::waves {text names} {
    variable number
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "waveform file holds [llength $lines] lines, too few for a waveform" {} {MEASURE INPUT}
    }
    set header [string tolower [lindex $lines 0]]
    set columns [llength $header]
    set index {}
    foreach name $names {
        set column [lsearch -exact $header [string tolower "v($name)"]]
        if {$column < 0} {
            set column [lsearch -exact $header [string tolower $name]]
        }
        if {$column < 1} {
            error "waveform file has no column for $name" {} {MEASURE INPUT}
        }
        dict set index $name $column
    }

    set times {}
    set data {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $columns} {
            error "waveform line $row has [llength $line] fields, the header names $columns" {} {MEASURE INPUT}
        }
        foreach field $line {
            if {![regexp $number $field]} {
                error "waveform line $row holds \"$field\", not a number" {} {MEASURE INPUT}
            }
        }
        set time [lindex $line 0]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "waveform line $row goes back in time" {} {MEASURE INPUT}
        }
        lappend times $time
        dict for {name column} $index {
            dict lappend data $name [lindex $line $column]
        }
    }
    return [dict create times $times values $data]
}

# Times at which a waveform crosses a level in one direction
proc ::measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not \"$direction\""
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($direction eq "rise" && $previous < $level && $value >= $level)
                || ($direction eq "fall" && $previous > $level && $value <= $level)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Pair every rise with the fall after it
proc ::measure::pulses {times values level} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    set result {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend result [list $rise $fall]
                break
            }
        }
    }
    return $result
}

# Fewest periods whose every run of that length sums to the same time, within
# a fraction of the mean sum, and the spread of those sums over their mean; a
# repeat must show at least twice in the list
proc ::measure::repeat {periods tolerance} {
    set count [llength $periods]
    for {set length 1} {2 * $length <= $count} {incr length} {
        set sums {}
        for {set start 0} {$start + $length <= $count} {incr start} {
            lappend sums [tcl::mathop::+ 0.0 {*}[lrange $periods $start [expr {$start + $length - 1}]]]
        }
        set mean [lindex [spread $sums "period sums"] 0]
        set range [expr {[tcl::mathfunc::max {*}$sums] - [tcl::mathfunc::min {*}$sums]}]
        if {$range <= $tolerance * $mean} {
            return [list $length [expr {$range / $mean}]]
        }
    }
    error "no repeat in $count periods: no run of 1 to [expr {$count / 2}] periods\
        sums to the same time within [format %g [expr {$tolerance * 100}]]%" {} {RING REPEAT}
}

# Cycle of one node from its rises, over a window of whole repeats
proc ::measure::cycle {rises stop settle window stall_gap tolerance} {
    set needed [expr {$settle + $window + 1}]
    set count [llength $rises]
    if {$count < $needed} {
        error "ring stalled: $count rises of fire\[0\] where the run needs $needed\
            ($settle to settle, $window periods to measure)" {} {RING STALL}
    }
    set last [lindex $rises end]
    set cycle [expr {($last - [lindex $rises end-$window]) / double($window)}]
    if {$stop - $last > $stall_gap * $cycle} {
        error "ring stalled: no rise of fire\[0\] in the last\
            [format %.0f [expr {($stop - $last) * 1e12}]] ps, more than $stall_gap cycles of\
            [format %.1f [expr {$cycle * 1e12}]] ps" {} {RING STALL}
    }

    set steady [lrange $rises $settle end]
    set periods {}
    foreach earlier [lrange $steady 0 end-1] later [lrange $steady 1 end] {
        lappend periods [expr {$later - $earlier}]
    }
    lassign [repeat $periods $tolerance] repeat repeat_spread
    if {$window % $repeat != 0} {
        error "the window of $window periods holds no whole number of the\
            $repeat-period repeat" {} {RING REPEAT}
    }
    set sum 0.0
    foreach period $periods {
        set sum [expr {$sum + $period}]
    }
    return [dict create \
        rises $count \
        cycle $cycle \
        repeat $repeat \
        repeat_spread $repeat_spread \
        steady_cycle [expr {$sum / [llength $periods]}] \
        steady_periods [llength $periods] \
        shortest [tcl::mathfunc::min {*}$periods] \
        longest [tcl::mathfunc::max {*}$periods] \
        window_start [lindex $steady 0] \
        window_end $last \
        first_counted [lindex $rises end-$window]]
}

# Mean, least and greatest of a list
proc ::measure::spread {values what} {
    if {[llength $values] == 0} {
        error "no $what in the steady window" {} {MEASURE MISSING}
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [list [expr {$sum / [llength $values]}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Figures of one ring run
proc ::measure::ring {waves stages vdd stop settle window stall_gap tolerance} {
    set times [dict get $waves times]
    set values [dict get $waves values]
    set level [expr {$vdd / 2.0}]
    set cycle [cycle [crossings $times [dict get $values fire0] $level rise] \
        $stop $settle $window $stall_gap $tolerance]
    set from [dict get $cycle window_start]
    set to [dict get $cycle window_end]

    # Pulses of every fire node that start in the steady window
    set widths {}
    set pulses {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        set kept {}
        foreach pulse [pulses $times [dict get $values fire$stage] $level] {
            lassign $pulse rise fall
            if {$rise >= $from && $rise < $to} {
                lappend kept $pulse
                lappend widths [expr {$fall - $rise}]
            }
        }
        if {[llength $kept] == 0} {
            error "fire$stage has no whole pulse in the steady window" {} {MEASURE MISSING}
        }
        dict set pulses $stage $kept
    }

    # Overlap of each pulse with the nearest pulse of the stage before, a gap
    # counting as negative. Pulses of the last cycle are left out, because the
    # run can end before their neighbour's next pulse does.
    set overlaps {}
    set last_rise [expr {$to - [dict get $cycle cycle]}]
    for {set stage 0} {$stage < $stages} {incr stage} {
        set before [expr {($stage + $stages - 1) % $stages}]
        set others [pulses $times [dict get $values fire$before] $level]
        if {[llength $others] == 0} {
            error "fire$before has no whole pulse" {} {MEASURE MISSING}
        }
        foreach pulse [dict get $pulses $stage] {
            lassign $pulse rise fall
            if {$rise > $last_rise} {
                continue
            }
            set overlap -1e9
            foreach other $others {
                lassign $other other_rise other_fall
                set overlap [expr {max($overlap, min($fall, $other_fall) - max($rise, $other_rise))}]
            }
            lappend overlaps $overlap
        }
    }

    # Highest and lowest level of every state wire and complement in the window
    set levels {}
    set complements {}
    for {set wire 0} {$wire < $stages} {incr wire} {
        dict set levels $wire [extremes $waves wire$wire $from $to]
        dict set complements $wire [extremes $waves wn$wire $from $to]
    }

    return [dict merge $cycle [dict create \
        throughput [expr {1e-9 / [dict get $cycle cycle]}] \
        width [spread $widths "fire pulses"] \
        overlap [spread $overlaps "fire overlaps"] \
        levels $levels \
        complements $complements]]
}

# Highest and lowest level of one node between two times
proc ::measure::extremes {waves node from to} {
    if {![dict exists $waves values $node]} {
        error "no waveform for $node" {} {MEASURE MISSING}
    }
    set high -1e9
    set low 1e9
    foreach time [dict get $waves times] value [dict get $waves values $node] {
        if {$time < $from || $time > $to} {
            continue
        }
        set high [expr {max($high, $value)}]
        set low [expr {min($low, $value)}]
    }
    if {$high < $low} {
        error "$node has no point in the steady window" {} {MEASURE MISSING}
    }
    return [list $high $low]
}

# Occupancy of the highest throughput, the fewer items on a tie
proc ::measure::best {results} {
    if {[dict size $results] == 0} {
        error "no ring result to pick from" {} {MEASURE MISSING}
    }
    set best {}
    foreach items [lsort -integer [dict keys $results]] {
        set throughput [dict get $results $items throughput]
        if {$best eq "" || $throughput > [dict get $results $best throughput]} {
            set best $items
        }
    }
    return $best
}

# First crossing of a node after a time
proc ::measure::first {times values level direction node {after -1e9}} {
    foreach time [crossings $times $values $level $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error "$node has no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing" \
        {} {MEASURE MISSING}
}

# Forward or reverse latency of every stage of a chain
proc ::measure::latency {waves stages vdd direction} {
    set times [dict get $waves times]
    set values [dict get $waves values]
    set level [expr {$vdd / 2.0}]
    set input {}
    set output {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        set next [expr {$stage + 1}]
        if {$direction eq "forward"} {

            # Item: pred rises, fire rises, the next wire rises
            set start [first $times [dict get $values wire$stage] $level rise wire$stage]
            set fire [first $times [dict get $values fire$stage] $level rise fire$stage $start]
            set end [first $times [dict get $values wire$next] $level rise wire$next $fire]
        } elseif {$direction eq "reverse"} {

            # Bubble: succ falls, fire rises, the wire before falls
            set start [first $times [dict get $values wire$next] $level fall wire$next]
            set fire [first $times [dict get $values fire$stage] $level rise fire$stage $start]
            set end [first $times [dict get $values wire$stage] $level fall wire$stage $fire]
        } else {
            error "direction must be forward or reverse, not \"$direction\""
        }
        lappend input [expr {$fire - $start}]
        lappend output [expr {$end - $fire}]
    }
    set total [lmap a $input b $output {expr {$a + $b}}]
    return [dict create \
        input [spread $input "$direction latencies"] \
        output [spread $output "$direction latencies"] \
        stage [spread $total "$direction latencies"] \
        per_stage_input $input per_stage_output $output]
}

# Power that a set of sources delivers, from their voltages and currents
proc ::measure::power {sources currents} {
    set total 0.0
    dict for {name voltage} $sources {
        if {![dict exists $currents $name]} {
            error "no current for source $name" {} {MEASURE MISSING}
        }

        # Current is counted into the source's positive terminal
        set total [expr {$total - $voltage * [dict get $currents $name]}]
    }
    return $total
}

# Current out of the sources at VDD and into the sources at 0 V
proc ::measure::balance {sources currents vdd} {
    set out 0.0
    set into 0.0
    dict for {name voltage} $sources {
        if {![dict exists $currents $name]} {
            error "no current for source $name" {} {MEASURE MISSING}
        }
        set current [dict get $currents $name]
        if {$voltage == $vdd} {
            set out [expr {$out - $current}]
        } elseif {$voltage == 0} {
            set into [expr {$into + $current}]
        } else {
            error "source $name sits at $voltage V, on neither rail" {} {MEASURE INPUT}
        }
    }
    return [list $out $into]
}

# A balance whose sides differ by more than a fraction of the larger one
proc ::measure::unbalanced {out into limit} {
    set difference [disagreement $out $into]
    if {$difference <= $limit} {
        return ""
    }
    return [format "%.3f pA out at VDD and %.3f pA in at 0 V differ by %.2f%%, more than %g%%" \
        [expr {$out * 1e12}] [expr {$into * 1e12}] [expr {100 * $difference}] [expr {$limit * 100}]]
}

# Leakage per stage from a long and a short chain
proc ::measure::per_stage {long_power long_stages short_power short_stages vdd} {
    if {$long_stages <= $short_stages} {
        error "the long chain must have more stages than the short one"
    }
    return [expr {($long_power - $short_power) / ($long_stages - $short_stages) / double($vdd)}]
}

# Nodes that are not within a fraction of VDD of the rail they should be at
proc ::measure::off_rail {voltages expected vdd tolerance} {
    set problems {}
    dict for {node level} $expected {
        if {![dict exists $voltages $node]} {
            error "no voltage for $node" {} {MEASURE MISSING}
        }
        set rail [expr {$level ? $vdd : 0.0}]
        set voltage [dict get $voltages $node]
        if {abs($voltage - $rail) > $tolerance * $vdd} {
            lappend problems [format "%s at %.4f V, meant %s (%.2f V)" \
                $node $voltage [expr {$level ? "HI" : "LO"}] $rail]
        }
    }
    return $problems
}

# Relative difference of two figures
proc ::measure::disagreement {first second} {
    set scale [expr {max(abs($first), abs($second))}]
    if {$scale == 0} {
        return 0.0
    }
    return [expr {abs($first - $second) / $scale}]
}

# Power of one device from its model currents, in the n-channel frame
proc ::measure::device_power {p} {
    foreach name {id vds vgs vbs igidl igisl ibd ibs isub igs igd igb} {
        if {![dict exists $p $name]} {
            error "no $name for the device" {} {MEASURE MISSING}
        }
        set $name [dict get $p $name]
    }
    set vdb [expr {$vds - $vbs}]
    set vgd [expr {$vgs - $vds}]
    set vgb [expr {$vgs - $vbs}]
    # The model reports id in its own frame, whose drain is the higher end,
    # while vds keeps the netlist's order, so a device drawn with drain and
    # source the other way round gives a negative product
    return [dict create \
        channel [expr {abs($id * $vds)}] \
        gidl [expr {$igidl * $vdb + $igisl * -$vbs + $isub * $vdb}] \
        junction [expr {-$ibd * $vdb + $ibs * $vbs}] \
        gate [expr {$igs * $vgs + $igd * $vgd + $igb * $vgb}]]
}

# Mean leakage of a Liberty cell over the states whose condition holds a pin LO
proc ::measure::liberty_leakage {text cell pin} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "the Liberty file has no cell $cell" {} {MEASURE MISSING}
    }
    set end [string first "cell (\"" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set block [string range $text $start $end]
    if {![regexp {leakage_power_unit\s*:\s*"1nW"} $text]} {
        error "the Liberty file does not give leakage in nW" {} {MEASURE INPUT}
    }
    set values {}
    foreach {all value when} [regexp -all -inline \
            {leakage_power\s*\(\)\s*\{\s*value\s*:\s*([-+0-9.eE]+)\s*;\s*when\s*:\s*"([^"]*)"} $block] {
        if {[lsearch -exact [split $when &] "!$pin"] >= 0} {
            lappend values [expr {$value * 1e-9}]
        }
    }
    if {[llength $values] == 0} {
        error "$cell has no leakage state with $pin LO" {} {MEASURE MISSING}
    }
    return [list [lindex [spread $values "leakage states"] 0] [llength $values]]
}
