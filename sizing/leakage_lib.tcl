# Off-current study procedures

source [file join [file dirname [file dirname [file normalize [info script]]]] rules corners.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl ngspice.tcl]

namespace eval ::leakage {
    variable corners $::corners::table

    # Negate the n device readings. ngspice counts current into the positive
    # terminal of a source, and an n drain draws its current out of it.
    variable devices {
        nfet_01v8     {subckt sky130_fd_pr__nfet_01v8     prefix n sign -1}
        pfet_01v8_hvt {subckt sky130_fd_pr__pfet_01v8_hvt prefix p sign 1}
    }

    variable choice_corners {tt ss}
    variable tie_tolerance 1e-6

    # Hold gmin at 1e-15 S. At the default 1e-12 S the conductance across the
    # drain junction carries more current than a femtoamp off device, and even
    # here it still adds gmin times VDD (1.8 fA at tt) to every off figure.
    variable gmin 1e-15
    variable abstol 1e-18
}

# Name one probe
proc ::leakage::length_token {length} {
    if {abs($length * 100 - round($length * 100)) > 1e-6} {
        error "L = $length um is not on the 0.01 um grid of the probe names"
    }
    return [string map {. p} [format %.2f $length]]
}

proc ::leakage::probe_name {device kind length} {
    variable devices
    set prefix [dict get $devices $device prefix]
    return "$prefix${kind}_[length_token $length]"
}

# Read the length and width bins of one subcircuit
proc ::leakage::model_bins {text subckt} {
    set bins {}
    set inside 0
    set fields {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $subckt}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        # Start a model card, then gather its limits from continuation lines
        if {[regexp -nocase {^\.model\s} $line]} {
            set fields {}
            continue
        }
        if {![string match +* $line]} {
            continue
        }
        foreach {all key value} [regexp -all -inline -nocase \
                {\m(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)} $line] {
            dict set fields [string tolower $key] $value
        }
        if {[dict size $fields] == 4} {
            lappend bins [list \
                [expr {[dict get $fields lmin] * 1e6}] \
                [expr {[dict get $fields lmax] * 1e6}] \
                [expr {[dict get $fields wmin] * 1e6}] \
                [expr {[dict get $fields wmax] * 1e6}]]
            set fields {}
        }
    }
    if {[llength $bins] == 0} {
        error "no model bins found for $subckt"
    }
    return $bins
}

# Check that a bin covers one size in um
proc ::leakage::has_bin {bins length width} {
    set slack 1e-9
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$length >= $lmin * (1 - $slack) && $length <= $lmax * (1 + $slack)
                && $width >= $wmin * (1 - $slack) && $width <= $wmax * (1 + $slack)} {
            return 1
        }
    }
    return 0
}

