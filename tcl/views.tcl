# Cell views through Magic in batch

namespace eval ::views {
    variable tap_rules {nwell.4 LU.2 LU.3}
}

# List the drawn cells, one for each layout script
proc ::views::cells {root} {
    set names {}
    foreach script [lsort [glob -nocomplain -directory [file join $root cells] */layout.tcl]] {
        lappend names [file tail [file dirname $script]]
    }
    return $names
}

# Find the kit's Magic startup file
proc ::views::magicrc {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; point it at the folder that holds sky130A"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "no Magic startup file at $rc; PDK_ROOT must hold sky130A"
    }
    return $rc
}

# Write the Magic batch script for one cell
proc ::views::script {root cell folder} {
    return [string map [list @ROOT@ $root @CELL@ $cell @DIR@ $folder] {
cd @ROOT@
if {[catch {source cells/@CELL@/layout.tcl} message]} {
    puts "views error: layout script failed: $message"
    quit -noprompt
}
load @ROOT@/mag/@CELL@
select top cell
puts "views cell [cellname list self] [box values]"
drc style drc(full)
drc check
drc catchup
puts "drc_count = [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc_rule = [llength $boxes] $why"
    foreach b [lrange $boxes 0 5] { puts "drc_box = $why : $b" }
}
extract path @DIR@
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o @DIR@/@CELL@.cdl @DIR@/@CELL@.ext
lef write build/lef/@CELL@.lef
gds write build/gds/@CELL@.gds
puts "views done"
quit -noprompt
}]
}

# Run Magic on one cell and report its DRC count
proc ::views::build {root cell} {
    set known [cells $root]
    if {$cell ni $known} {
        error "unknown cell '$cell'; the drawn cells are: [join $known {, }]"
    }
    set rc [magicrc]
    set folder [file join $root build views $cell]
    file mkdir $folder [file join $root build lef] [file join $root build gds]
    set script_file [file join $folder views.tcl]
    set handle [open $script_file w]
    puts $handle [script $root $cell $folder]
    close $handle

    puts "views $cell: layout, DRC, extraction, CDL, LEF and GDS in Magic"
    set log [file join $folder magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script_file < /dev/null > $log 2>@1} message]} {
        error "Magic failed on $cell ($message); see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    if {[regexp {views error: ([^\n]*)} $text -> reason]} {
        error "$cell: $reason; see $log"
    }
    if {![regexp {\nviews done} $text]} {
        error "Magic stopped before the end of the views of $cell; see $log"
    }
    if {![regexp {drc_count = (\d+)} $text -> count]} {
        error "no DRC count in $log"
    }
    foreach output [list [file join $root mag $cell.mag] [file join $folder $cell.cdl] \
                        [file join $root build lef $cell.lef] [file join $root build gds $cell.gds]] {
        if {![file exists $output] || [file size $output] == 0} {
            error "Magic wrote no [file tail $output]; see $log"
        }
    }
    lassign [drc_summary $text] others lines
    foreach line $lines {
        puts "  DRC: $line"
    }
    puts "views $cell: DRC count $others, leaving out the tap rules [join [lrange $::views::tap_rules 0 end-1] {, }] and [lindex $::views::tap_rules end]\
          (the cell carries no taps, and signoff checks it between taps); views in build/, mag/$cell.mag written"
    return $others
}

# Sum the DRC errors of the Magic log outside the tap rules, which a cell
# without its end taps breaks alone
proc ::views::drc_summary {text} {
    set others 0
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^drc_rule = (\d+) (.*)$} $line -> boxes rule]} continue
        if {[regexp {\(([^()]+)\)$} $rule -> name] && $name in $::views::tap_rules} {
            lappend lines "$boxes $rule (tap rule, left out of the count)"
        } else {
            lappend lines "$boxes $rule"
            incr others $boxes
        }
    }
    return [list $others $lines]
}
