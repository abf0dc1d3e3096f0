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


    # Hold gmin at 1e-15 S. At the default 1e-12 S the conductance across the
    # drain junction carries more current than a femtoamp off device, and even
    # here it still adds gmin times VDD (1.8 fA at tt) to every off figure.
    variable gmin 1e-15
    variable abstol 1e-18

    # Table of off leakage against W and L
    variable table_corners {tt ss ff_hot}
    variable parts {channel gidl junction gate}
    variable check_entry {pfet_01v8_hvt 0.42 0.15}

    # Compare the drain current with the sum of the model's parts within
    # 0.01 %. The smallest part of the check entry is near 0.1 % of its total
    # at tt, so a dropped part or a part of the wrong sign fails.
    variable part_tolerance 1e-4
}

# Look up one corner's conditions
proc ::leakage::corner_conditions {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner \"$corner\": the corner table holds [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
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

# Build the sweep deck for one corner, with the table points and the drain
# sweep check if given
proc ::leakage::deck {corner library lengths {points {}} {check_length {}}} {
    variable devices
    variable gmin
    variable abstol
    set conditions [corner_conditions $corner]
    set vdd [dict get $conditions vdd]

    set title [expr {[dict size $points] > 0 ? "against L and the W and L table" : "against L"}]
    set lines [list "* orderchain off and on current $title, corner $corner"]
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

    lassign [table_lines $corner $points] table_netlist table_control
    lappend lines {*}$table_netlist

    lappend lines "" ".control" "set num_threads=1" "set numdgt=8" "op"
    foreach device [dict keys $devices] {
        foreach length [dict get $lengths $device] {
            foreach kind {off on} {
                lappend lines "print i(v[probe_name $device $kind $length])"
            }
        }
    }
    lappend lines {*}$table_control

    # Sweep the drain of one off nfet after the operating point
    if {$check_length ne ""} {
        set name v[probe_name nfet_01v8 off $check_length]
        lappend lines "dc $name 0 $vdd [expr {$vdd / 36.0}]"
        lappend lines "meas dc sweep_end find i($name) at=$vdd"
        lappend lines "let check_current = -sweep_end"
        lappend lines "print check_current"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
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

# Key one table point as "W L" in um
proc ::leakage::point_key {width length} {
    foreach {name value} [list W $width L $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name = \"$value\" is not a size in um"
        }
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "$name = $value um is not on the 0.01 um grid of the off table"
        }
    }
    return [format "%.2f %.2f" $width $length]
}

# Name the probes of one table point
proc ::leakage::point_tag {device kind key} {
    variable devices
    lassign $key width length
    return "[dict get $devices $device prefix]${kind}_w[length_token $width]_l[length_token $length]"
}

# Name the terminal sources and model figures of one probe
proc ::leakage::point_names {device kind key} {
    variable devices
    set tag [point_tag $device $kind $key]
    if {$kind eq "on"} {
        return [list vd_$tag]
    }
    set model "@m.x$tag.m[dict get $devices $device subckt]"
    return [list vd_$tag vg_$tag vs_$tag vb_$tag \
        $model\[id\] $model\[igidl\] $model\[ibd\] $model\[igd\] $model\[igcd\]]
}

# Split the table points into those with a model bin and those without
proc ::leakage::binned_points {bins widths lengths} {
    set kept {}
    set dropped {}
    foreach width $widths {
        foreach length $lengths {
            set key [point_key $width $length]
            if {[has_bin $bins $length $width]} {
                lappend kept $key
            } else {
                lappend dropped $key
            }
        }
    }
    return [list $kept $dropped]
}

# Drain area and perimeter of one finger with a contacted drain
proc ::leakage::drain_geometry {width extent} {
    return [list \
        ad [format %.6g [expr {$width * $extent}]] \
        pd [format %.6g [expr {2 * ($width + $extent)}]]]
}

# Build the netlist and control lines of the table at one corner
proc ::leakage::table_lines {corner points} {
    variable devices
    set kinds [expr {$corner eq "tt" ? {off on} : {off}}]

    # Save the model figures during the analysis. Reading them afterwards
    # with let costs about a second per hundred devices.
    set netlist {}
    set control {}
    if {[dict size $points] > 0} {
        lappend netlist "" ".save all"
    }
    dict for {device geometry} $points {
        set subckt [dict get $devices $device subckt]
        set polarity [dict get $devices $device prefix]
        if {$polarity eq "n"} {
            set rail 0
            set supply vdd
        } else {
            set rail vdd
            set supply 0
        }
        lappend netlist "" "* $device off leakage against W and L"
        dict for {key sizes} $geometry {
            lassign $key width length
            set ad [dict get $sizes ad]
            set pd [dict get $sizes pd]
            set size "w=$width l=$length ad=$ad pd=$pd as=$ad ps=$pd"
            foreach kind $kinds {
                set tag [point_tag $device $kind $key]
                if {$kind eq "on"} {
                    lappend netlist "Vd_$tag d_$tag $supply 0"
                    lappend netlist "X$tag d_$tag $supply $rail $rail $subckt $size"
                    lappend control "print i(vd_$tag)"
                    continue
                }

                # Give every terminal of an off device its own source
                lappend netlist "Vd_$tag d_$tag $supply 0"
                foreach terminal {g s b} {
                    lappend netlist "V${terminal}_$tag ${terminal}_$tag $rail 0"
                }
                lappend netlist "X$tag d_$tag g_$tag s_$tag b_$tag $subckt $size"

                # Print the terminal currents and the model's parts
                set names [point_names $device off $key]
                set sources [lmap name [lrange $names 0 3] {string cat i( $name )}]
                set figures [lrange $names 4 end]
                lappend netlist ".save [join $figures { }]"
                lappend control "print [join $sources { }]" "print [join $figures { }]"
            }
        }
    }
    return [list $netlist $control]
}

# Turn one corner's table output into leakage in amperes
proc ::leakage::parse_table {text points corner} {
    variable devices
    set kinds [expr {$corner eq "tt" ? {off on} : {off}}]
    set names {}
    dict for {device geometry} $points {
        foreach key [dict keys $geometry] {
            foreach kind $kinds {
                lappend names {*}[point_names $device $kind $key]
            }
        }
    }
    set values [ngspice_values $text $names]

    set result {}
    dict for {device geometry} $points {
        set sign [dict get $devices $device sign]
        dict for {key sizes} $geometry {
            lassign [point_names $device off $key] drain gate source body id igidl ibd igd igcd
            set point "$device at W L = $key um, $corner"

            # Turn the n-channel frame of the model into leakage out of the
            # drain: id and igidl flow in at an n drain, ibd and igd out of it
            set total [expr {$sign * [dict get $values $drain]}]
            set entry [dict create \
                total $total \
                channel [dict get $values $id] \
                gidl [dict get $values $igidl] \
                junction [expr {0.0 - [dict get $values $ibd]}] \
                gate [expr {0.0 - ([dict get $values $igd] + [dict get $values $igcd])}]]
            if {$total <= 0} {
                error "$point: the drain source carries $total A, expected leakage into the device"
            }
            foreach part {channel junction} {
                if {[dict get $entry $part] <= 0} {
                    error "$point: the $part part is [dict get $entry $part] A, expected a positive leakage"
                }
            }
            foreach part {gidl gate} {
                if {[dict get $entry $part] < 0} {
                    error "$point: the $part part is [dict get $entry $part] A, expected none or a positive leakage"
                }
            }

            # Keep the other terminal currents as leakage out of the device
            dict set entry source [expr {-$sign * [dict get $values $source]}]
            dict set entry body [expr {-$sign * [dict get $values $body]}]
            dict set entry gate_terminal [expr {-$sign * [dict get $values $gate]}]

            if {$corner eq "tt"} {
                set on [expr {$sign * [dict get $values [point_names $device on $key]]}]
                if {$on <= 0} {
                    error "$point: the on current is $on A, expected a positive drain current"
                }
                dict set entry on $on
            }
            dict set entry ad [dict get $sizes ad]
            dict set entry pd [dict get $sizes pd]
            dict set result $device $key $entry
        }
    }
    return $result
}

# Compare the drain current of one entry with the sum of its parts
proc ::leakage::check_parts {entry {tolerance {}}} {
    variable parts
    variable part_tolerance
    if {$tolerance eq ""} {
        set tolerance $part_tolerance
    }
    foreach name [list total {*}$parts] {
        if {![dict exists $entry $name]} {
            error "the entry has no $name figure to compare"
        }
    }
    set sum 0.0
    foreach part $parts {
        set sum [expr {$sum + [dict get $entry $part]}]
    }
    set total [dict get $entry total]
    set difference [expr {abs($total - $sum) / $total}]
    if {$difference > $tolerance} {
        error [format "drain current %.6e A and the sum of its parts %.6e A differ by %.4f %%, more than %.4f %%" \
            $total $sum [expr {$difference * 100}] [expr {$tolerance * 100}]]
    }
    return [list $total $sum $difference]
}

# Sort point keys by W, then L
proc ::leakage::sort_keys {keys} {
    return [lsort -real -index 0 [lsort -real -index 1 $keys]]
}

# Format the off table as a Tcl file
proc ::leakage::format_off_table {table extents} {
    variable parts
    set lines [list \
        "# Generated by sizing/leakage.tcl, do not edit by hand" \
        "# Off leakage in A of one finger with a contacted drain, keyed by device type, corner and \"W L\" in um" \
        "# Drain extent e in um at each L: [join [lmap {length extent} $extents {format "%s %.4f" $length $extent}] {, }]" \
        "set off_table \{"]
    dict for {device corners} $table {
        lappend lines "    $device \{"
        dict for {corner entries} $corners {
            lappend lines "        $corner \{"
            foreach key [sort_keys [dict keys $entries]] {
                set entry [dict get $entries $key]
                set fields {}
                foreach name [list total {*}$parts] {
                    lappend fields $name [format %.5e [dict get $entry $name]]
                }
                if {[dict exists $entry on]} {
                    lappend fields on [format %.5e [dict get $entry on]]
                }
                lappend fields ad [dict get $entry ad] pd [dict get $entry pd]
                lappend lines "            {$key} {$fields}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}" ""
    return [join $lines \n]
}

# Read a generated off table
proc ::leakage::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Evaluate the file in a safe interpreter
    set reader [interp create -safe]
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "[file tail $path] does not evaluate: $message"
    }
    if {![$reader eval {info exists off_table}]} {
        interp delete $reader
        error "[file tail $path] sets no off_table"
    }
    set table [$reader eval {set off_table}]
    interp delete $reader
    if {[catch {dict size $table}]} {
        error "off_table in [file tail $path] is not a dict"
    }
    return $table
}

# Look up the entry of one point, never a neighbour
proc ::leakage::entry {table type corner width length} {
    if {![dict exists $table $type]} {
        error "the off table has no device type $type"
    }
    if {![dict exists $table $type $corner]} {
        error "the off table has no corner $corner for $type"
    }
    set key [point_key $width $length]
    if {![dict exists $table $type $corner $key]} {
        error "the off table has no entry for $type at W = [lindex $key 0] um, L = [lindex $key 1] um, $corner"
    }
    return [dict get $table $type $corner $key]
}

# List the widths and lengths of one device type
proc ::leakage::table_points {table type} {
    if {![dict exists $table $type]} {
        error "the off table has no device type $type"
    }
    set widths {}
    set lengths {}
    set first {}
    dict for {corner entries} [dict get $table $type] {
        set keys [lsort [dict keys $entries]]
        if {$first eq ""} {
            set first $keys
        } elseif {$keys ne $first} {
            error "$type has other points at $corner than at [lindex [dict keys [dict get $table $type]] 0]"
        }
        foreach key $keys {
            lassign $key width length
            if {$width ni $widths} {
                lappend widths $width
            }
            if {$length ni $lengths} {
                lappend lengths $length
            }
        }
    }
    return [list [lsort -real $widths] [lsort -real $lengths]]
}

# Format one part of one corner as a grid in pA, rows L and columns W
proc ::leakage::format_grid {table type corner part {scale 1e12} {unit pA}} {
    lassign [table_points $table $type] widths lengths
    set header [format %-8s "L \\ W"]
    foreach width $widths {
        append header [format %8s $width]
    }
    set lines [list "$type, $corner, $part ($unit)" $header]
    set least {}
    foreach length $lengths {
        set row [format %-8s $length]
        foreach width $widths {
            set key [format "%s %s" $width $length]
            if {![dict exists $table $type $corner $key $part]} {
                append row [format %8s -]
                continue
            }
            set value [dict get $table $type $corner $key $part]
            append row [format %8s [grid_figure [expr {$value * $scale}]]]
            if {$least eq "" || $value < [lindex $least 1]} {
                set least [list $key $value]
            }
        }
        lappend lines $row
    }
    if {$least ne ""} {
        lassign $least key value
        lassign $key width length
        lappend lines "least: W = $width um, L = $length um, [significant [expr {$value * $scale}]] $unit"
    }
    return [join $lines \n]
}

# Fit a figure into a grid column
proc ::leakage::grid_figure {value} {
    if {abs($value) >= 1e5} {
        return [format %.2e $value]
    }
    return [significant $value]
}

# Find the entries that leak far more than the median of their table
proc ::leakage::outliers {table type corner {factor 100}} {
    set totals [lsort -real [lmap entry [dict values [dict get $table $type $corner]] {dict get $entry total}]]
    set count [llength $totals]
    if {$count == 0} {
        error "$type has no entries at $corner"
    }
    set median [expr {($count % 2)
        ? [lindex $totals [expr {$count / 2}]]
        : ([lindex $totals [expr {$count / 2 - 1}]] + [lindex $totals [expr {$count / 2}]]) / 2.0}]
    set found {}
    foreach key [sort_keys [dict keys [dict get $table $type $corner]]] {
        set total [dict get $table $type $corner $key total]
        if {$total > $factor * $median} {
            lappend found $key $total
        }
    }
    return [list $median $found]
}
