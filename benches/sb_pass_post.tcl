# sb_pass bench against Liberty

namespace eval ::bench_post {
    variable here [file dirname [file normalize [info script]]]

    # A bench figure agrees with its table entry within share of the figure
    # or within floor_ps, the bound of signoff's arcs check. An energy agrees
    # within energy_share of the bench figure or within energy_floor_fj.
    variable settings {
        cell             sb_pass
        slew_ns          0.04
        load_pf          0.005
        share            0.05
        floor_ps         2.0
        energy_share     0.1
        energy_floor_fj  0.5
    }

    # Each printed figure and its table: pin, related pin, timing type, table
    variable figures {
        a_to_b_rise_ps                {B A combinational cell_rise}
        a_to_b_rise_slew_ps           {B A combinational rise_transition}
        a_to_b_fall_ps                {B A combinational cell_fall}
        a_to_b_fall_slew_ps           {B A combinational fall_transition}
        b_to_a_rise_ps                {A B combinational cell_rise}
        b_to_a_rise_slew_ps           {A B combinational rise_transition}
        b_to_a_fall_ps                {A B combinational cell_fall}
        b_to_a_fall_slew_ps           {A B combinational fall_transition}
        en_to_b_enable_rise_ps        {B EN three_state_enable cell_rise}
        en_to_b_enable_rise_slew_ps   {B EN three_state_enable rise_transition}
        en_to_b_enable_fall_ps        {B EN three_state_enable cell_fall}
        en_to_b_enable_fall_slew_ps   {B EN three_state_enable fall_transition}
        en_to_b_disable_rise_ps       {B EN three_state_disable cell_rise}
        en_to_b_disable_rise_slew_ps  {B EN three_state_disable rise_transition}
        en_to_b_disable_fall_ps       {B EN three_state_disable cell_fall}
        en_to_b_disable_fall_slew_ps  {B EN three_state_disable fall_transition}
        en_to_a_enable_rise_ps        {A EN three_state_enable cell_rise}
        en_to_a_enable_rise_slew_ps   {A EN three_state_enable rise_transition}
        en_to_a_enable_fall_ps        {A EN three_state_enable cell_fall}
        en_to_a_enable_fall_slew_ps   {A EN three_state_enable fall_transition}
        en_to_a_disable_rise_ps       {A EN three_state_disable cell_rise}
        en_to_a_disable_rise_slew_ps  {A EN three_state_disable rise_transition}
        en_to_a_disable_fall_ps       {A EN three_state_disable cell_fall}
        en_to_a_disable_fall_slew_ps  {A EN three_state_disable fall_transition}
    }

    # Each printed capacitance in fF and leakage in nW, and its Liberty
    # figure: a pin's capacitance or a leakage state's value
    variable ratio_figures {
        en_capacitance_ff     {capacitance EN}
        en_n_capacitance_ff   {capacitance EN_N}
        a_capacitance_ff      {capacitance A}
        b_capacitance_ff      {capacitance B}
        leakage_en0_a0_b0_nw  {leakage !EN&EN_N&!A&!B}
        leakage_en0_a0_b1_nw  {leakage !EN&EN_N&!A&B}
        leakage_en0_a1_b0_nw  {leakage !EN&EN_N&A&!B}
        leakage_en1_a0_b0_nw  {leakage EN&!EN_N&!A&!B}
        leakage_en0_a1_b1_nw  {leakage !EN&EN_N&A&B}
        leakage_en1_a1_b1_nw  {leakage EN&!EN_N&A&B}
    }

    # Each printed energy in fJ and its table: pin, related pin, table
    variable energy_figures {
        a_to_b_rise_energy_fj  {B A rise_power}
        a_to_b_fall_energy_fj  {B A fall_power}
    }
}
source [file join [file dirname $::bench_post::here] char specify.tcl]

proc ::bench_post::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Figures of the deck's output, in ps. A line that names a figure must be
# exactly "name = number".
proc ::bench_post::printed {text names} {
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set values {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" $line -> value]} {
            error "line $index names $name but does not read \"$name = number\": [string trim $line]" \
                {} {POST LINE}
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice, the second time on line $index" {} {POST LINE}
        }
        dict set values $name $value
    }
    set missing [lmap name $names {
        if {[dict exists $values $name]} continue
        set name
    }]
    if {[llength $missing] > 0} {
        error "the deck printed no [join $missing {, }]" {} {POST MISSING}
    }
    return $values
}

