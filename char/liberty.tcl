# Liberty writer and library run

namespace eval ::char {
    variable site_width 0.46
}

proc ::char::number {value} {
    if {![string is double -strict $value]} {
        error "\"$value\" is not a number" {} {CHAR LIBERTY}
    }
    return [format %.6g $value]
}

proc ::char::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# One table group, rows of the first index
proc ::char::table {indent name template rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    set rendered [lmap row $rows {quoted_list $row}]
    lappend lines "$pad    values ([join $rendered ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

proc ::char::check_grid {rows first second what} {
    if {[llength $rows] != [llength $first]} {
        error "$what has [llength $rows] rows, its index [llength $first]" {} {CHAR LIBERTY}
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "$what has a row of [llength $row] values, its index [llength $second]" {} {CHAR LIBERTY}
        }
    }
}

# Area from the cell's LEF size
proc ::char::lef_area {path} {
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [read_file $path] -> width height]} {
        error "$path has no SIZE line" {} {CHAR LIBERTY}
    }
    return [expr {$width * $height}]
}

proc ::char::liberty_header {corner conditions} {
    set name [dict get [setting operating] $corner]
    set vdd [dict get $conditions vdd]
    set temp [dict get $conditions temp]
    set slews [setting slews]
    set loads [setting loads]
    set constraints [setting constraint_slews]
    set low [expr {round([setting slew_low] * 100)}]
    set high [expr {round([setting slew_high] * 100)}]
    set middle [expr {round([setting delay_level] * 100)}]
    return [list \
        "/* orderchain cells at $name, written by tclsh orderchain.tcl char (char/char.tcl, char/liberty.tcl) */" \
        "library (orderchain_$corner) \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    nom_process : 1;" \
        "    nom_voltage : [number $vdd];" \
        "    nom_temperature : [number $temp];" \
        "    operating_conditions ($name) \{" \
        "        process : 1;" \
        "        voltage : [number $vdd];" \
        "        temperature : [number $temp];" \
        "    \}" \
        "    default_operating_conditions : $name;" \
        "    voltage_map (VPWR, [number $vdd]);" \
        "    voltage_map (VPB, [number $vdd]);" \
        "    voltage_map (VGND, 0);" \
        "    voltage_map (VNB, 0);" \
        "    input_threshold_pct_rise : $middle;" \
        "    input_threshold_pct_fall : $middle;" \
        "    output_threshold_pct_rise : $middle;" \
        "    output_threshold_pct_fall : $middle;" \
        "    slew_lower_threshold_pct_rise : $low;" \
        "    slew_lower_threshold_pct_fall : $low;" \
        "    slew_upper_threshold_pct_rise : $high;" \
        "    slew_upper_threshold_pct_fall : $high;" \
        "    slew_derate_from_library : 1;" \
        "    default_cell_leakage_power : 0;" \
        "    default_fanout_load : 1;" \
        "    default_inout_pin_cap : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_leakage_power_density : 0;" \
        "    default_max_transition : [number [lindex $slews end]];" \
        "    lu_table_template (delay_template) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([quoted_list $slews]);" \
        "        index_2 ([quoted_list $loads]);" \
        "    \}" \
        "    power_lut_template (energy_template) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([quoted_list $slews]);" \
        "        index_2 ([quoted_list $loads]);" \
        "    \}" \
        "    lu_table_template (constraint_template) \{" \
        "        variable_1 : related_pin_transition;" \
        "        variable_2 : constrained_pin_transition;" \
        "        index_1 ([quoted_list $constraints]);" \
        "        index_2 ([quoted_list $constraints]);" \
        "    \}"]
}

