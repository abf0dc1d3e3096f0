# sb_pass bench post script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
set casedir [file join $testdir cases bench_post]
source [file join $root benches sb_pass_post.tcl]

# The small Liberty holds the A to B rise, 100 ps, and its slew, 20 ps
set small {
    a_to_b_rise_ps       {B A combinational cell_rise}
    a_to_b_rise_slew_ps  {B A combinational rise_transition}
}

proc read_case {name} {
    return [read_file [file join $::casedir $name]]
}

# Summary of one printed case against a case Liberty, rounded to 0.001
proc judged {printed {liberty small.lib}} {
    lassign [bench_post::compare [read_case $printed] [read_case $liberty] $::small] rows summary
    return [dict map {key value} $summary {format %.3f $value}]
}

# Limits
test bench-post-share-1 {a figure just inside 5% of its entry and more than 2 ps off stays at or below 5} -body {
    judged inside_share.txt
} -result {percent 4.998 ps 4.760 beyond 4.998}

test bench-post-share-2 {a figure just past 5% of its entry and more than 2 ps off goes above 5} -body {
    judged past_share.txt
} -result {percent 5.009 ps 4.770 beyond 5.009}

test bench-post-floor-1 {a figure just inside 2 ps of its entry counts as agreeing, however large its percent} -body {
    judged inside_floor.txt
} -result {percent 9.050 ps 1.990 beyond 0.000}

test bench-post-floor-2 {a figure just past 2 ps and 5% off its entry gives its percent} -body {
    judged past_floor.txt
} -result {percent 9.132 ps 2.010 beyond 9.132}

# Largest difference
test bench-post-largest-1 {the larger difference is taken when its figure comes first} -body {
    judged larger_first.txt
} -result {percent 5.660 ps 6.000 beyond 5.660}

test bench-post-largest-2 {the larger difference is taken when its figure comes second} -body {
    judged larger_second.txt
} -result {percent 13.043 ps 3.000 beyond 13.043}

test bench-post-rows-1 {each row holds the figure, the entry in ps and both differences} -body {
    lassign [bench_post::compare [read_case larger_first.txt] [read_case small.lib] $::small] rows
    lmap row $rows {
        list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.3f $value}]
    }
} -result {{a_to_b_rise_ps 106.000 100.000 6.000 5.660} {a_to_b_rise_slew_ps 20.500 20.000 0.500 2.439}}

# Missing and garbled input
test bench-post-missing-1 {a measure that found no edge reads 1 us and fails the bound} -body {
    expr {[dict get [judged missing_measure.txt] beyond] > 5}
} -result 1

test bench-post-missing-2 {a missing table entry fails} -body {
    judged inside_share.txt no_slew_table.lib
} -returnCodes error -result {a_to_b_rise_slew_ps: the combinational timing of B from A has no rise_transition table}

test bench-post-missing-3 {a missing figure fails} -body {
    judged no_slew.txt
} -returnCodes error -result {the deck printed no a_to_b_rise_slew_ps}

test bench-post-garbled-1 {a figure line that is not name = number fails} -body {
    judged garbled.txt
} -returnCodes error -result {line 6 names a_to_b_rise_slew_ps but does not read "a_to_b_rise_slew_ps = number": a_to_b_rise_slew_ps = 2.0e+0l}

test bench-post-grid-1 {a grid without the bench's load fails} -body {
    set text [string map {0.005 0.006} [read_case small.lib]]
    bench_post::compare [read_case inside_share.txt] $text $::small
} -returnCodes error -result {index_2 of delay_template holds no 0.005}

test bench-post-script-1 {the script exits 1 with its reason on a garbled output} -setup {
    set dir [file join $root build tests bench_post]
    file mkdir $dir
    file copy -force [file join $casedir garbled.txt] [file join $dir run.log]
} -body {
    set code [catch {exec env SIGNOFF_DIR=$dir SIGNOFF_CORNER=tt \
        [info nameofexecutable] [file join $root benches sb_pass_post.tcl]} message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [split $message \n] 0]
} -result {1 CHILDSTATUS {sb_pass post: line 6 names a_to_b_rise_slew_ps but does not read "a_to_b_rise_slew_ps = number": a_to_b_rise_slew_ps = 2.0e+0l}}

# The power Liberty holds the EN capacitance, 4 fF, the leakage of
# !EN&EN_N&!A&!B, 0.01 nW, and the A to B rise and fall, -10 and 2 fJ
set power_ratios {
    en_capacitance_ff     {capacitance EN}
    leakage_en0_a0_b0_nw  {leakage !EN&EN_N&!A&!B}
}
set power_energies {
    a_to_b_rise_energy_fj  {B A rise_power}
    a_to_b_fall_energy_fj  {B A fall_power}
}

