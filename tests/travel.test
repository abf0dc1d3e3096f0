# Column travel tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
set casedir [file join $testdir cases travel]
source [file join $root sim study.tcl]
source [file join $root sim column.tcl]

proc read_case {name} {
    return [read_file [file join $::casedir $name]]
}

proc case_waves {name} {
    return [study::travel_waves [read_case $name] 4]
}

proc ps_list {seconds} {
    return [lmap value $seconds {format %.1f [expr {$value * 1e12}]}]
}

proc ff {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

# Paths of the small column, with a part folder of its own where asked
proc case_paths {{extracted extracted} {column column.spice}} {
    return [dict create column [file join $::casedir $column] schematic [file join $::casedir schematic.spice] \
        extracted [file join $::casedir $extracted] cells [file join $::casedir cells]]
}

# Fire rises
test travel-rise-1 {every fire's 50% rise is read from its column} -body {
    ps_list [study::fire_rises [case_waves rising_slower.txt] 4 1.8 0.0 1e-9]
} -result {100.0 400.0 800.0 1300.0}

test travel-rise-2 {a fire that never rises fails, naming its node} -body {
    study::fire_rises [case_waves fire_stuck.txt] 4 1.8 0.0 1e-9
} -returnCodes error -result {fire[2] has no rising crossing}

test travel-rise-3 {a fire just past the limit after the one before fails} -body {
    study::fire_rises [case_waves rising_slower.txt] 4 1.8 0.0 499.5e-12
} -returnCodes error -result {fire[3] rises 500.0 ps after fire[2] rises, beyond the limit of 499.5 ps}

test travel-rise-4 {a fire just inside the limit passes} -body {
    llength [study::fire_rises [case_waves rising_slower.txt] 4 1.8 0.0 500.5e-12]
} -result 4

test travel-rise-5 {the first fire counts from the fill of head} -body {
    study::fire_rises [case_waves rising_slower.txt] 4 1.8 0.0 99e-12
} -returnCodes error -result {fire[0] rises 100.0 ps after the fill of head, beyond the limit of 99.0 ps}

test travel-rise-6 {a fire that rises a second time fails} -body {
    study::fire_rises [case_waves fire_twice.txt] 4 1.8 0.0 1e-9
} -returnCodes error -result {fire[1] rises 2 times, where one item must make it rise once}

test travel-rise-7 {a wave table without a fire's column fails} -body {
    study::travel_waves [read_case rising_slower.txt] 5
} -returnCodes error -result {waveform file has no column for xcol.fire[4]}

# Latency along the column
test travel-latency-1 {latencies that grow put the least first and the greatest last} -body {
    set latency [study::travel_latency [study::fire_rises [case_waves rising_slower.txt] 4 1.8 0.0 1e-9]]
    list [ps_list [dict get $latency latencies]] [ps_list [dict get $latency mean]] \
        [ps_list [dict get $latency least]] [dict get $latency least_stage] \
        [ps_list [dict get $latency greatest]] [dict get $latency greatest_stage]
} -result {{300.0 400.0 500.0} 400.0 300.0 0 500.0 2}

test travel-latency-2 {latencies that shrink put the greatest first and the least last} -body {
    set latency [study::travel_latency [study::fire_rises [case_waves rising_faster.txt] 4 1.8 0.0 1e-9]]
    list [ps_list [dict get $latency latencies]] [dict get $latency least_stage] [dict get $latency greatest_stage]
} -result {{500.0 400.0 300.0} 2 0}

test travel-latency-3 {a tie goes to the first stage that holds it} -body {
    set latency [study::travel_latency {1e-10 4e-10 7e-10 9e-10}]
    list [dict get $latency greatest_stage] [dict get $latency least_stage]
} -result {0 2}

test travel-latency-4 {one rise gives no latency} -body {
    study::travel_latency {1e-10}
} -returnCodes error -result {1 fire rise gives no latency}

# Level of tail at the end
test travel-tail-1 {a tail 0.05 V short of VDD has reached its rail} -body {
    format %.3f [study::tail_end [case_waves rising_faster.txt] 1.8 0.10]
} -result 1.750

test travel-tail-2 {a tail that ends 0.3 V short of VDD fails} -body {
    study::tail_end [case_waves tail_short.txt] 1.8 0.10
} -returnCodes error -result {tail ends at 1.500 V, more than 10% of VDD from 1.80 V, so the item did not reach tail}

test travel-tail-3 {a tail that never rises fails} -body {
    study::tail_end [case_waves fire_stuck.txt] 1.8 0.10
} -returnCodes error -match glob -result {tail ends at 0.000 V, *}

# Capacitor values
test travel-farads-1 {plain, scaled and unit values are read} -body {
    lmap value {1.5e-15 2.0f 0.25fF 3p 1meg 4.7E-16} {format %.4g [study::farads $value test]}
} -result {1.5e-15 2e-15 2.5e-16 3e-12 1e+06 4.7e-16}

test travel-farads-2 {a garbled value fails} -body {
    study::farads 1.2xf "capacitor Cw1"
} -returnCodes error -result {capacitor Cw1 has the value "1.2xf", which is not a capacitance}

# Capacitance of a net
test travel-cap-1 {a net sums its capacitors to ground and coupling, in both orders of nodes, and across a continuation line} -body {
    set capacitors [study::capacitors [read_case column.spice] cfg_column2 column.spice]
    ff [study::capacitance $capacitors {w[1]} {the net w[1]}]
} -result 4.350

test travel-cap-2 {a net without a capacitor fails} -body {
    set capacitors [study::capacitors [read_case column.spice] cfg_column2 column.spice]
    study::capacitance $capacitors {nowhere} {the net nowhere of column.spice}
} -returnCodes error -result {the net nowhere of column.spice has no capacitor}

test travel-cap-3 {a garbled value fails, naming its file and capacitor} -body {
    study::capacitors [read_case garbled.spice] cfg_column2 garbled.spice
} -returnCodes error -result {garbled.spice: capacitor Cw1 has the value "1.2xf", which is not a capacitance}

test travel-cap-4 {a file without the subcircuit fails} -body {
    study::capacitors [read_case column.spice] cfg_column18 column.spice
} -returnCodes error -result {column.spice has no subcircuit cfg_column18}

test travel-cap-5 {a capacitor between two pins on one net is left out} -body {
    set capacitors [study::capacitors [read_case extracted/buf.spice] buf buf.spice]
    list [ff [study::capacitance $capacitors {Y} Y]] [ff [study::capacitance $capacitors {A} A]] \
        [ff [study::capacitance $capacitors {A Y} {A and Y}]]
} -result {0.750 0.400 0.950}

# Tiler's wiring
test travel-joined-1 {a net joins Y of one instance and A of the next} -body {
    set instances [study::instances [read_case schematic.spice] cfg_column2 schematic.spice]
    study::joined $instances {buf {A Y VGND VPWR}} {w[1]}
} -result {{Xr0_buf buf Y} {Xr1_buf buf A}}

test travel-joined-2 {an instance of a part without ports fails} -body {
    set instances [study::instances [read_case schematic.spice] cfg_column2 schematic.spice]
    study::joined $instances {inv {A Y VGND VPWR}} {w[1]}
} -returnCodes error -result {Xr0_buf is an instance of buf, whose ports are not known}

test travel-wiring-1 {the parts' own share is taken off the column net} -body {
    set figures [dict get [study::travel_wiring [case_paths] cfg_column2 {w[1] wire_load_ff}] {w[1]}]
    list [ff [dict get $figures column]] [ff [dict get $figures parts]] [ff [dict get $figures wiring]] \
        [dict get $figures instances] [dict get $figures stated]
} -result {4.350 1.150 3.200 2 1}

test travel-wiring-2 {a missing part extraction fails, naming the command that makes it} -body {
    study::travel_wiring [case_paths nowhere] cfg_column2 {w[1] wire_load_ff}
} -returnCodes error -match glob \
    -result {*/cases/travel/nowhere/buf.spice is missing; make it with `signoff extract signoff/orderchain.toml buf`}

test travel-wiring-3 {a missing column extraction fails, naming both commands that make it} -body {
    study::travel_wiring [case_paths extracted none.spice] cfg_column2 {w[1] wire_load_ff}
} -returnCodes error -match glob \
    -result {*/none.spice is missing; make it with `tclsh orderchain.tcl column 2` and then `signoff extract signoff/orderchain.toml cfg_column2`}

test travel-wiring-4 {a garbled value in the column fails} -body {
    study::travel_wiring [case_paths extracted garbled.spice] cfg_column2 {w[1] wire_load_ff}
} -returnCodes error -match glob -result {*/garbled.spice: capacitor Cw1 has the value "1.2xf", which is not a capacitance}

test travel-wiring-5 {a net that the column does not hold fails} -body {
    study::travel_wiring [case_paths] cfg_column2 {w[7] wire_load_ff}
} -returnCodes error -match glob -result {the net w\[7\] of */column.spice has no capacitor}

# Deck of the travel run
proc case_deck {{ports {}}} {
    set column [state::read_netlist [read_case deck.spice]]
    if {$ports ne ""} {
        dict set column cfg_column2 ports $ports
    }
    return [split [study::travel_deck $column tt deck.spice 5e-9] \n]
}

test travel-deck-1 {the probes are quoted, since ngspice reads a bare bracket as an index} -setup {
    set saved $study::table
    dict set study::table travel_cell cfg_column2
} -body {
    lsearch -inline -regexp [case_deck] {^wrdata }
} -cleanup {
    set study::table $saved
} -result {wrdata travel.txt v("xcol.fire[0]") v("xcol.fire[1]") v("head") v("tail")}

test travel-deck-2 {every latch starts HI under mc, with din LO} -setup {
    set saved $study::table
    dict set study::table travel_cell cfg_column2
} -body {
    set levels {}
    foreach line [case_deck] {
        if {![string match .nodeset* $line]} continue
        foreach item [lrange $line 1 end] {
            regexp {^v\((.*)\)=(.*)$} $item -> node level
            dict set levels $node $level
        }
    }
    lmap node {xcol.q[0] xcol.q_n[0] dout xcol.q_n[1] tail_n} {dict get $levels $node}
} -cleanup {
    set study::table $saved
} -result {1.8 0 1.8 0 1.80}

test travel-deck-3 {head fills through a switch that closes once and opens again} -setup {
    set saved $study::table
    dict set study::table travel_cell cfg_column2
} -body {
    set deck [case_deck]
    list [lsearch -inline -glob $deck {vfill *}] [lsearch -inline -glob $deck {sfill *}] \
        [lsearch -inline -glob $deck {vmc *}]
} -cleanup {
    set study::table $saved
} -result {{vfill fill 0 pwl(0 0 400p 0 420p 1.80 520p 1.80 540p 0)} {sfill vpwr head fill 0 fill_switch} {vmc mc 0 pwl(0 1.80 200p 1.80 220p 0)}}

test travel-deck-5 {a switch of 20 kohm that tail itself closes holds tail HI in place of the sink's keeper} -setup {
    set saved $study::table
    dict set study::table travel_cell cfg_column2
} -body {
    set deck [case_deck]
    list [lsearch -inline -glob $deck {ssink *}] [lsearch -inline -glob $deck {.model sink_keeper *}]
} -cleanup {
    set study::table $saved
} -result {{ssink vpwr tail tail 0 sink_keeper} {.model sink_keeper sw vt=0.9 vh=0.18 ron=20000 roff=1e12}}

test travel-deck-4 {a column without the tail_n port fails} -setup {
    set saved $study::table
    dict set study::table travel_cell cfg_column2
} -body {
    case_deck {head head_n tail din dout mc mc_n vpwr vgnd}
} -cleanup {
    set study::table $saved
} -returnCodes error -result {cfg_column2 has no port tail_n}

# Hand check of the extraction: the tiler's met2 and met3 of one net against
# the kit's area and fringe capacitance to substrate

# Area and perimeter of the union of some boxes
proc union {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside($i,$j) 0
            foreach box $boxes {
                lassign $box x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                    set inside($i,$j) 1
                    break
                }
            }
        }
    }

    # Count every cell edge that borders an empty cell or the outside
    set area 0.0
    set perimeter 0.0
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {!$inside($i,$j)} continue
            set width [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
            set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
            set area [expr {$area + $width * $height}]
            foreach {di dj side} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
                set key "[expr {$i + $di}],[expr {$j + $dj}]"
                if {![info exists inside($key)] || !$inside($key)} {
                    set perimeter [expr {$perimeter + $side}]
                }
            }
        }
    }
    return [list $area $perimeter]
}

