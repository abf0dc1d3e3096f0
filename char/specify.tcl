# Verilog path delays from the Liberty tables

namespace eval ::specify {
    variable here [file dirname [file normalize [info script]]]

    # Each delay is the table entry at slew_index and load_index of the
    # Liberty grid (0.04 ns and 5 fF, a state wire's load), and each
    # constraint the entry at constraint_index of both slews (0.12 ns)
    variable slew_index 1
    variable load_index 2
    variable constraint_index 1
    variable mark "// Path delays written by"
}
source [file join [file dirname $::specify::here] tcl ngspice.tcl]

# Tokens of a Liberty file, comments and line continuations removed
proc ::specify::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach token [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lappend tokens $token
    }
    return $tokens
}

# Parse tokens into groups {type arguments attributes children}
proc ::specify::parse {text} {
    set tokens [tokens $text]
    set position 0
    set groups {}
    while {$position < [llength $tokens]} {
        lappend groups [group $tokens position]
    }
    if {[llength $groups] != 1} {
        error "a Liberty file holds one library group, this one [llength $groups]" {} {SPECIFY LIBERTY}
    }
    return [lindex $groups 0]
}

proc ::specify::expect {tokens positionVar wanted} {
    upvar 1 $positionVar position
    if {$position >= [llength $tokens]} {
        error "Liberty file ends where \"$wanted\" is due" {} {SPECIFY LIBERTY}
    }
    set token [lindex $tokens $position]
    if {$token ne $wanted} {
        error "Liberty token [expr {$position + 1}] is \"$token\", not \"$wanted\"" {} {SPECIFY LIBERTY}
    }
    incr position
}

proc ::specify::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# One group or statement from the position on
proc ::specify::group {tokens positionVar} {
    upvar 1 $positionVar position
    if {$position >= [llength $tokens]} {
        error "Liberty file ends where a group or statement is due" {} {SPECIFY LIBERTY}
    }
    set type [lindex $tokens $position]
    if {[string match {[(){}:;,]} $type]} {
        error "Liberty token [expr {$position + 1}] is \"$type\", not a name" {} {SPECIFY LIBERTY}
    }
    incr position
    expect $tokens position "("
    set arguments {}
    while {[lindex $tokens $position] ne ")"} {
        if {$position >= [llength $tokens]} {
            error "Liberty file ends inside the arguments of $type" {} {SPECIFY LIBERTY}
        }
        set token [lindex $tokens $position]
        if {$token ne ","} {
            lappend arguments [unquote $token]
        }
        incr position
    }
    incr position
    if {[lindex $tokens $position] eq ";"} {
        incr position
        return [list $type $arguments {} {}]
    }
    expect $tokens position "\{"
    set attributes {}
    set children {}
    while {[lindex $tokens $position] ne "\}"} {
        if {$position >= [llength $tokens]} {
            error "Liberty file ends inside group $type" {} {SPECIFY LIBERTY}
        }
        if {[lindex $tokens [expr {$position + 1}]] eq ":"} {
            set name [lindex $tokens $position]
            set value [unquote [lindex $tokens [expr {$position + 2}]]]
            incr position 3
            expect $tokens position ";"
            lappend attributes $name $value
        } else {
            lappend children [group $tokens position]
        }
    }
    incr position
    return [list $type $arguments $attributes $children]
}

proc ::specify::children {group type} {
    return [lmap child [lindex $group 3] {
        if {[lindex $child 0] ne $type} continue
        set child
    }]
}

proc ::specify::attribute {group name} {
    set attributes [lindex $group 2]
    if {![dict exists $attributes $name]} {
        error "[lindex $group 0] [lindex $group 1] has no $name" {} {SPECIFY LIBERTY}
    }
    return [dict get $attributes $name]
}

# Entry of a table group at a row and column
proc ::specify::entry {table row column} {
    set values [lindex [children $table values] 0 1]
    set line [lindex $values $row]
    if {$line eq ""} {
        error "table [lindex $table 0] has no row $row" {} {SPECIFY LIBERTY}
    }
    set value [lindex [split $line ,] $column]
    if {$value eq "" || ![string is double -strict [string trim $value]]} {
        error "table [lindex $table 0] has no number at row $row, column $column" {} {SPECIFY LIBERTY}
    }
    return [string trim $value]
}

proc ::specify::table_entry {timing name row column} {
    set tables [children $timing $name]
    if {[llength $tables] == 0} {
        return ""
    }
    return [entry [lindex $tables 0] $row $column]
}