# Deck output with the four figures of the power Liberty
proc power_printed {capacitance leakage rise fall} {
    return [join [list "No. of Data Rows : 182" \
        "en_charge_rise      =  6.643855e-15 from=  2.000000e-10 to=  4.500000e-10" \
        "en_capacitance_ff = $capacitance" \
        "a_to_b_rise_energy_fj = $rise" \
        "a_to_b_fall_energy_fj = $fall" \
        "No. of Data Rows : 1" \
        "leakage_en0_a0_b0_nw = $leakage"] \n]
}

# Power summary of deck output against a case Liberty, rounded to 0.0001
proc power_judged {text {liberty power.lib}} {
    lassign [bench_post::compare_power $text [read_case $liberty] $::power_ratios $::power_energies] \
        ratio_rows energy_rows summary
    return [dict map {key value} $summary {format %.4f $value}]
}

# Ratio limit
test bench-post-ratio-1 {a capacitance just inside 1.35 times its Liberty figure stays at or below 1.35} -body {
    power_judged [power_printed 5.39 0.01 -10 2]
} -result {ratio 1.3475 energy_fj 0.0000}

test bench-post-ratio-2 {a capacitance just past 1.35 times its Liberty figure goes above 1.35} -body {
    power_judged [power_printed 5.41 0.01 -10 2]
} -result {ratio 1.3525 energy_fj 0.0000}

test bench-post-ratio-3 {a capacitance just inside 1.35 times below its Liberty figure stays at or below 1.35} -body {
    power_judged [power_printed 2.97 0.01 -10 2]
} -result {ratio 1.3468 energy_fj 0.0000}

test bench-post-ratio-4 {a capacitance just past 1.35 times below its Liberty figure goes above 1.35} -body {
    power_judged [power_printed 2.95 0.01 -10 2]
} -result {ratio 1.3559 energy_fj 0.0000}

test bench-post-ratio-5 {a leakage just inside 1.35 times its Liberty figure stays at or below 1.35} -body {
    power_judged [power_printed 4 0.01349 -10 2]
} -result {ratio 1.3490 energy_fj 0.0000}

test bench-post-ratio-6 {a leakage just past 1.35 times below its Liberty figure goes above 1.35} -body {
    power_judged [power_printed 4 0.0074 -10 2]
} -result {ratio 1.3514 energy_fj 0.0000}

# Energy limit
test bench-post-energy-1 {an energy just inside 10% of the bench figure counts as agreeing} -body {
    power_judged [power_printed 4 0.01 -11.1 2]
} -result {ratio 1.0000 energy_fj 0.0000}

test bench-post-energy-2 {an energy just past 10% of the bench figure gives the difference beyond it} -body {
    power_judged [power_printed 4 0.01 -11.2 2]
} -result {ratio 1.0000 energy_fj 0.0800}

test bench-post-energy-3 {an energy just past 10% of a bench figure below its entry gives the difference beyond it} -body {
    power_judged [power_printed 4 0.01 -9.08 2]
} -result {ratio 1.0000 energy_fj 0.0120}

test bench-post-energy-4 {an energy just inside 0.5 fJ of its entry counts as agreeing, however large its share} -body {
    power_judged [power_printed 4 0.01 -10 2.49]
} -result {ratio 1.0000 energy_fj 0.0000}

test bench-post-energy-5 {an energy just past 0.5 fJ and 10% off its entry gives the difference beyond 0.5 fJ} -body {
    power_judged [power_printed 4 0.01 -10 2.51]
} -result {ratio 1.0000 energy_fj 0.0100}

# Largest ratio and energy difference
test bench-post-power-largest-1 {the larger ratio is taken when its figure comes first} -body {
    power_judged [power_printed 5.2 0.0115 -10 2]
} -result {ratio 1.3000 energy_fj 0.0000}

test bench-post-power-largest-2 {the larger ratio is taken when its figure comes second} -body {
    power_judged [power_printed 4.6 0.0125 -10 2]
} -result {ratio 1.2500 energy_fj 0.0000}

test bench-post-power-largest-3 {the larger energy difference is taken when its figure comes first} -body {
    power_judged [power_printed 4 0.01 -12 2.6]
} -result {ratio 1.0000 energy_fj 0.8000}

test bench-post-power-largest-4 {the larger energy difference is taken when its figure comes second} -body {
    power_judged [power_printed 4 0.01 -11.2 3]
} -result {ratio 1.0000 energy_fj 0.5000}