# Pin group of one input or output with its arcs
proc ::char::pin_lines {description result pin} {
    set lines [list "        pin ($pin) \{"]
    set outputs [dict get $description outputs]
    if {[dict exists $outputs $pin]} {
        set spec [dict get $outputs $pin]
        lappend lines "            direction : [dict get $spec direction];"
        lappend lines "            function : \"[dict get $spec function]\";"
        if {[dict exists $spec three_state]} {
            lappend lines "            three_state : \"[dict get $spec three_state]\";"
        }
    } else {
        lappend lines "            direction : input;"
        if {[dict exists $description latch] && [dict get $description latch enable] eq $pin} {
            lappend lines "            clock : true;"
        }
    }
    if {[dict exists $result capacitance $pin]} {
        set rise [expr {[dict get $result capacitance $pin rise] * 1e12}]
        set fall [expr {[dict get $result capacitance $pin fall] * 1e12}]
        lappend lines "            capacitance : [number [expr {0.5 * ($rise + $fall)}]];"
        lappend lines "            rise_capacitance : [number $rise];"
        lappend lines "            fall_capacitance : [number $fall];"
    }
    lappend lines "            related_power_pin : VPWR;"
    lappend lines "            related_ground_pin : VGND;"

    # Arcs into this pin
    foreach arc [dict get $result arcs] {
        if {[dict get $arc out] ne $pin} {
            continue
        }
        set tables [dict get $arc tables]
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"[dict get $arc related]\";"
        lappend lines "                timing_sense : [dict get $arc sense];"
        lappend lines "                timing_type : [dict get $arc kind];"
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $tables $name]} {
                check_grid [dict get $tables $name] [setting slews] [setting loads] $name
                lappend lines {*}[table 16 $name delay_template [dict get $tables $name]]
            }
        }
        lappend lines "            \}"
    }
    foreach arc [dict get $result arcs] {
        if {[dict get $arc out] ne $pin || [dict get $arc kind] ne "combinational"
                && [dict get $arc kind] ne "rising_edge"} {
            continue
        }
        set tables [dict get $arc tables]
        lappend lines "            internal_power () \{"
        lappend lines "                related_pin : \"[dict get $arc related]\";"
        foreach name {rise_power fall_power} {
            if {[dict exists $tables $name]} {
                lappend lines {*}[table 16 $name energy_template [dict get $tables $name]]
            }
        }
        lappend lines "            \}"
    }

    # Setup and hold of a latch's data
    if {[dict exists $description latch] && [dict get $description latch data] eq $pin} {
        set enable [dict get $description latch enable]
        set slews [setting constraint_slews]
        foreach kind {setup hold} {
            lappend lines "            timing () \{"
            lappend lines "                related_pin : \"$enable\";"
            lappend lines "                timing_type : ${kind}_falling;"
            foreach edge {rise fall} {
                set rows [dict get $result constraints $kind $edge]
                check_grid $rows $slews $slews "$kind $edge"
                lappend lines {*}[table 16 ${edge}_constraint constraint_template $rows]
            }
            lappend lines "            \}"
        }
    }
    lappend lines "        \}"
    return $lines
}

proc ::char::cell_lines {result area} {
    set name [dict get $result name]
    set description [cell $name]
    set leakage [dict get $result leakage]
    if {[llength $leakage] == 0} {
        error "$name has no leakage state" {} {CHAR LIBERTY}
    }
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [dict get $state power]}]
    }
    set lines [list "    cell ($name) \{"]
    lappend lines "        area : [number $area];"
    lappend lines "        cell_leakage_power : [number [expr {$total / [llength $leakage] * 1e9}]];"
    foreach state $leakage {
        lappend lines "        leakage_power () \{"
        lappend lines "            when : \"[dict get $state when]\";"
        lappend lines "            value : [number [expr {[dict get $state power] * 1e9}]];"
        lappend lines "        \}"
    }
    foreach {pg type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        lappend lines "        pg_pin ($pg) \{"
        lappend lines "            pg_type : $type;"
        if {$type in {nwell pwell}} {
            lappend lines "            physical_connection : device_layer;"
        }
        lappend lines "            voltage_name : $pg;"
        lappend lines "        \}"
    }
    if {[dict exists $description latch]} {
        set latch [dict get $description latch]
        lappend lines "        latch ([dict get $latch state], [dict get $latch inverse]) \{"
        lappend lines "            enable : \"[dict get $latch enable]\";"
        lappend lines "            data_in : \"[dict get $latch data]\";"
        lappend lines "        \}"
    }
    set pins [dict get $description inputs]
    foreach out [dict keys [dict get $description outputs]] {
        lappend pins $out
    }
    foreach pin $pins {
        lappend lines {*}[pin_lines $description $result $pin]
    }
    lappend lines "    \}"
    return $lines
}