# Build the sweep deck for one corner
proc ::leakage::deck {corner library lengths} {
    variable corners
    variable devices
    variable gmin
    variable abstol
    set conditions [dict get $corners $corner]
    set vdd [dict get $conditions vdd]

    set lines [list "* orderchain off and on current against L, corner $corner"]
    lappend lines ".lib \"$library\" [dict get $conditions process]"
    lappend lines ".option gmin=$gmin abstol=$abstol"
    lappend lines ".temp [dict get $conditions temp]"
    lappend lines "Vdd vdd 0 $vdd"

    foreach device [dict keys $devices] {
        set subckt [dict get $devices $device subckt]
        set polarity [dict get $devices $device prefix]
        lappend lines "" "* $device"
        foreach length [dict get $lengths $device] {
            foreach kind {off on} {
                set name [probe_name $device $kind $length]
                if {$polarity eq "n"} {
                    set gate [expr {$kind eq "off" ? "0" : "vdd"}]
                    set rest "$gate 0 0"
                    set drain_voltage $vdd
                } else {
                    set gate [expr {$kind eq "off" ? "vdd" : "0"}]
                    set rest "$gate vdd vdd"
                    set drain_voltage 0
                }
                lappend lines "V$name d$name 0 $drain_voltage"
                lappend lines "X$name d$name $rest $subckt w=1 l=$length"
            }
        }
    }

    lappend lines "" ".control" "set num_threads=1" "set numdgt=8" "op"
    foreach device [dict keys $devices] {
        foreach length [dict get $lengths $device] {
            foreach kind {off on} {
                lappend lines "print i(v[probe_name $device $kind $length])"
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Build the drain sweep deck for the cross-check
proc ::leakage::check_deck {library length} {
    variable corners
    variable gmin
    variable abstol
    set conditions [dict get $corners tt]
    set vdd [dict get $conditions vdd]
    set step [expr {$vdd / 36.0}]

    return [join [list \
        "* orderchain nfet off current by drain sweep, corner tt" \
        ".lib \"$library\" [dict get $conditions process]" \
        ".option gmin=$gmin abstol=$abstol" \
        ".temp [dict get $conditions temp]" \
        "Vcheck dcheck 0 $vdd" \
        "Xcheck dcheck 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=$length" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=8" \
        "dc Vcheck 0 $vdd $step" \
        "meas dc sweep_end find i(vcheck) at=$vdd" \
        "let check_current = -sweep_end" \
        "print check_current" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Turn one corner's output into drain currents
proc ::leakage::parse_sweep {text lengths} {
    variable devices
    set names {}
    foreach device [dict keys $lengths] {
        foreach length [dict get $lengths $device] {
            foreach kind {off on} {
                lappend names v[probe_name $device $kind $length]
            }
        }
    }
    set values [ngspice_values $text $names]

    set result {}
    foreach device [dict keys $lengths] {
        set sign [dict get $devices $device sign]
        foreach length [dict get $lengths $device] {
            foreach kind {off on} {
                set current [expr {$sign * [dict get $values v[probe_name $device $kind $length]]}]
                if {$current <= 0} {
                    error "$device $kind current at L = $length um is $current A, expected a positive drain current"
                }
                dict set result $device $length $kind $current
            }
        }
    }
    return $result
}

# Choose the length with the least summed off current
proc ::leakage::choose_length {table device {wanted {}}} {
    variable choice_corners
    variable tie_tolerance
    if {$wanted eq ""} {
        set wanted $choice_corners
    }

    set lengths {}
    foreach corner $wanted {
        if {![dict exists $table $corner]} {
            error "corner $corner is missing from the off-current data"
        }
        if {![dict exists $table $corner $device]} {
            error "$device is missing from the $corner off-current data"
        }
        set here [lsort -real [dict keys [dict get $table $corner $device]]]
        if {$lengths eq ""} {
            set lengths $here
        } elseif {$here ne $lengths} {
            error "$device has lengths {$here} at $corner but {$lengths} elsewhere"
        }
    }
    if {[llength $lengths] == 0} {
        error "$device has no lengths in the off-current data"
    }

    set sums {}
    foreach length $lengths {
        set sum 0.0
        foreach corner $wanted {
            set sum [expr {$sum + [dict get $table $corner $device $length off]}]
        }
        dict set sums $length $sum
    }
    set least [tcl::mathfunc::min {*}[dict values $sums]]

    # Treat near-equal sums as a tie and keep the shorter length
    foreach length $lengths {
        if {[dict get $sums $length] <= $least * (1 + $tie_tolerance)} {
            return [list $length [dict get $sums $length]]
        }
    }
    error "no length chosen for $device"
}

# Round to three significant figures
proc ::leakage::significant {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    set places [expr {$digits - 1 - $exponent}]
    set rounded [expr {round($value * 10.0 ** $places) / 10.0 ** $places}]
    if {$places <= 0} {
        return [format %.0f $rounded]
    }
    return [format %.*f $places $rounded]
}

# Format one corner as a table
proc ::leakage::format_table {table corner} {
    variable corners
    set conditions [dict get $corners $corner]
    set devices [dict keys [dict get $table $corner]]

    set lines [list "corner $corner: process [dict get $conditions process],\
        [dict get $conditions vdd] V, [dict get $conditions temp] C"]
    set header [format %-8s "L (um)"]
    foreach device $devices {
        append header [format "  %16s  %14s" "$device off pA" "on uA"]
    }
    lappend lines $header

    set lengths [lsort -real [dict keys [dict get $table $corner [lindex $devices 0]]]]
    foreach device [lrange $devices 1 end] {
        foreach length [dict keys [dict get $table $corner $device]] {
            if {$length ni $lengths} {
                lappend lengths $length
            }
        }
    }
    foreach length [lsort -real $lengths] {
        set row [format %-8s $length]
        foreach device $devices {
            if {[dict exists $table $corner $device $length]} {
                set off [significant [expr {[dict get $table $corner $device $length off] * 1e12}]]
                set on [significant [expr {[dict get $table $corner $device $length on] * 1e6}]]
            } else {
                set off -
                set on -
            }
            append row [format "  %16s  %14s" $off $on]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# Format one corner as CSV
proc ::leakage::format_csv {table corner} {
    set lines [list "device,l_um,off_A,on_A"]
    dict for {device rows} [dict get $table $corner] {
        foreach length [lsort -real [dict keys $rows]] {
            lappend lines [format "%s,%s,%.6e,%.6e" $device $length \
                [dict get $rows $length off] [dict get $rows $length on]]
        }
    }
    return "[join $lines \n]\n"
}

# Format the chosen lengths as a Tcl file
proc ::leakage::format_lengths {table choices} {
    variable choice_corners
    set lines [list \
        "# Generated by sizing/leakage.tcl, do not edit by hand" \
        "# Off length per device type is the L with the least off current summed over [join $choice_corners { and }]" \
        ""]
    dict for {device choice} $choices {
        lassign $choice length sum
        set figures {}
        foreach corner $choice_corners {
            lappend figures "$corner [format %.4e [dict get $table $corner $device $length off]] A"
        }
        lappend lines "# $device off current at L = $length um: [join $figures {, }], sum [format %.4e $sum] A"
        lappend lines "set off_length($device) $length"
        lappend lines ""
    }
    return [join $lines \n]
}