proc ::specify::ns {value} {
    return [format %.3f $value]
}

# Specify lines of one cell
proc ::specify::cell_paths {cell} {
    variable slew_index
    variable load_index
    variable constraint_index
    set lines {}
    set latch [lindex [children $cell latch] 0]
    set data ""
    if {$latch ne ""} {
        set data [attribute $latch data_in]
    }
    foreach pin [children $cell pin] {
        set out [lindex $pin 1 0]
        set seen {}
        foreach timing [children $pin timing] {
            set related [attribute $timing related_pin]
            set type [attribute $timing timing_type]
            if {$type in {setup_falling hold_falling}} {
                continue
            }
            if {[dict exists $seen $related]} {
                continue
            }
            set rise [table_entry $timing cell_rise $slew_index $load_index]
            set fall [table_entry $timing cell_fall $slew_index $load_index]
            set delays [lmap value [list $rise $fall] {
                if {$value eq ""} continue
                ns $value
            }]
            if {[llength $delays] == 0} {
                error "timing of $out from $related has no delay table" {} {SPECIFY LIBERTY}
            }
            set value [expr {[llength $delays] == 2 ? "([join $delays {, }])" : [lindex $delays 0]}]
            set sense [attribute $timing timing_sense]
            if {$type eq "rising_edge"} {
                set polarity [expr {$sense eq "negative_unate" || [string match *_N $out] ? "-" : "+"}]
                lappend lines "        (posedge $related => ($out $polarity: $data)) = $value;"
            } else {
                set polarity [dict get {positive_unate + negative_unate - non_unate ""} $sense]
                lappend lines "        ($related $polarity=> $out) = $value;"
            }
            dict set seen $related 1
        }

        # Setup and hold of the latch's data on the falling enable
        set limits {}
        foreach timing [children $pin timing] {
            set type [attribute $timing timing_type]
            if {$type ni {setup_falling hold_falling}} {
                continue
            }
            set values {}
            foreach name {rise_constraint fall_constraint} {
                lappend values [table_entry $timing $name $constraint_index $constraint_index]
            }
            dict set limits $type [list [attribute $timing related_pin] [tcl::mathfunc::max {*}$values]]
        }
        if {[dict size $limits] > 0} {
            lassign [dict get $limits setup_falling] enable setup
            lassign [dict get $limits hold_falling] -> hold
            lappend lines "        \$setuphold(negedge $enable, $out, [ns $setup], [ns $hold]);"
        }
    }
    return $lines
}

# Write the specify block of every cell into its Verilog model
proc ::specify::write {root liberty} {
    variable mark
    variable slew_index
    variable load_index
    set library [parse [read_file [file join $root $liberty]]]
    set template [lindex [children $library lu_table_template] 0]
    set slew [lindex [split [lindex [children $template index_1] 0 1 0] ,] $slew_index]
    set load [lindex [split [lindex [children $template index_2] 0 1 0] ,] $load_index]
    set written {}
    foreach cell [children $library cell] {
        set name [lindex $cell 1 0]
        set path [file join $root cells $name $name.v]
        set text [read_file $path]
        set block [list "    $mark tclsh char/specify.tcl from $liberty," \
            "    // the table entries at [string trim $slew] ns and [string trim $load] pF" \
            "    specify" {*}[cell_paths $cell] "    endspecify"]
        set start [string first "    $mark" $text]
        if {$start >= 0} {
            set end [string first "endspecify\n" $text $start]
            if {$end < 0} {
                error "$path has a path delay mark but no endspecify" {} {SPECIFY VERILOG}
            }
            set text [string replace $text $start [expr {$end + 10}] [join $block \n]\n]
        } else {
            set end [string last "endmodule" $text]
            if {$end < 0} {
                error "$path has no endmodule" {} {SPECIFY VERILOG}
            }
            set text "[string range $text 0 [expr {$end - 1}]][join $block \n]\n[string range $text $end end]"
        }
        write_file $path $text
        lappend written $path
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname $::specify::here]
    set liberty [expr {[llength $argv] > 0 ? [lindex $argv 0] : "lib/orderchain_tt.lib"}]
    if {[catch {
        foreach path [::specify::write $root $liberty] {
            puts "specify: [file tail $path]"
        }
    } message]} {
        puts stderr "specify: $message"
        exit 1
    }
    exit 0
}