# Position of a value in one index of a table's template
proc ::bench_post::grid_index {library table variable wanted {kind lu_table_template}} {
    set template [lindex $table 1 0]
    set found [lsearch -all -inline -index {1 0} [::specify::children $library $kind] $template]
    if {[llength $found] != 1} {
        error "the Liberty has no single $kind $template" {} {POST LIBERTY}
    }
    set group [lindex $found 0]
    set number [dict get {input_net_transition 1 input_transition_time 1 total_output_net_capacitance 2} $variable]
    if {[::specify::attribute $group variable_$number] ne $variable} {
        error "variable_$number of $template is not $variable" {} {POST LIBERTY}
    }
    set values [split [lindex [::specify::children $group index_$number] 0 1 0] ,]
    set index 0
    foreach value $values {
        if {[string is double -strict [string trim $value]] && abs([string trim $value] - $wanted) < 1e-9} {
            return $index
        }
        incr index
    }
    error "index_$number of $template holds no $wanted" {} {POST LIBERTY}
}

# The bench's cell in a parsed Liberty
proc ::bench_post::library_cell {library} {
    set cell [setting cell]
    set cells [lsearch -all -inline -index {1 0} [::specify::children $library cell] $cell]
    if {[llength $cells] != 1} {
        error "the Liberty has no single cell $cell" {} {POST LIBERTY}
    }
    return [lindex $cells 0]
}

# The one table of a timing or internal_power group of an output whose
# attributes hold the given values
proc ::bench_post::group_table {cell name out kind attributes what table_name} {
    set groups {}
    foreach pin [lsearch -all -inline -index {1 0} [::specify::children $cell pin] $out] {
        foreach group [::specify::children $pin $kind] {
            set matches 1
            dict for {attribute value} $attributes {
                if {[::specify::attribute $group $attribute] ne $value} {
                    set matches 0
                }
            }
            if {$matches} {
                lappend groups $group
            }
        }
    }
    set related [dict get $attributes related_pin]
    if {[llength $groups] != 1} {
        error "$name: the Liberty has [llength $groups] $what groups of $out from $related, not one" \
            {} {POST LIBERTY}
    }
    set tables [::specify::children [lindex $groups 0] $table_name]
    if {[llength $tables] != 1} {
        error "$name: the $what of $out from $related has no $table_name table" {} {POST LIBERTY}
    }
    return [lindex $tables 0]
}

# Table entry of every figure at the bench's slew and load, in ps
proc ::bench_post::table_values {text figures} {
    set library [::specify::parse $text]
    if {[::specify::attribute $library time_unit] ne "1ns"} {
        error "the Liberty's time unit is [::specify::attribute $library time_unit], not 1ns" {} {POST LIBERTY}
    }
    set unit [lindex [::specify::children $library capacitive_load_unit] 0 1]
    if {$unit ne {1 pf}} {
        error "the Liberty's load unit is \"$unit\", not 1 pf" {} {POST LIBERTY}
    }
    set cell [library_cell $library]

    set values {}
    dict for {name place} $figures {
        lassign $place out related type table_name
        set table [group_table $cell $name $out timing \
            [dict create related_pin $related timing_type $type] "$type timing" $table_name]
        set row [grid_index $library $table input_net_transition [setting slew_ns]]
        set column [grid_index $library $table total_output_net_capacitance [setting load_pf]]
        dict set values $name [expr {[::specify::entry $table $row $column] * 1000.0}]
    }
    return $values
}

# Difference of each figure from its table entry: {name bench table ps percent}
proc ::bench_post::differences {bench tables} {
    set rows {}
    dict for {name value} $bench {
        set table [dict get $tables $name]
        set difference [expr {abs($table - $value)}]
        if {$value == 0} {
            error "$name is 0 ps, so its difference has no share" {} {POST ZERO}
        }
        lappend rows [list $name $value $table $difference [expr {100.0 * $difference / abs($value)}]]
    }
    return $rows
}