# Nominal area and fringe capacitance of a metal to substrate from the
# kit's Magic extraction rules, aF per um2 and aF per um
proc kit_metal {plane} {
    set text [read_file [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set inside 0
    set nominal 0
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "extract"} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$line eq "end"} break
        if {[regexp {^variants\s+(\S+)} $line -> variants]} {
            set nominal [expr {"()" in [split $variants ,]}]
            continue
        }
        if {$nominal && [regexp {^default(areacap|perimeter)\s+\S+\s+(\S+)\s+([0-9.]+)$} $line -> kind name value]
                && $name eq $plane && ![dict exists $result $kind]} {
            dict set result $kind $value
        }
    }
    if {[dict size $result] != 2} {
        error "the kit's extraction rules give no nominal area and fringe capacitance of $plane"
    }
    return $result
}

test travel-union-1 {two overlapping boxes count their overlap once} -body {
    union {{0 0 2 1} {1 0 3 1}}
} -result {3.0 8.0}

test travel-union-2 {a box inside another adds nothing} -body {
    union {{0 0 4 2} {1 0.5 2 1.5}}
} -result {8.0 12.0}

test travel-kit-1 {the kit gives met2 and met3 their nominal capacitance to substrate} -body {
    list [kit_metal metal2] [kit_metal metal3]
} -result {{areacap 17.5 perimeter 37.76} {areacap 12.37 perimeter 40.99}}