# Whole library of one corner from the cells' results
proc ::char::liberty {corner results areas} {
    set lines [liberty_header $corner [::corners::get $corner]]
    foreach result $results {
        if {[dict get $result corner] ne $corner} {
            error "[dict get $result name] was characterised at [dict get $result corner], not $corner" \
                {} {CHAR LIBERTY}
        }
        lappend lines {*}[cell_lines $result [dict get $areas [dict get $result name]]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Run every cell of the corners as child processes, up to one a core
proc ::char::library {root corners names jobs} {
    set started [clock milliseconds]
    set queue {}
    foreach corner $corners {
        ::corners::get $corner
        if {![dict exists [setting operating] $corner]} {
            error "the characteriser names no operating conditions for corner $corner" {} {CHAR CORNER}
        }
    }
    foreach corner $corners {
        set dir [file join $root build char $corner]
        file delete -force $dir
        file mkdir $dir
        say "char $corner: signoff extract [join $names { }]"
        if {[catch {exec signoff extract [file join $root signoff orderchain.toml] {*}$names \
                --to [file join $dir extracted] 2>@1} output]} {
            error "signoff extract failed: $output"
        }
        foreach name $names {
            lappend queue [list $corner $name [file join $dir extracted $name.spice] \
                [file join $dir $name.dict]]
        }
    }

    # Start the latches first, since their setup and hold searches take longest
    set queue [concat [lmap job $queue {
        if {![dict exists [cell [lindex $job 1]] latch]} continue
        set job
    }] [lmap job $queue {
        if {[dict exists [cell [lindex $job 1]] latch]} continue
        set job
    }]]

    set ::env(OMP_NUM_THREADS) 1
    set ::char::running {}
    set ::char::failed {}
    set total [llength $queue]
    set done 0
    while {[llength $queue] > 0 || [dict size $::char::running] > 0} {
        while {[llength $queue] > 0 && [dict size $::char::running] < $jobs} {
            lassign [lindex $queue 0] corner name netlist out
            set queue [lrange $queue 1 end]
            set channel [open |[list [info nameofexecutable] [file join $root char char.tcl] \
                cell $name $corner $netlist $out 2>@1] r]
            fconfigure $channel -blocking 0 -buffering line
            dict set ::char::running $channel "$corner $name"
            fileevent $channel readable [list ::char::child_output $channel]
        }
        vwait ::char::event
        incr done [llength $::char::ended]
        foreach job $::char::ended {
            say "char: $job finished, $done of $total"
        }
        set ::char::ended {}
    }
    if {[llength $::char::failed] > 0} {
        error "characterisation failed for [join $::char::failed {, }]"
    }

    set areas {}
    foreach name $names {
        dict set areas $name [lef_area [file join $root lef $name.lef]]
    }
    set written {}
    foreach corner $corners {
        set results [lmap name $names {read_file [file join $root build char $corner $name.dict]}]
        file mkdir [file join $root build lib]
        set path [file join $root build lib orderchain_$corner.lib]
        write_file $path [liberty $corner $results $areas]
        lappend written $path
    }
    say [format "char [join $corners { }]: %s in %.1f s" [join $written { }] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $written
}

set ::char::ended {}

proc ::char::child_output {channel} {
    while {[gets $channel line] >= 0} {
        say $line
    }
    if {[eof $channel]} {
        set job [dict get $::char::running $channel]
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            say "char: $job failed: $message"
            lappend ::char::failed $job
        }
        dict unset ::char::running $channel
        lappend ::char::ended $job
        set ::char::event 1
    }
}
