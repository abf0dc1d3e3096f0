# Off-current study tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set testdir [file dirname [file normalize [info script]]]
set casedir [file join $testdir cases leakage]
source [file join $testdir .. sizing leakage_lib.tcl]

proc read_case {name} {
    set channel [open [file join $::casedir $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Build a table of off currents from corner, device and length triples
proc off_table {args} {
    set table {}
    foreach {corner device length current} $args {
        dict set table $corner $device $length off $current
        dict set table $corner $device $length on 1e-4
    }
    return $table
}

set sweep {nfet_01v8 {0.18 0.25} pfet_01v8_hvt {0.18 0.25}}

# Parsing
test leakage-parse-1 {well-formed output gives signed drain currents} -body {
    set result [leakage::parse_sweep [read_case ngspice_ok.txt] $sweep]
    lmap path {{nfet_01v8 0.18 off} {nfet_01v8 0.25 on} {pfet_01v8_hvt 0.18 off} {pfet_01v8_hvt 0.25 on}} {
        format %.8e [dict get $result {*}$path]
    }
} -result {2.10213790e-14 3.35395750e-04 3.41471472e-13 7.91691906e-05}

test leakage-parse-2 {every probe of the sweep is read} -body {
    set result [leakage::parse_sweep [read_case ngspice_ok.txt] $sweep]
    set count 0
    dict for {device rows} $result {
        dict for {length currents} $rows {
            incr count [dict size $currents]
        }
    }
    set count
} -result 8

test leakage-parse-3 {missing device line raises an error} -body {
    leakage::parse_sweep [read_case ngspice_missing.txt] $sweep
} -returnCodes error -result {ngspice output has no line for vnon_0p25}

test leakage-parse-4 {garbled number raises an error} -body {
    leakage::parse_sweep [read_case ngspice_garbled.txt] $sweep
} -returnCodes error -match glob -result {*non-numeric value for vpoff_0p25*}

test leakage-parse-5 {empty output raises an error} -body {
    leakage::parse_sweep "" $sweep
} -returnCodes error -result {ngspice output is empty}

test leakage-parse-6 {ngspice error log raises an error} -body {
    leakage::parse_sweep [read_case ngspice_error.txt] $sweep
} -returnCodes error -match glob -result {ngspice reported a failure: Error on line 770*}

test leakage-parse-7 {a device absent from the sweep output raises an error} -body {
    leakage::parse_sweep [read_case ngspice_ok.txt] \
        {nfet_01v8 {0.18 0.25 0.30} pfet_01v8_hvt {0.18 0.25}}
} -returnCodes error -result {ngspice output has no line for vnoff_0p30, vnon_0p30}

test leakage-parse-8 {repeated line raises an error} -body {
    set text [read_case ngspice_ok.txt]
    append text "i(vnoff_0p18) = -2.1021379e-14\n"
    leakage::parse_sweep $text $sweep
} -returnCodes error -result {ngspice printed vnoff_0p18 more than once}

test leakage-parse-9 {not-a-number value raises an error} -body {
    ngspice_values "i(vnoff_0p18) = nan\n" vnoff_0p18
} -returnCodes error -match glob -result {*non-numeric value for vnoff_0p18*}

test leakage-parse-10 {current of the wrong sign raises an error} -body {
    set text [string map {"i(vnoff_0p18) = -2.1021379e-14" "i(vnoff_0p18) = 2.1021379e-14"} \
        [read_case ngspice_ok.txt]]
    leakage::parse_sweep $text $sweep
} -returnCodes error -match glob -result {nfet_01v8 off current at L = 0.18 um is -2.1021379e-14 A*}

# Model bins
test leakage-bins-1 {bins are read for one subcircuit in um} -body {
    leakage::model_bins [read_case models_bins.txt] sky130_fd_pr__nfet_01v8
} -result {{0.18 0.25 1.0 3.0} {0.15 0.18 1.0 3.0}}

test leakage-bins-2 {lengths outside every bin are found} -body {
    set bins [leakage::model_bins [read_case models_bins.txt] sky130_fd_pr__pfet_01v8_hvt]
    list [leakage::has_bin $bins 0.18 1] [leakage::has_bin $bins 1.00 1] [leakage::has_bin $bins 2.00 1]
} -result {0 1 1}

test leakage-bins-3 {unknown subcircuit raises an error} -body {
    leakage::model_bins [read_case models_bins.txt] sky130_fd_pr__nfet_01v8_lvt
} -returnCodes error -result {no model bins found for sky130_fd_pr__nfet_01v8_lvt}

# Choosing
test leakage-choose-1 {least sum listed first is chosen} -body {
    set table [off_table \
        tt nfet_01v8 0.15 1e-14 tt nfet_01v8 0.18 3e-14 tt nfet_01v8 0.25 5e-14 \
        ss nfet_01v8 0.15 2e-13 ss nfet_01v8 0.18 4e-13 ss nfet_01v8 0.25 6e-13]
    lindex [leakage::choose_length $table nfet_01v8] 0
} -result 0.15

test leakage-choose-2 {least sum listed last is chosen} -body {
    set table [off_table \
        tt nfet_01v8 0.15 5e-14 tt nfet_01v8 0.18 3e-14 tt nfet_01v8 0.25 1e-14 \
        ss nfet_01v8 0.15 6e-13 ss nfet_01v8 0.18 4e-13 ss nfet_01v8 0.25 2e-13]
    lindex [leakage::choose_length $table nfet_01v8] 0
} -result 0.25

test leakage-choose-3 {sum over corners decides, not tt alone} -body {
    set table [off_table \
        tt pfet_01v8_hvt 0.18 1e-14 tt pfet_01v8_hvt 0.25 2e-14 \
        ss pfet_01v8_hvt 0.18 9e-13 ss pfet_01v8_hvt 0.25 1e-13]
    lassign [leakage::choose_length $table pfet_01v8_hvt] length sum
    list $length [format %.3e $sum]
} -result {0.25 1.200e-13}

test leakage-choose-4 {exact tie goes to the shorter length} -body {
    set table [off_table \
        tt nfet_01v8 0.30 1e-14 tt nfet_01v8 0.20 1e-14 tt nfet_01v8 0.25 3e-14 \
        ss nfet_01v8 0.30 2e-13 ss nfet_01v8 0.20 2e-13 ss nfet_01v8 0.25 2e-13]
    lindex [leakage::choose_length $table nfet_01v8] 0
} -result 0.20

test leakage-choose-5 {sums within one part in a million tie} -body {
    set table [off_table \
        tt nfet_01v8 0.18 1.0000005e-13 tt nfet_01v8 0.25 1.0e-13 \
        ss nfet_01v8 0.18 0.0 ss nfet_01v8 0.25 0.0]
    lindex [leakage::choose_length $table nfet_01v8] 0
} -result 0.18

test leakage-choose-6 {sums further apart do not tie} -body {
    set table [off_table \
        tt nfet_01v8 0.18 1.00001e-13 tt nfet_01v8 0.25 1.0e-13 \
        ss nfet_01v8 0.18 0.0 ss nfet_01v8 0.25 0.0]
    lindex [leakage::choose_length $table nfet_01v8] 0
} -result 0.25

test leakage-choose-7 {missing corner raises an error} -body {
    set table [off_table tt nfet_01v8 0.18 1e-14 tt nfet_01v8 0.25 2e-14]
    leakage::choose_length $table nfet_01v8
} -returnCodes error -result {corner ss is missing from the off-current data}

test leakage-choose-8 {device missing from one corner raises an error} -body {
    set table [off_table tt nfet_01v8 0.18 1e-14 ss pfet_01v8_hvt 0.18 2e-14]
    leakage::choose_length $table nfet_01v8
} -returnCodes error -result {nfet_01v8 is missing from the ss off-current data}

test leakage-choose-9 {length missing from one corner raises an error} -body {
    set table [off_table \
        tt nfet_01v8 0.18 1e-14 tt nfet_01v8 0.25 2e-14 \
        ss nfet_01v8 0.18 3e-13]
    leakage::choose_length $table nfet_01v8
} -returnCodes error -match glob -result {nfet_01v8 has lengths *}

# Formatting
test leakage-format-1 {three significant figures} -body {
    lmap value {0.021021379 0.4443 1.98 477.0 1923.0 0.1} {leakage::significant $value}
} -result {0.0210 0.444 1.98 477 1920 0.100}

test leakage-format-2 {generated lengths file names its generator} -body {
    set table [off_table \
        tt nfet_01v8 0.18 2e-14 ss nfet_01v8 0.18 6e-13]
    set text [leakage::format_lengths $table [dict create nfet_01v8 {0.18 6.2e-13}]]
    list [string match "# Generated by sizing/leakage.tcl*" [lindex [split $text \n] 0]] \
        [regexp -line {^set off_length\(nfet_01v8\) 0.18$} $text]
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
