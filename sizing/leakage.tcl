# Off current against channel length

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here leakage_lib.tcl]
source [file join [file dirname $here] tcl ngspice.tcl]

set sweep_lengths {0.15 0.16 0.17 0.18 0.20 0.22 0.25 0.30 0.35 0.40 0.50 0.60 0.80 1.00}
set sweep_width 1
set check_length 0.18
set check_limit 0.10
set usage "usage: tclsh sizing/leakage.tcl ?-corner tt|ss? ?-dir DIR? ?-check?"

# Collect the output of one run and check its log
proc finish_study {channel log} {
    set output [finish_ngspice $channel $log]
    if {[catch {ngspice_check $output} message]} {
        error "$message (see $log)"
    }
    return $output
}

proc main {argv} {
    global root sweep_lengths sweep_width check_length check_limit usage
    set started [clock milliseconds]

    # Read the options
    set corners {tt ss}
    set dir [file join $root build sizing]
    set check 0
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -corner {
                if {[llength $argv] == 0} {
                    error $usage
                }
                set argv [lassign $argv corner]
                if {$corner ni [dict keys $::leakage::corners]} {
                    error "unknown corner \"$corner\", expected tt or ss"
                }
                set corners [list $corner]
            }
            -dir {
                if {[llength $argv] == 0} {
                    error $usage
                }
                set argv [lassign $argv dir]
                set dir [file normalize $dir]
            }
            -check {
                set check 1
            }
            default {
                error "unknown option \"$option\"\n$usage"
            }
        }
    }
    if {$check && "tt" ni $corners} {
        error "-check compares against the tt sweep, so it needs the tt corner"
    }

    # Find the model library
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set library [file join $combined sky130.lib.spice]
    set models [file join $combined continuous models_fet.spice]
    foreach path [list $library $models] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }

    # Drop lengths the model has no bin for
    set channel [open $models r]
    set model_text [read $channel]
    close $channel
    set lengths {}
    dict for {device properties} $::leakage::devices {
        set bins [::leakage::model_bins $model_text [dict get $properties subckt]]
        set kept {}
        set dropped {}
        foreach length $sweep_lengths {
            if {[::leakage::has_bin $bins $length $sweep_width]} {
                lappend kept $length
            } else {
                lappend dropped $length
            }
        }
        if {[llength $dropped] > 0} {
            say "$device: dropped L = [join $dropped {, }] um, the model has no bin there at W = $sweep_width um"
        } else {
            say "$device: every L in the sweep has a model bin at W = $sweep_width um"
        }
        if {[llength $kept] == 0} {
            error "$device has no length left to simulate"
        }
        dict set lengths $device $kept
    }

    # Run ngspice from the build directory so that it reads the .spiceinit
    # written there, which selects the hsa compatibility mode the kit asks for
    file mkdir $dir
    cd $dir
    write_file .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"

    # Write one deck per corner and run the corners side by side
    set runs {}
    foreach corner $corners {
        set deck [file join $dir offcurrent_$corner.spice]
        write_file $deck [::leakage::deck $corner $library $lengths]
        say "corner $corner: wrote $deck, running ngspice"
        dict set runs $corner [start_ngspice $deck]
    }

    set table {}
    foreach corner $corners {
        set log [file join $dir offcurrent_$corner.log]
        if {[catch {finish_study [dict get $runs $corner] $log} output]} {
            error "corner $corner: $output"
        }
        if {[catch {::leakage::parse_sweep $output $lengths} result]} {
            error "corner $corner: $result (see $log)"
        }
        dict set table $corner $result
        say "corner $corner: done after [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    }

    # Report each corner
    foreach corner $corners {
        say ""
        say [::leakage::format_table $table $corner]
        set csv [file join $dir offcurrent_$corner.csv]
        write_file $csv [::leakage::format_csv $table $corner]
        say "wrote $csv"
    }

    # Choose the off length per device type
    say ""
    if {[llength $corners] < [llength $::leakage::choice_corners]} {
        say "chosen L needs corners [join $::leakage::choice_corners { and }], so sizing/lengths.tcl is left as it is"
    } else {
        say "rule: per device type, the L with the least off current summed over\
            [join $::leakage::choice_corners { and }], a tie going to the shorter L"
        set choices {}
        foreach device [dict keys $lengths] {
            set choice [::leakage::choose_length $table $device]
            dict set choices $device $choice
            lassign $choice length sum
            set figures {}
            foreach corner $::leakage::choice_corners {
                lappend figures "$corner [::leakage::significant [expr {[dict get $table $corner $device $length off] * 1e12}]] pA"
            }
            say "chosen L for $device: $length um ([join $figures {, }])"
        }
        set target [file join $root sizing lengths.tcl]
        write_file $target [::leakage::format_lengths $table $choices]
        say "wrote sizing/lengths.tcl"
    }

    # Cross-check one figure with a drain sweep
    if {$check} {
        say ""
        if {![dict exists $table tt nfet_01v8 $check_length]} {
            error "the tt sweep has no nfet_01v8 figure at L = $check_length um to check"
        }
        set deck [file join $dir offcurrent_check.spice]
        set log [file join $dir offcurrent_check.log]
        write_file $deck [::leakage::check_deck $library $check_length]
        say "check: wrote $deck, running ngspice"
        if {[catch {finish_study [start_ngspice $deck] $log} output]} {
            error "check: $output"
        }
        if {[catch {ngspice_values $output check_current} values]} {
            error "check: $values (see $log)"
        }
        set swept [dict get $values check_current]
        set operating [dict get $table tt nfet_01v8 $check_length off]
        set difference [expr {abs($swept - $operating) / $operating}]
        say "check: nfet_01v8 off current at L = $check_length um, tt"
        say [format "  op          %.4e A" $operating]
        say [format "  dc sweep    %.4e A" $swept]
        say [format "  difference  %.2f %%" [expr {$difference * 100}]]
        if {$difference > $check_limit} {
            error "check: op and dc sweep differ by more than [expr {$check_limit * 100}] %"
        }
        say "check: agrees within [expr {round($check_limit * 100)}] %"
    }

    say ""
    say "run time [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[catch {main $argv} message]} {
    puts stderr "leakage.tcl: $message"
    exit 1
}