# Largest difference in percent and in ps, and the largest percent among the
# figures more than floor_ps off their entry
proc ::bench_post::summary {rows} {
    set percent 0.0
    set ps 0.0
    set beyond 0.0
    foreach row $rows {
        lassign $row name value table difference share
        set percent [expr {max($percent, $share)}]
        set ps [expr {max($ps, $difference)}]
        if {$difference > [setting floor_ps]} {
            set beyond [expr {max($beyond, $share)}]
        }
    }
    return [dict create percent $percent ps $ps beyond $beyond]
}

# Rows and summary from the deck's output and the Liberty text
proc ::bench_post::compare {output liberty {figures {}}} {
    if {[dict size $figures] == 0} {
        set figures $::bench_post::figures
    }
    set bench [printed $output [dict keys $figures]]
    set rows [differences $bench [table_values $liberty $figures]]
    return [list $rows [summary $rows]]
}

# Capacitance of a pin in fF, or value of a leakage state in nW
proc ::bench_post::cell_figure {cell name kind key} {
    if {$kind eq "capacitance"} {
        set pins [lsearch -all -inline -index {1 0} [::specify::children $cell pin] $key]
        if {[llength $pins] != 1} {
            error "$name: the Liberty has [llength $pins] pins $key, not one" {} {POST LIBERTY}
        }
        set value [::specify::attribute [lindex $pins 0] capacitance]
        set scale 1000.0
    } else {
        set states [lmap state [::specify::children $cell leakage_power] {
            if {[::specify::attribute $state when] ne $key} continue
            set state
        }]
        if {[llength $states] != 1} {
            error "$name: the Liberty has [llength $states] leakage states $key, not one" {} {POST LIBERTY}
        }
        set value [::specify::attribute [lindex $states 0] value]
        set scale 1.0
    }
    if {![string is double -strict $value]} {
        error "$name: the Liberty gives \"$value\", not a number" {} {POST LIBERTY}
    }
    return [expr {$value * $scale}]
}

# Energy table entry of an output from a related pin at the bench's slew
# and load, in fJ
proc ::bench_post::energy_entry {library cell name out related table_name} {
    set table [group_table $cell $name $out internal_power [dict create related_pin $related] \
        internal_power $table_name]
    set row [grid_index $library $table input_transition_time [setting slew_ns] power_lut_template]
    set column [grid_index $library $table total_output_net_capacitance [setting load_pf] power_lut_template]
    return [expr {[::specify::entry $table $row $column] * 1000.0}]
}

# Liberty figure of every capacitance, leakage state and energy
proc ::bench_post::power_values {text ratio_figures energy_figures} {
    set library [::specify::parse $text]

    # Check the units
    set unit [lindex [::specify::children $library capacitive_load_unit] 0 1]
    if {$unit ne {1 pf}} {
        error "the Liberty's load unit is \"$unit\", not 1 pf" {} {POST LIBERTY}
    }
    foreach {name wanted} {leakage_power_unit 1nW voltage_unit 1V} {
        set unit [::specify::attribute $library $name]
        if {$unit ne $wanted} {
            error "the Liberty's $name is \"$unit\", not $wanted" {} {POST LIBERTY}
        }
    }

    # Read each figure of the cell
    set cell [library_cell $library]
    set values {}
    dict for {name place} $ratio_figures {
        dict set values $name [cell_figure $cell $name {*}$place]
    }
    dict for {name place} $energy_figures {
        dict set values $name [energy_entry $library $cell $name {*}$place]
    }
    return $values
}

# Ratio of the greater to the lesser of each figure and its Liberty figure:
# {name bench table ratio}
proc ::bench_post::ratios {bench tables} {
    set rows {}
    dict for {name value} $bench {
        set table [dict get $tables $name]
        if {$value <= 0 || $table <= 0} {
            error "$name is $value in the bench and $table in the Liberty, so it has no ratio" {} {POST ZERO}
        }
        lappend rows [list $name $value $table [expr {max($value, $table) / min($value, $table)}]]
    }
    return $rows
}

# Difference of each energy from its table entry and how far it goes beyond
# energy_share of the bench figure or energy_floor_fj: {name bench table
# difference allowed beyond}
proc ::bench_post::energy_differences {bench tables} {
    set rows {}
    dict for {name value} $bench {
        set table [dict get $tables $name]
        set difference [expr {abs($table - $value)}]
        set allowed [expr {max([setting energy_share] * abs($value), [setting energy_floor_fj])}]
        lappend rows [list $name $value $table $difference $allowed [expr {max(0.0, $difference - $allowed)}]]
    }
    return $rows
}