# Ratio of a net's extracted wiring to its met2 and met3 to substrate
proc hand_ratio {net} {
    source [file join $::root tcl column.tcl]
    set plan [column::plan $::slice::table 18]
    set hand 0.0
    foreach plane {metal2 metal3} {
        set boxes {}
        foreach shape [dict get $plan shapes] {
            lassign $shape layer name
            if {$layer eq $plane && $name eq $net} {
                lappend boxes [lrange $shape 2 5]
            }
        }
        lassign [union $boxes] area perimeter
        set kit [kit_metal $plane]
        set share [expr {($area * [dict get $kit areacap] + $perimeter * [dict get $kit perimeter]) * 1e-3}]
        puts [format "  %s of %s: %d boxes, %.4f um2, %.3f um, %.3f fF" $plane $net [llength $boxes] \
            $area $perimeter $share]
        set hand [expr {$hand + $share}]
    }

    set fixture [read_file [file join $::testdir fixtures travel_wiring_tt.txt]]
    if {![regexp -line "^wiring_ff\\\[[string map {[ \\[ ] \\]} $net]\\\] = (\\S+)\$" $fixture -> extracted]} {
        error "the fixture has no wiring line of $net"
    }
    set ratio [expr {$extracted / $hand}]
    puts [format "  %s: extracted %.3f fF, hand %.3f fF, ratio %.2f" $net $extracted $hand $ratio]
    return [expr {$ratio >= 0.5 && $ratio <= 2.0 ? "within" : [format "ratio %.2f" $ratio]}]
}

test travel-hand-1 {the extracted wiring of w[9] lies within a factor of 2 of its met2 and met3 to substrate} -body {
    hand_ratio {w[9]}
} -result within

test travel-hand-2 {the extracted wiring of q[9] lies within a factor of 2 of its met2 and met3 to substrate} -body {
    hand_ratio {q[9]}
} -result within

cleanupTests
