# orderchain views command tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set command [file join $root orderchain.tcl]
set cases [file join $root tests cases views]

# Run the command with changes to its environment; return exit status and output
proc run {environment args} {
    set code [catch {exec env {*}$environment [info nameofexecutable] $::command {*}$args 2>@1} output]
    return [list $code $output]
}

test views-unknown {an unknown cell name is refused with the list of cells} -body {
    run {} views nosuchcell
} -match glob -result {1 {*unknown cell 'nosuchcell'*gasp_and*}}

test views-no-name {views without a cell name shows the usage} -body {
    run {} views
} -match glob -result {1 *usage:*}

test views-no-pdk {an unset PDK_ROOT is refused} -body {
    run {-u PDK_ROOT} views gasp_and
} -match glob -result {1 {*PDK_ROOT is not set*}}

test views-wrong-kit {a PDK_ROOT without sky130A is refused} -body {
    set folder [makeDirectory nokit]
    run [list PDK_ROOT=$folder] views gasp_and
} -cleanup {
    removeDirectory nokit
} -match glob -result {1 {*PDK_ROOT must hold sky130A*}}

test views-magic-fails {a Magic that exits with an error is reported} -body {
    run [list PATH=[file join $cases magic_fails]:$::env(PATH)] views gasp_and
} -match glob -result {1 {*Magic failed on gasp_and*}}

test views-magic-stops {a Magic that stops early is reported} -body {
    run [list PATH=[file join $cases magic_stops]:$::env(PATH)] views gasp_and
} -match glob -result {1 {*stopped before the end*}}

test views-drc-error {one DRC error outside the tap rules fails the command} -body {
    set copy [makeDirectory project]
    foreach name {orderchain.tcl tcl sim char cells rules sizing mag} {
        file copy [file join $::root $name] $copy
    }
    set stand_in [file join $cases magic_drc]
    set code [catch {exec env PATH=$stand_in:$::env(PATH) [info nameofexecutable] [file join $copy orderchain.tcl] views gasp_and 2>@1} output]
    list $code [regexp {DRC count 1,} $output] [regexp {DRC errors outside the tap rules: 1} $output]
} -cleanup {
    removeDirectory project
} -result {1 1 1}

test views-unknown-command {an unknown command is refused} -body {
    run {} drawall
} -match glob -result {1 {*unknown command 'drawall'*}}

test views-real {views gasp_and runs as a user types it, with no DRC error outside the tap rules} -body {
    lassign [run {} views gasp_and] code output
    list $code [regexp {views gasp_and: DRC count 0, leaving out the tap rules nwell.4, LU.2 and LU.3 } $output]
} -result {0 1}

source [file join $root tcl views.tcl]

# Run one layout script in Magic and return the bytes of the cell it saves
proc layout_bytes {cell} {
    set script [makeFile "cd $::root\nsource cells/$cell/layout.tcl\nquit -noprompt" layout_once.tcl]
    exec magic -dnull -noconsole -rcfile [views::magicrc] $script < /dev/null > /dev/null 2>@1
    set handle [open [file join $::root mag $cell.mag] rb]
    set bytes [read $handle]
    close $handle
    return $bytes
}

test layout-repeat {a layout script run twice, a second apart, writes the same file byte for byte} -body {
    set first [layout_bytes gasp_and]
    after 1100
    set second [layout_bytes gasp_and]
    list [expr {[string length $first] > 0}] [string equal $first $second]
} -cleanup {
    removeFile layout_once.tcl
} -result {1 1}

test drc-summary-taps {tap rules alone leave no other error} -body {
    lindex [views::drc_summary "drc_rule = 3 N-diff distance to P-tap must be < 15.0um (LU.2)\ndrc_rule = 1 All nwells must contain metal-connected N+ taps (nwell.4)"] 0
} -result 0

test drc-summary-mixed {other rules count, in either order} -body {
    set spacing "drc_rule = 2 Metal1 spacing < 0.14um (met1.2)"
    set tap "drc_rule = 5 P-diff distance to N-tap must be < 15.0um (LU.3)"
    list [lindex [views::drc_summary "$spacing\n$tap"] 0] [lindex [views::drc_summary "$tap\n$spacing"] 0]
} -result {2 2}

test drc-summary-tap-word {a rule that only mentions a tap rule name is not a tap rule} -body {
    lindex [views::drc_summary "drc_rule = 1 Something about (LU.2) spacing (li.3)"] 0
} -result 1

cleanupTests