# Largest ratio and the largest energy difference beyond its allowance
proc ::bench_post::power_summary {ratio_rows energy_rows} {
    set ratio 1.0
    foreach row $ratio_rows {
        set ratio [expr {max($ratio, [lindex $row 3])}]
    }
    set beyond 0.0
    foreach row $energy_rows {
        set beyond [expr {max($beyond, [lindex $row 5])}]
    }
    return [dict create ratio $ratio energy_fj $beyond]
}

# Ratio rows, energy rows and summary from the deck's output and the
# Liberty text
proc ::bench_post::compare_power {output liberty {ratio_figures {}} {energy_figures {}}} {
    if {[dict size $ratio_figures] == 0} {
        set ratio_figures $::bench_post::ratio_figures
    }
    if {[dict size $energy_figures] == 0} {
        set energy_figures $::bench_post::energy_figures
    }
    set names [concat [dict keys $ratio_figures] [dict keys $energy_figures]]
    set bench [printed $output $names]
    set tables [power_values $liberty $ratio_figures $energy_figures]
    set ratio_rows [ratios [dict filter $bench key {*}[dict keys $ratio_figures]] $tables]
    set energy_rows [energy_differences [dict filter $bench key {*}[dict keys $energy_figures]] $tables]
    return [list $ratio_rows $energy_rows [power_summary $ratio_rows $energy_rows]]
}

# Table and figures that signoff reads
proc ::bench_post::report {rows summary title} {
    set lines [list $title [format "%-30s %10s %10s %9s %8s" figure bench_ps table_ps diff_ps diff_%]]
    foreach row $rows {
        lappend lines [format "%-30s %10.3f %10.3f %9.3f %8.3f" {*}$row]
    }
    lappend lines [format "liberty_difference_pct = %.6g" [dict get $summary percent]]
    lappend lines [format "liberty_difference_ps = %.6g" [dict get $summary ps]]
    lappend lines [format "liberty_beyond_2ps_pct = %.6g" [dict get $summary beyond]]
    return [join $lines \n]
}

# Capacitance, leakage and energy tables and the figures that signoff reads
proc ::bench_post::power_report {ratio_rows energy_rows summary title} {
    set lines [list $title [format "%-30s %12s %12s %8s" figure bench liberty ratio]]
    foreach row $ratio_rows {
        lappend lines [format "%-30s %12.6g %12.6g %8.4f" {*}$row]
    }
    lappend lines [format "%-30s %12s %12s %9s %9s %9s" figure bench_fj table_fj diff_fj allowed beyond]
    foreach row $energy_rows {
        lappend lines [format "%-30s %12.4f %12.4f %9.4f %9.4f %9.4f" {*}$row]
    }
    lappend lines [format "liberty_largest_ratio = %.6g" [dict get $summary ratio]]
    lappend lines [format "liberty_energy_beyond_fj = %.6g" [dict get $summary energy_fj]]
    return [join $lines \n]
}

proc ::bench_post::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff sets it for a post script" {} {POST ENVIRONMENT}
        }
    }
    set root [file dirname $::bench_post::here]
    set log [file join $::env(SIGNOFF_DIR) run.log]
    set liberty [file join lib orderchain_$::env(SIGNOFF_CORNER).lib]
    set output [read_file $log]
    set text [read_file [file join $root $liberty]]

    # Compare the timing, then the capacitance, leakage and energy
    lassign [compare $output $text] rows summary
    say [report $rows $summary "[setting cell] at $::env(SIGNOFF_CORNER) against $liberty,\
        [setting slew_ns] ns and [setting load_pf] pF"]
    lassign [compare_power $output $text] ratio_rows energy_rows summary
    say [power_report $ratio_rows $energy_rows $summary "[setting cell] capacitance in fF, leakage in nW\
        and energy in fJ at $::env(SIGNOFF_CORNER) against $liberty"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::bench_post::main} message]} {
        puts stderr "sb_pass post: $message"
        exit 1
    }
    exit 0
}