test bench-post-power-rows-1 {each row holds the figure, its Liberty figure and the ratio or the differences} -body {
    lassign [bench_post::compare_power [power_printed 5.2 0.0115 -12 2.6] [read_case power.lib] \
        $::power_ratios $::power_energies] ratio_rows energy_rows
    lmap row [concat $ratio_rows $energy_rows] {
        list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.4f $value}]
    }
} -result [list {en_capacitance_ff 5.2000 4.0000 1.3000} {leakage_en0_a0_b0_nw 0.0115 0.0100 1.1500} \
    {a_to_b_rise_energy_fj -12.0000 -10.0000 2.0000 1.2000 0.8000} \
    {a_to_b_fall_energy_fj 2.6000 2.0000 0.6000 0.5000 0.1000}]

# Missing and garbled power input
test bench-post-power-missing-1 {charges that no measure found read 1 C and fail both bounds} -body {
    set summary [power_judged [read_case power_missing_measure.txt]]
    list [expr {[dict get $summary ratio] > 1.35}] [expr {[dict get $summary energy_fj] > 0}]
} -result {1 1}

test bench-post-power-missing-2 {a missing leakage figure fails} -body {
    power_judged [read_case power_no_leakage.txt]
} -returnCodes error -result {the deck printed no leakage_en0_a0_b0_nw}

test bench-post-power-missing-3 {a leakage state that the Liberty lacks fails} -body {
    set text [string map {{"!EN&EN_N&!A&!B"} {"!EN&EN_N&!A&B"}} [read_case power.lib]]
    bench_post::compare_power [power_printed 4 0.01 -10 2] $text $::power_ratios $::power_energies
} -returnCodes error -result {leakage_en0_a0_b0_nw: the Liberty has 0 leakage states !EN&EN_N&!A&!B, not one}

test bench-post-power-missing-4 {a pin without its capacitance fails} -body {
    set text [string map {{capacitance : 0.004;} {}} [read_case power.lib]]
    bench_post::compare_power [power_printed 4 0.01 -10 2] $text $::power_ratios $::power_energies
} -returnCodes error -result {pin EN has no capacitance}

test bench-post-power-missing-5 {a missing energy table fails} -body {
    set text [string map {fall_power other_power} [read_case power.lib]]
    bench_post::compare_power [power_printed 4 0.01 -10 2] $text $::power_ratios $::power_energies
} -returnCodes error -result {a_to_b_fall_energy_fj: the internal_power of B from A has no fall_power table}

test bench-post-power-missing-6 {an energy grid without the bench's slew fails} -body {
    set text [string map {{"0.01, 0.04"} {"0.01, 0.05"}} [read_case power.lib]]
    bench_post::compare_power [power_printed 4 0.01 -10 2] $text $::power_ratios $::power_energies
} -returnCodes error -result {index_1 of energy_template holds no 0.04}

test bench-post-power-garbled-1 {an energy line that is not name = number fails} -body {
    power_judged [read_case power_garbled.txt]
} -returnCodes error -result {line 5 names a_to_b_fall_energy_fj but does not read "a_to_b_fall_energy_fj = number": a_to_b_fall_energy_fj = 2.000000e+00 fJ}

test bench-post-power-garbled-2 {a leakage that is not positive has no ratio and fails} -body {
    power_judged [power_printed 4 -1e-05 -10 2]
} -returnCodes error -result {leakage_en0_a0_b0_nw is -1e-05 in the bench and 0.01 in the Liberty, so it has no ratio}

test bench-post-power-unit-1 {a Liberty whose leakage unit is not 1nW fails} -body {
    set text [string map {1nW 1pW} [read_case power.lib]]
    bench_post::compare_power [power_printed 4 0.01 -10 2] $text $::power_ratios $::power_energies
} -returnCodes error -result {the Liberty's leakage_power_unit is "1pW", not 1nW}

# Committed Liberty
test bench-post-liberty-1 {every figure of the bench has its entry in both committed Liberty files} -body {
    lmap corner {tt ss} {
        dict size [bench_post::table_values [read_file [file join $root lib orderchain_$corner.lib]] \
            $bench_post::figures]
    }
} -result {24 24}

test bench-post-liberty-2 {every capacitance, leakage state and energy of the bench has its figure in both committed Liberty files} -body {
    lmap corner {tt ss} {
        dict size [bench_post::power_values [read_file [file join $root lib orderchain_$corner.lib]] \
            $bench_post::ratio_figures $bench_post::energy_figures]
    }
} -result {12 12}

cleanupTests
