#!/usr/bin/env tclsh
# orderchain command

set root [file dirname [file normalize [info script]]]
source [file join $root tcl views.tcl]

proc usage {} {
    return "usage: tclsh orderchain.tcl views NAME|all
       tclsh orderchain.tcl help"
}

proc main {root arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        views {
            if {[llength $rest] != 1} {
                error "views takes one cell name or 'all'\n[usage]"
            }
            set names $rest
            if {$rest eq "all"} {
                set names [views::cells $root]
            }
            set total 0
            foreach name $names {
                incr total [views::build $root $name]
            }
            if {$total > 0} {
                error "DRC errors outside the tap rules: $total"
            }
            return 0
        }
        help - "" {
            puts [usage]
            return 0
        }
        default {
            error "unknown command '$command'\n[usage]"
        }
    }
}

if {[catch {main $root $argv} result]} {
    puts stderr "orderchain: $result"
    exit 1
}
exit 0
