# Schematic against sizing tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizes.tcl]

# Devices of a schematic as name {w l}
proc schematic_devices {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^X(\S+)\s.*\ssky130_fd_pr__\S+\s+w=(\S+)\s+l=(\S+)} $line -> name w l]} continue
        dict set devices $name [list $w $l]
    }
    return $devices
}

# Mismatches between a schematic's devices and the sizing table; a
# schematic device carries the total width of its fingers, or, where the
# layout draws one series stack per finger, NAME_1 to NAME_F carry one
# finger each
proc compare {cell devices} {
    set wrong {}
    set sized [dict get $::sizes $cell]
    foreach {name size} $sized {
        lassign $size finger l fingers
        if {![dict exists $devices $name] && ![dict exists $devices ${name}_1]} {
            lappend wrong "$name missing"
            continue
        }
        if {[dict exists $devices $name]} {
            set expected [list $name [expr {$finger * $fingers}]]
        } else {
            set expected {}
            for {set index 1} {$index <= $fingers} {incr index} {
                lappend expected ${name}_$index $finger
            }
        }
        foreach {device w} $expected {
            if {![dict exists $devices $device]} {
                lappend wrong "$device missing"
                continue
            }
            lassign [dict get $devices $device] drawn_w drawn_l
            if {abs($w - $drawn_w) > 1e-6 || abs($l - $drawn_l) > 1e-6} {
                lappend wrong "$device $drawn_w/$drawn_l against $w/$l"
            }
            dict unset devices $device
        }
    }
    foreach name [dict keys $devices] {
        lappend wrong "$name not sized"
    }
    return $wrong
}

foreach cell [dict keys $sizes] {
    test schematic-$cell "the $cell schematic carries the sizing study's W and L" -body {
        compare $cell [schematic_devices [file join $root cells $cell $cell.spice]]
    } -result {}
}

test compare-wider {a device 10 nm wider than sized is reported} -body {
    lassign [dict get $sizes gasp_succ_drv pull_up] finger l fingers
    set w [expr {$finger * $fingers}]
    set wider [format %.2f [expr {$w + 0.01}]]
    set devices [dict replace [schematic_devices [file join $root cells gasp_succ_drv gasp_succ_drv.spice]] pull_up [list $wider $l]]
    expr {[compare gasp_succ_drv $devices] eq [list "pull_up $wider/$l against $w/$l"]}
} -result 1

test compare-extra {a device that the study does not size is reported} -body {
    compare gasp_succ_drv [dict replace [schematic_devices [file join $root cells gasp_succ_drv gasp_succ_drv.spice]] spare {0.42 0.15}]
} -result {{spare not sized}}

test compare-stacks {stacks NAME_1 to NAME_F of one finger each match a device of F fingers} -body {
    set ::sizes [dict replace $::sizes demo {pair {0.42 0.15 2}}]
    set result [list [compare demo {pair_1 {0.42 0.15} pair_2 {0.42 0.15}}] \
        [compare demo {pair_1 {0.42 0.15}}] [compare demo {pair {0.84 0.15}}] \
        [compare demo {pair_1 {0.42 0.15} pair_2 {0.50 0.15}}]]
    set ::sizes [dict remove $::sizes demo]
    set result
} -result {{} {{pair_2 missing}} {} {{pair_2 0.50/0.15 against 0.42/0.15}}}

test compare-missing {a sized device missing from the schematic is reported} -body {
    compare gasp_succ_drv [dict remove [schematic_devices [file join $root cells gasp_succ_drv gasp_succ_drv.spice]] pull_up]
} -result {{pull_up missing}}

cleanupTests
