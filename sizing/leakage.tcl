# Off current against W and L

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here size_lib.tcl]
source [file join $here leakage_lib.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root rules slice.tcl]

set sweep_lengths {0.15 0.16 0.17 0.18 0.20 0.22 0.25 0.30 0.35 0.40 0.50 0.60 0.80 1.00}
set sweep_width 1
set table_widths {0.42 0.50 0.55 0.60 0.65 0.70 0.75 0.84 0.90 1.00}
set table_lengths {0.15 0.16 0.17 0.18 0.20 0.22 0.25 0.30 0.35 0.40 0.50}
set check_length 0.18
set check_limit 0.10
set usage "usage: tclsh sizing/leakage.tcl ?-corner NAME? ?-dir DIR? ?-check?"

# Collect the output of one run and check its log
proc finish_study {channel log} {
    set output [finish_ngspice $channel $log]
    if {[catch {ngspice_check $output} message]} {
        error "$message (see $log)"
    }
    return $output
}

# List the wanted corners that did not run
proc absent {wanted corners} {
    set missing {}
    foreach corner $wanted {
        if {$corner ni $corners} {
            lappend missing $corner
        }
    }
    return $missing
}

proc main {argv} {
    global root sweep_lengths sweep_width table_widths table_lengths check_length check_limit usage
    set started [clock milliseconds]

    # Read the options
    set corners $::leakage::table_corners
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
                ::leakage::corner_conditions $corner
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

    # Drop table points the model has no bin for
    set points {}
    set extents {}
    foreach length $table_lengths {
        set extent [::sizing::drain_extent $::slice::table $length]
        if {$extent <= 0} {
            error "the drain extent at L = $length um is $extent um, expected a positive length"
        }
        dict set extents [format %.2f $length] $extent
    }
    dict for {device properties} $::leakage::devices {
        set bins [::leakage::model_bins $model_text [dict get $properties subckt]]
        lassign [::leakage::binned_points $bins $table_widths $table_lengths] kept dropped
        if {[llength $dropped] > 0} {
            say "$device: dropped [llength $dropped] table points without a model bin (W L in um):\
                [join [lmap key $dropped {string cat "($key)"}] { }]"
        } else {
            say "$device: every table point of [llength $table_widths] W by [llength $table_lengths] L has a model bin"
        }
        if {[llength $kept] == 0} {
            error "$device has no table point left to simulate"
        }
        foreach key $kept {
            lassign $key width length
            dict set points $device $key [::leakage::drain_geometry $width [dict get $extents $length]]
        }
    }
    say "drain extent e from the slice rule table, ad = W e and pd = 2 (W + e), the same for as and ps"
    say "  L (um)  [join [lmap length [dict keys $extents] {format %6s $length}] {}]"
    say "  e (um)  [join [lmap extent [dict values $extents] {format %6.3f $extent}] {}]"

    # Run ngspice from the build directory so that it reads the .spiceinit
    # written there, which selects the hsa compatibility mode the kit asks for
    file mkdir $dir
    cd $dir
    write_file .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"

    # Write one deck per corner and run the corners side by side. The drain
    # sweep of the check runs at the end of the tt session to load the models
    # once per corner.
    if {$check && $check_length ni [dict get $lengths nfet_01v8]} {
        error "the sweep has no nfet_01v8 length of $check_length um to check"
    }
    set runs {}
    foreach corner $corners {
        set deck [file join $dir offcurrent_$corner.spice]
        set swept [expr {$check && $corner eq "tt" ? $check_length : ""}]
        write_file $deck [::leakage::deck $corner $library $lengths $points $swept]
        say "corner $corner: wrote $deck, running ngspice"
        dict set runs $corner [start_ngspice $deck]
    }

    # Collect the sweep and the table of every corner
    set table {}
    set off_table {}
    set outputs {}
    foreach corner $corners {
        set log [file join $dir offcurrent_$corner.log]
        if {[catch {finish_study [dict get $runs $corner] $log} output]} {
            error "corner $corner: $output"
        }
        dict set outputs $corner $output
        if {[catch {::leakage::parse_sweep $output $lengths} result]} {
            error "corner $corner: $result (see $log)"
        }
        dict set table $corner $result
        if {[catch {::leakage::parse_table $output $points $corner} result]} {
            error "corner $corner: $result (see $log)"
        }
        dict for {device entries} $result {
            dict set off_table $device $corner $entries
        }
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

    # Report the table of every type and corner
    foreach device [dict keys $off_table] {
        foreach corner $corners {
            say ""
            say [::leakage::format_grid $off_table $device $corner total]
            lassign [::leakage::outliers $off_table $device $corner] median found
            foreach {key total} $found {
                lassign $key width length
                say "outlier: W = $width um, L = $length um leaks [format %.3g [expr {$total * 1e12}]] pA,\
                    more than 100 times the median of this table ([::leakage::significant [expr {$median * 1e12}]] pA)"
            }
            if {$corner ne "tt"} {
                continue
            }
            foreach part {gidl junction} {
                say ""
                say [::leakage::format_grid $off_table $device $corner $part]
            }
            set floor [expr {$::leakage::gmin * [dict get [::leakage::corner_conditions tt] vdd] * 1e12}]
            say "the junction part includes gmin x VDD = [::leakage::significant $floor] pA of simulator conductance"
            say ""
            say [::leakage::format_grid $off_table $device $corner on 1e6 uA]
        }
    }

    # Compare the drain current with the sum of the model's parts
    lassign $::leakage::check_entry entry_device entry_width entry_length
    say ""
    say "parts: drain source current against channel + gidl + junction + gate of the model,\
        $entry_device at W = $entry_width um, L = $entry_length um,\
        tolerance [expr {$::leakage::part_tolerance * 100}] %"
    foreach corner $corners {
        set entry [::leakage::entry $off_table $entry_device $corner $entry_width $entry_length]
        if {[catch {::leakage::check_parts $entry} result]} {
            error "parts at $corner: $result"
        }
        lassign $result total sum difference
        say [format "  %-7s drain source %.6e A, sum of parts %.6e A, difference %.5f %%" \
            $corner $total $sum [expr {$difference * 100}]]
        say [format "  %-7s source %.6e A against channel %.6e A, body %.6e A against gidl + junction %.6e A" \
            "" [dict get $entry source] [dict get $entry channel] [dict get $entry body] \
            [expr {[dict get $entry gidl] + [dict get $entry junction]}]]
    }
    say "parts: agree within [expr {$::leakage::part_tolerance * 100}] % at [join $corners {, }]"

    # Write the off table when every table corner ran
    set missing [absent $::leakage::table_corners $corners]
    if {[llength $missing] > 0} {
        say "the off table needs corners [join $::leakage::table_corners {, }], so sizing/off_table.tcl is left as it is"
    } else {
        write_file [file join $root sizing off_table.tcl] [::leakage::format_off_table $off_table $extents]
        say "wrote sizing/off_table.tcl"
    }

    # Cross-check one figure with a drain sweep
    if {$check} {
        say ""
        set log [file join $dir offcurrent_tt.log]
        if {[catch {ngspice_values [dict get $outputs tt] check_current} values]} {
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
