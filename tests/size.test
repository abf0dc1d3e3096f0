# Sizing arithmetic tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set casedir [file join $root tests cases size]
source [file join $root sizing size_lib.tcl]

proc read_case {name} {
    return [read_file [file join $::casedir $name]]
}

set run_lengths {nfet_01v8 {0.15 0.17} pfet_01v8_hvt {0.15 0.25}}

# Hand figures: Cg 1.25 and 1.0 fF/um at L = 0.15 um, on current 350 and
# 100 uA/um there (drive ratio 3.5), step-up 3
set hand_measured {
    gate  {nfet_01v8 {0.15 1.25 0.18 1.4} pfet_01v8_hvt {0.15 1.0 0.18 1.2}}
    drain {nfet_01v8 {0.15 {0.42 0.4 1.00 0.9} 0.18 {0.42 0.38 1.00 0.86}}}
}

# Hand off table: on current proportional to W, leakage in pA per um of W
# (nfet 2 and 0.2 at tt, 20 and 4 at ss; pfet 10 and 1 at tt, 5 and 2 at ss),
# none of it in the drain junction
proc hand_table {} {
    set table {}
    foreach {type widths per_um} {
        nfet_01v8     {0.42 0.65 1.00} {0.15 {350 2 20 100} 0.18 {300 0.2 4 50}}
        pfet_01v8_hvt {0.42 0.84 1.00} {0.15 {100 10 5 50} 0.18 {80 1 2 20}}
    } {
        foreach width $widths {
            dict for {length figures} $per_um {
                lassign $figures on tt ss ff_hot
                set key [format "%.2f %.2f" $width $length]
                dict set table $type tt $key [dict create total [expr {$tt * $width * 1e-12}] \
                    junction 0 on [expr {$on * $width * 1e-6}]]
                dict set table $type ss $key [dict create total [expr {$ss * $width * 1e-12}] junction 0]
                dict set table $type ff_hot $key [dict create total [expr {$ff_hot * $width * 1e-12}] junction 0]
            }
        }
    }
    return $table
}
set hand_table [hand_table]

set hand_settings {
    step_up 3 path_length 0.15 reference_width 1.00 least_width 0.42 weak_fraction 0.5
    bands {nfet_01v8 0.65 pfet_01v8_hvt 1.00} longest 0.5 weights {tt 1 ss 1 finger 0} passes 20
}

proc hand_inverter {full_n full_p} {
    return [dict create cell [dict create \
        inv_n [dict create type nfet_01v8 gate in drives out stack 1 path forward full $full_n empty on] \
        inv_p [dict create type pfet_01v8_hvt gate in drives out stack 1 path reset full $full_p empty on]]]
}

proc hand_solve {load circuits} {
    return [sizing::solve $circuits {} [dict create cell/out [dict create load $load]] {} \
        $::hand_settings $::hand_measured $::hand_table]
}

proc size_of {rows cell device} {
    set row [dict get $rows $cell $device]
    return [list [dict get $row width] [dict get $row length] [dict get $row fingers]]
}

proc choice_size {choice} {
    return [list [format %.2f [dict get $choice width]] [format %.2f [dict get $choice length]] \
        [dict get $choice fingers]]
}

# Stage sizing
test size-stage-1 {inverter against 6 fF: 6 / (3 x 4.75) um of nfet, 3.5 times that of pfet} -body {
    set reference [sizing::reference_capacitance 1.25 1.0 3.5]
    list [format %.2f $reference] \
        [format %.4f [sizing::ideal_width 6.0 3 $reference [sizing::multiplier n 1 3.5]]] \
        [format %.4f [sizing::ideal_width 6.0 3 $reference [sizing::multiplier p 1 3.5]]]
} -result {4.75 0.4211 1.4737}

test size-stage-2 {three pfets in series are three times as wide} -body {
    format %.4f [sizing::ideal_width 6.0 3 4.75 [sizing::multiplier p 3 3.5]]
} -result 4.4211

test size-stage-3 {the required drive is the ideal width times the on current per um at W 1.0, L 0.15} -body {
    set rows [dict get [hand_solve 6.0 [hand_inverter on on]] rows]
    list [format %.2f [expr {[dict get $rows cell inv_n required] * 1e6}]] \
        [format %.2f [expr {[dict get $rows cell inv_p required] * 1e6}]]
} -result [list [format %.2f [expr {6.0 / 14.25 * 350}]] [format %.2f [expr {6.0 / 14.25 * 3.5 * 100}]]]

test size-stage-4 {devices that do not leak in full take the least area and repeat once to confirm} -body {
    set result [hand_solve 6.0 [hand_inverter on on]]
    set rows [dict get $result rows]
    list [dict get $result passes] [size_of $rows cell inv_n] [size_of $rows cell inv_p]
} -result {2 {0.65 0.15 1} {0.84 0.15 2}}

test size-stage-5 {devices that leak in full take the least leakage} -body {
    set rows [dict get [hand_solve 6.0 [hand_inverter full full]] rows]
    list [size_of $rows cell inv_n] [size_of $rows cell inv_p]
} -result {{0.65 0.18 1} {1.00 0.18 2}}

test size-stage-6 {an off device keeps the least width and takes the L of least leakage in full} -body {
    set circuits {cell {keep_n {type nfet_01v8 gate in drives out stack 2 path off full full empty on}}}
    set rows [dict get [hand_solve 60.0 $circuits] rows]
    list [size_of $rows cell keep_n] [dict get $rows cell keep_n note] [dict get $rows cell keep_n ideal]
} -result {{0.42 0.18 1} {minimum, L by full} -}

test size-stage-7 {an off device that does not leak in full takes its L from empty, or else the least area} -body {
    list [dict get [sizing::choose_minimum $hand_table pfet_01v8_hvt 0.42 0.5 on full {tt 1 ss 1 finger 0}] basis] \
        [choice_size [sizing::choose_minimum $hand_table pfet_01v8_hvt 0.42 0.5 on full {tt 1 ss 1 finger 0}]] \
        [dict get [sizing::choose_minimum $hand_table pfet_01v8_hvt 0.42 0.5 on none {tt 1 ss 1 finger 0}] basis] \
        [choice_size [sizing::choose_minimum $hand_table pfet_01v8_hvt 0.42 0.5 on none {tt 1 ss 1 finger 0}]]
} -result {empty {0.42 0.18 1} none {0.42 0.15 1}}

test size-stage-8 {path effort sums the stage efforts} -body {
    set rows [dict get [hand_solve 6.0 [hand_inverter on on]] rows]
    format %.2f [sizing::path_effort $rows {cell inv_n cell inv_p}]
} -result [format %.2f [expr {3 * (6.0 / 14.25 * 350) / 227.5 + 3 * (6.0 / 14.25 * 350) / 168}]]

# Choice between (W, L, F) candidates
set leaky {width 0.42 length 0.18 fingers 2 leakage 1.0e-12 cost 1.0e-12 area 0.1512 drive 252e-6}
set lean  {width 0.65 length 0.15 fingers 1 leakage 4.0e-12 cost 4.0e-12 area 0.0975 drive 227.5e-6}
set small {width 0.65 length 0.15 fingers 1 leakage 0 cost 0 area 0.0975 drive 227.5e-6}
set large {width 0.42 length 0.15 fingers 2 leakage 0 cost 0 area 0.126 drive 294e-6}

test size-choice-1 {the least leakage wins in both orders of the input} -body {
    list [choice_size [sizing::best [list $leaky $lean]]] [choice_size [sizing::best [list $lean $leaky]]]
} -result {{0.42 0.18 2} {0.42 0.18 2}}

test size-choice-2 {at equal leakage the least area wins in both orders of the input} -body {
    list [choice_size [sizing::best [list $small $large]]] [choice_size [sizing::best [list $large $small]]]
} -result {{0.65 0.15 1} {0.65 0.15 1}}

test size-choice-3 {at equal leakage and area the fewest fingers win} -body {
    set four {width 0.42 length 0.15 fingers 4 leakage 0 cost 0 area 0.252 drive 168e-6}
    set two  {width 0.84 length 0.15 fingers 2 leakage 0 cost 0 area 0.252 drive 168e-6}
    list [choice_size [sizing::best [list $four $two]]] [choice_size [sizing::best [list $two $four]]]
} -result {{0.84 0.15 2} {0.84 0.15 2}}

# Drain sharing and the finger weight
proc shared_table {} {
    set table {}
    foreach corner {tt ss} total {2e-12 10e-12} junction {1e-12 8e-12} {
        dict set table nfet_01v8 $corner {0.42 0.15} [dict create total $total junction $junction on 150e-6]
    }
    return $table
}

test size-share-1 {three fingers count every channel part and the junction of two drains} -body {
    list [format %.2e [sizing::device_leakage [shared_table] nfet_01v8 0.42 0.15 3 tt]] \
        [format %.2e [sizing::device_leakage [shared_table] nfet_01v8 0.42 0.15 1 ss]]
} -result {5.00e-12 1.00e-11}

test size-share-2 {a table point without a junction part stops the choice} -body {
    set table [shared_table]
    dict unset table nfet_01v8 tt {0.42 0.15} junction
    sizing::device_leakage $table nfet_01v8 0.42 0.15 2 tt
} -returnCodes error -result {the off table gives no junction part for nfet_01v8 at W = 0.42 um, L = 0.15 um, tt}

test size-share-2b {a garbled or zero figure stops the choice, a zero junction part does not} -body {
    set table [shared_table]
    dict set table nfet_01v8 tt {0.42 0.15} on 0
    set zero [catch {sizing::drive $table nfet_01v8 0.42 0.15} message]
    set table [shared_table]
    dict set table nfet_01v8 ss {0.42 0.15} total 1x
    set garbled [catch {sizing::finger_leakage $table nfet_01v8 0.42 0.15 ss} other]
    set table [shared_table]
    dict set table nfet_01v8 tt {0.42 0.15} junction 0
    list $zero $message $garbled $other [format %.2e [sizing::device_leakage $table nfet_01v8 0.42 0.15 2 tt]]
} -result {1 {the off table gives nfet_01v8 at W = 0.42 um, L = 0.15 um the on current "0"} 1 {the off table gives nfet_01v8 at W = 0.42 um, L = 0.15 um, ss the total "1x"} 4.00e-12}

test size-share-3 {the cost adds leakage over each budget and fingers over the site budget} -body {
    lassign [sizing::device_cost [shared_table] nfet_01v8 0.42 0.15 2 1 {tt 0.5e12 ss 0.1e12 finger 0.25}] cost leakage
    list [format %.3f $cost] [format %.2e $leakage]
} -result {3.200 1.50e-11}

test size-share-4 {with a heavy finger weight the fewer fingers win in both orders} -body {
    set weights {tt 1e12 ss 0 finger 2.0}
    set one [sizing::choice $hand_table nfet_01v8 0.65 0.15 1 1 $weights]
    set two [sizing::choice $hand_table nfet_01v8 0.42 0.18 2 1 $weights]
    list [choice_size [sizing::best [list $one $two]]] [choice_size [sizing::best [list $two $one]]]
} -result {{0.65 0.15 1} {0.65 0.15 1}}

test size-share-5 {with no finger weight the less leaky two fingers win in both orders} -body {
    set weights {tt 1e12 ss 0 finger 0}
    set one [sizing::choice $hand_table nfet_01v8 0.65 0.15 1 1 $weights]
    set two [sizing::choice $hand_table nfet_01v8 0.42 0.18 2 1 $weights]
    list [choice_size [sizing::best [list $one $two]]] [choice_size [sizing::best [list $two $one]]]
} -result {{0.42 0.18 2} {0.42 0.18 2}}

test size-drive-1 {a required drive just met by one finger of W 0.42 takes it} -body {
    choice_size [sizing::choose_path $hand_table nfet_01v8 0.65 0.5 147e-6 0 {tt 1 ss 1 finger 0}]
} -result {0.42 0.15 1}

test size-drive-2 {a required drive just missed moves to the next least area} -body {
    choice_size [sizing::choose_path $hand_table nfet_01v8 0.65 0.5 147.0001e-6 0 {tt 1 ss 1 finger 0}]
} -result {0.65 0.15 1}

test size-drive-3 {a drive beyond one finger takes more fingers} -body {
    list [sizing::finger_count 147e-6 147e-6] [sizing::finger_count 147.0001e-6 147e-6] \
        [sizing::finger_count 441e-6 147e-6] [sizing::finger_count 0 147e-6]
} -result {1 2 3 1}

# Diffusion band
test size-band-1 {a W just over the band height is refused} -body {
    choice_size [sizing::choose_path $hand_table nfet_01v8 0.649 0.5 147.0001e-6 0 {tt 1 ss 1 finger 0}]
} -result {0.42 0.15 2}

test size-band-2 {band heights come from the diffusion rows of the rule table} -body {
    set rules {ndiff_bottom 0.235 ndiff_top 0.885 pdiff_bottom 1.485 pdiff_top 2.485}
    set bands [sizing::band_heights $rules]
    list [format %.3f [dict get $bands nfet_01v8]] [format %.3f [dict get $bands pfet_01v8_hvt]] \
        [choice_size [sizing::choose_path $hand_table nfet_01v8 [dict get $bands nfet_01v8] 0.5 147.0001e-6 0 {tt 1 ss 1 finger 0}]]
} -result {0.650 1.000 {0.65 0.15 1}}

test size-band-3 {a rule table without a diffusion row stops the sizing} -body {
    sizing::band_heights {ndiff_bottom 0.235 ndiff_top 0.885 pdiff_top 2.485}
} -returnCodes error -result {the slice rule table has no pdiff_bottom}

# Off table points
test size-table-1 {a missing table point stops the choice, never a neighbour} -body {
    set table $hand_table
    foreach corner {tt ss ff_hot} {
        dict unset table nfet_01v8 $corner {0.65 0.18}
    }
    sizing::choose_path $table nfet_01v8 0.65 0.5 147e-6 0 {tt 1 ss 1 finger 0}
} -returnCodes error -result {the off table has no entry for nfet_01v8 at W = 0.65 um, L = 0.18 um, tt}

test size-table-2 {a table point without an on current stops the choice} -body {
    set table $hand_table
    dict unset table nfet_01v8 tt {0.42 0.15} on
    sizing::choose_path $table nfet_01v8 0.65 0.5 147e-6 0 {tt 1 ss 1 finger 0}
} -returnCodes error -result {the off table gives no on current for nfet_01v8 at W = 0.42 um, L = 0.15 um}

test size-table-3 {the stand-in table reads through the off-current study's reader} -body {
    set table [leakage::read_table [file join $casedir off_table_stand_in.tcl]]
    list [leakage::table_points $table nfet_01v8] [leakage::table_points $table pfet_01v8_hvt]
} -result {{{0.42 0.65 1.00} {0.15 0.17}} {{0.42 0.84 1.00} {0.15 0.25 0.50}}}

# Weak device
test size-weak-1 {a weak device takes the strongest L not above the limit} -body {
    list [choice_size [sizing::choose_weak $hand_table pfet_01v8_hvt 0.42 0.5 40e-6]] \
        [choice_size [sizing::choose_weak $hand_table pfet_01v8_hvt 0.42 0.5 42e-6]]
} -result {{0.42 0.18 1} {0.42 0.15 1}}

test size-weak-2 {a weak device with every L above the limit stops the sizing} -body {
    sizing::choose_weak $hand_table pfet_01v8_hvt 0.42 0.5 30e-6
} -returnCodes error -result {no L of pfet_01v8_hvt at W = 0.42 um drives at most 30.0 uA}

test size-weak-3 {the solver holds a weak device to half the drive of its edge} -body {
    set circuits [hand_inverter on on]
    dict set circuits cell inv_p path weak
    set rows [dict get [hand_solve 3.0 $circuits] rows]
    list [size_of $rows cell inv_p] [format %.2f [dict get $rows cell inv_p stage_effort]]
} -result [list {0.42 0.18 1} [format %.2f [expr {3 * (3.0 / 14.25 * 350) / 33.6}]]]

# Loads
test size-load-1 {missing load raises an error} -body {
    sizing::unit_width {} 3 4.75
} -returnCodes error -result {load is missing}

test size-load-2 {non-numeric load raises an error} -body {
    sizing::unit_width 2fF 3 4.75
} -returnCodes error -result {load "2fF" is not a number}

test size-load-3 {not-a-number load raises an error} -body {
    sizing::unit_width nan 3 4.75
} -returnCodes error -result {load "nan" is not a number}

test size-load-4 {zero load raises an error} -body {
    sizing::unit_width 0 3 4.75
} -returnCodes error -result {load must be positive, got 0 fF}

test size-load-5 {a stated load that is missing stops the sizing} -body {
    sizing::solve [hand_inverter on on] {} {cell/out {wire {}}} {} $hand_settings $hand_measured $hand_table
} -returnCodes error -result {cell/out wire load is missing}

test size-load-6 {a stated load that is not a number stops the sizing} -body {
    sizing::solve [hand_inverter on on] {} {cell/out {latch_g two}} {} $hand_settings $hand_measured $hand_table
} -returnCodes error -result {cell/out latch_g load "two" is not a number}

test size-load-7 {a shared net sums stated load, wire, gates and drains} -body {
    set circuits {
        cell {
            inv_n {type nfet_01v8     gate wire drives out stack 1 path forward drain wire}
            inv_p {type pfet_01v8_hvt gate wire drives out stack 1 path forward}
        }
    }
    set loads [sizing::net_loads $circuits {cell {wire state}} {state {wire 1.0}} \
        {state {cell/wire 0.5}} {cell {inv_n {0.42 0.15 1} inv_p {0.69 0.15 1}}} $hand_measured]
    lmap key {sum_fixed sum_wire sum_gates sum_drains total} {format %.3f [dict get $loads state $key]}
} -result {1.000 0.500 1.215 0.400 3.115}

test size-load-8 {drain capacitance is linear in W between the probe widths} -body {
    format %.4f [sizing::drain_capacitance $hand_measured nfet_01v8 0.15 0.71]
} -result [format %.4f [expr {0.4 + 0.5 / 0.58 * 0.29}]]

test size-load-9 {drain extent follows the slice: the least pitch, or the contact spacing of a long gate} -body {
    set rules {pitch_contact_gate 0.24 contact 0.17 contact_gate 0.055 diff_enclosure 0.04}
    lmap length {0.15 0.17 0.19 0.20 0.25 0.50} {format %.3f [sizing::drain_extent $rules $length]}
} -result {0.290 0.280 0.270 0.265 0.265 0.265}

test size-load-9b {a rule table without the contact spacing is refused} -body {
    sizing::drain_extent {pitch_contact_gate 0.24 contact 0.17 diff_enclosure 0.04} 0.15
} -returnCodes error -result {the slice rule table has no contact_gate}

test size-load-10 {fingers count their gates in full and share drain strips} -body {
    set circuits {cell {pull {type pfet_01v8_hvt gate in drives out stack 1 path forward drain out}}}
    set measured {gate {pfet_01v8_hvt {0.15 1.0}} drain {pfet_01v8_hvt {0.15 {0.42 0.3 1.00 0.6}}}}
    set loads [sizing::net_loads $circuits {} {} {} {cell {pull {0.50 0.15 3}}} $measured]
    list [format %.3f [dict get $loads cell/in sum_gates]] [format %.4f [dict get $loads cell/out sum_drains]]
} -result [list 1.500 [format %.4f [expr {0.3 + 0.3 / 0.58 * (1.00 - 0.42)}]]]

test size-load-11 {three fingers share two drain strips, one finger has its own} -body {
    list [sizing::drain_width 0.66 3] [sizing::drain_width 0.42 1] [sizing::drain_width 0.50 2]
} -result {1.32 0.42 0.5}

# Extracted wiring
set small_netlist {* t, extracted by Magic
.subckt t a b VGND
X0 a b VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 a b 1e-16
Cw1 a VGND 2.5e-16
Cw2 b
+ VGND 1e-17
.ends t
}

test size-extract-1 {a net's wire capacitance sums every Cw that touches it} -body {
    set parsed [sizing::parse_extraction $small_netlist t]
    list [lsort [dict get $parsed nets]] \
        [lmap net {a b VGND} {format %.3f [dict get $parsed wire $net]}]
} -result {{VGND a b} {0.350 0.110 0.260}}

test size-extract-2 {cell nets add up on their column net} -body {
    set extraction [sizing::read_extraction [file join $casedir extracted] {gasp_and gasp_pred_drv gasp_succ_drv}]
    set circuits {
        gasp_and      {inv {type nfet_01v8 gate pred drives pred_n}}
        gasp_pred_drv {keep {type pfet_01v8_hvt gate pred_n drives pred}}
        gasp_succ_drv {keep {type nfet_01v8 gate succ_n drives succ}}
    }
    set shared {
        gasp_and      {pred state succ state pred_n state_n}
        gasp_pred_drv {pred state pred_n state_n}
        gasp_succ_drv {succ state succ_n state_n}
    }
    set wires [sizing::wire_loads $extraction $circuits $shared]
    set sum 0.0
    foreach {cell net} {gasp_and pred gasp_and succ gasp_pred_drv pred gasp_succ_drv succ} {
        set sum [expr {$sum + [dict get $extraction $cell wire $net]}]
    }
    list [lsort [dict keys [dict get $wires state]]] \
        [expr {abs([tcl::mathop::+ {*}[dict values [dict get $wires state]]] - $sum) < 1e-12}]
} -result {{gasp_and/pred gasp_and/succ gasp_pred_drv/pred gasp_succ_drv/succ} 1}

test size-extract-3 {an extraction without a circuits net stops the sizing} -body {
    set extraction [dict create gasp_pred_drv \
        [sizing::parse_extraction [read_case extraction_missing.spice] gasp_pred_drv]]
    sizing::wire_loads $extraction {gasp_pred_drv {keep_pred_n {gate pred_n drives pred}}} {}
} -returnCodes error -result {net pred_n of gasp_pred_drv is not in the extraction}

test size-extract-4 {a garbled Cw line stops the sizing} -body {
    sizing::parse_extraction [read_case extraction_garbled.spice] gasp_succ_drv
} -returnCodes error -result {gasp_succ_drv extraction line 13 is not a wire capacitor "Cw<n> net net farads": Cw4 VGND fire_n 1.71.74e-16}

test size-extract-5 {a netlist cut off before .ends stops the sizing} -body {
    sizing::parse_extraction [join [lrange [split $small_netlist \n] 0 6] \n] t
} -returnCodes error -result {the t extraction ends before .ends}

test size-extract-6 {a netlist of another cell stops the sizing} -body {
    sizing::parse_extraction $small_netlist gasp_and
} -returnCodes error -result {gasp_and extraction line 2 opens subcircuit "t", expected gasp_and}

test size-extract-7 {a line that is neither device nor wire capacitor stops the sizing} -body {
    sizing::parse_extraction [string map {Cw1 R1} $small_netlist] t
} -returnCodes error -result {t extraction line 5 is neither a device nor a wire capacitor: R1 a VGND 2.5e-16}

# Measurement deck and output
test size-deck-1 {deck runs on one thread and sets the drawn drain area} -body {
    set text [sizing::deck lib.spice {nfet_01v8 0.15} {0.15 0.395}]
    list [regexp -line {^set num_threads=1$} $text] \
        [regexp -line {^Xcd_n_0p15_w0p42 .* w=0.42 l=0.15 ad=0.165900 pd=1.630000$} $text] \
        [regexp -line {^let cg_n_0p15 = -qcg_n_0p15 / 1.80$} $text]
} -result {1 1 1}

test size-parse-1 {recorded output gives fF, fF per um and uA} -body {
    set result [sizing::parse_measurements [read_case ngspice_ok.txt] $run_lengths]
    list [format %.4f [dict get $result gate nfet_01v8 0.15]] \
        [format %.4f [dict get $result gate pfet_01v8_hvt 0.15]] \
        [format %.4f [dict get $result drain pfet_01v8_hvt 0.25 1.00]] \
        [format %.1f [dict get $result on nfet_01v8 0.17]]
} -result {1.2572 1.0032 0.5803 431.6}

test size-parse-2 {missing figure raises an error} -body {
    sizing::parse_measurements [read_case ngspice_missing.txt] $run_lengths
} -returnCodes error -result {ngspice output has no line for ion_p_0p25}

test size-parse-3 {negative capacitance raises an error} -body {
    sizing::parse_measurements [read_case ngspice_negative.txt] $run_lengths
} -returnCodes error -result {ngspice gave cd_n_0p15_w0p42 = -3.73319333e-16, expected a positive figure}

test size-parse-4 {non-numeric figure raises an error} -body {
    sizing::parse_measurements [read_case ngspice_garbled.txt] $run_lengths
} -returnCodes error -match glob -result {*non-numeric value for cg_p_0p25*}

test size-parse-5 {ngspice error log raises an error} -body {
    sizing::parse_measurements [read_case ngspice_error.txt] $run_lengths
} -returnCodes error -match glob -result {ngspice reported a failure: Error: unknown subckt*}

# Sizes file
test size-file-1 {generated sizes file names its generator and gives W, L and F} -body {
    set circuits [hand_inverter on on]
    set rows [dict get [hand_solve 6.0 $circuits] rows]
    set text [sizing::format_sizes $circuits $rows sizing/size.tcl]
    set reader [interp create -safe]
    $reader eval $text
    set sizes [$reader eval {set sizes}]
    interp delete $reader
    list [string match "# Generated by sizing/size.tcl*" [lindex [split $text \n] 0]] \
        [dict get $sizes cell inv_n] [dict get $sizes cell inv_p]
} -result {1 {0.65 0.15 1} {0.84 0.15 2}}

# Sleep table
test size-sleep-2 {the sleep table counts a shared drain's junction once for two fingers} -body {
    set rows [dict create cell [dict create pull [dict create type nfet_01v8 width 0.42 length 0.15 \
        fingers 3 full full empty on]]]
    format %.3f [expr {[sizing::state_leakage [shared_table] [dict get $rows cell pull] full tt] * 1e12}]
} -result 5.000

test size-sleep-1 {sleep leakage counts only the states with the supply across a device} -body {
    set rows [dict get [hand_solve 6.0 [hand_inverter full on]] rows]
    dict set rows cell inv_n empty none
    dict set rows cell inv_p empty full
    set sums [sizing::sleep_sums $hand_table $rows {tt ss ff_hot}]
    lmap key {{full tt} {full ss} {full ff_hot} {empty tt} {empty ss}} {
        format %.3f [expr {[dict get $sums stage {*}$key] * 1e12}]
    }
} -result [list 0.130 2.600 32.500 [format %.3f [expr {2 * 0.84 * 10}]] [format %.3f [expr {2 * 0.84 * 5}]]]

# Script exit status, with a stand-in ngspice that replays a recorded log
set fake_pdk [makeDirectory fake_pdk]
file mkdir [file join $fake_pdk sky130A libs.tech combined]
close [open [file join $fake_pdk sky130A libs.tech combined sky130.lib.spice] w]
set run_dir [makeDirectory size_run]
set run_sizes [file join $run_dir sizes.tcl]

proc run_size {case status} {
    set committed [read_file [file join $::root sizing sizes.tcl]]
    file delete $::run_sizes
    set code [catch {exec env \
        PATH=[file join $::casedir stub]:$::env(PATH) \
        PDK_ROOT=$::fake_pdk \
        SIZE_CASE=[file join $::casedir $case] \
        SIZE_STATUS=$status \
        [info nameofexecutable] [file join $::root sizing size.tcl] -dir $::run_dir \
        -table [file join $::casedir off_table_stand_in.tcl] \
        -extracted [file join $::casedir extracted] -sizes $::run_sizes 2>@1} output]
    set unchanged [expr {$committed eq [read_file [file join $::root sizing sizes.tcl]]}]
    set message [lsearch -inline -regexp [split $output \n] {^size\.tcl: }]
    return [list $code $unchanged [file exists $::run_sizes] $message]
}

test size-script-1 {ngspice exit status makes size.tcl fail and write no sizes} -body {
    run_size ngspice_error.txt 1
} -match glob -result {1 1 0 {size.tcl: ngspice exited with status 1*}}

test size-script-2 {a missing figure makes size.tcl fail and write no sizes} -body {
    run_size ngspice_missing.txt 0
} -match glob -result {1 1 0 {size.tcl: ngspice output has no line for ion_p_0p25*}}

test size-script-3 {an error log with status 0 still makes size.tcl fail} -body {
    run_size ngspice_error.txt 0
} -match glob -result {1 1 0 {size.tcl: ngspice reported a failure: Error: unknown subckt*}}

test size-script-4 {a clean run on the stand-in table sizes every device of the six cells} -body {
    lassign [run_size ngspice_stand_in.txt 0] code unchanged written message
    set reader [interp create -safe]
    $reader eval [read_file $run_sizes]
    set sizes [$reader eval {set sizes}]
    interp delete $reader
    set shapes {}
    dict for {cell devices} $sizes {
        dict for {device size} $devices {
            lappend shapes [llength $size]
        }
    }
    list $code $unchanged [dict keys $sizes] [lsort -unique $shapes] [llength $shapes]
} -result {0 1 {gasp_succ_drv gasp_pred_drv gasp_and cfg_latch_hvt lut_mux2 sb_pass} 3 40}

# Drive slack: 6.0 fF asks 6.0 / (3 x 4.75) x 350 = 147.37 uA of the nfet,
# 0.25% above one 0.42/0.15 finger (147 uA), and 6.1 fF asks 149.8 uA, 1.9%
# above it
proc slack_solve {load slack} {
    set settings [dict replace $::hand_settings drive_slack $slack]
    set rows [dict get [sizing::solve [hand_inverter on on] {} [dict create cell/out [dict create load $load]] {} \
        $settings $::hand_measured $::hand_table] rows]
    return [size_of $rows cell inv_n]
}

test size-slack-1 {a drive within the slack of the one asked counts as carrying it} -body {
    list [slack_solve 6.0 0.0] [slack_solve 6.0 0.01]
} -result {{0.65 0.15 1} {0.42 0.15 1}}

test size-slack-2 {a drive short by more than the slack does not} -body {
    slack_solve 6.1 0.01
} -result {0.65 0.15 1}

test size-short-cost-1 {short of its drive, a device takes the strongest size, or the least cost where asked} -body {
    list [choice_size [sizing::choose_path $hand_table nfet_01v8 1.0 0.5 1e-3 1 {tt 1e12 ss 1e12 finger 0} 1]] \
        [choice_size [sizing::choose_path $hand_table nfet_01v8 1.0 0.5 1e-3 1 {tt 1e12 ss 1e12 finger 0} 1 cost]]
} -result {{1.00 0.15 1} {0.42 0.18 1}}

test size-data-1 {a data device weighs its leakage where only the empty state leaks, a stage device does not} -body {
    set circuits [dict create cell [dict create \
        inv_n [dict create type nfet_01v8 gate in drives out stack 1 path data full on empty full] \
        inv_p [dict create type pfet_01v8_hvt gate in drives out stack 1 path reset full on empty full]]]
    set rows [dict get [hand_solve 3.0 $circuits] rows]
    list [size_of $rows cell inv_n] [dict get $rows cell inv_n note] [dict get $rows cell inv_p note]
} -result {{0.42 0.18 1} {least cost} {least cost, no leakage}}

test size-band-4 {a band entry other than narrow is refused} -body {
    set circuits [dict create cell [dict create \
        inv_n [dict create type nfet_01v8 gate in drives out stack 1 path data full on empty full band wide]]]
    hand_solve 3.0 $circuits
} -returnCodes error -result {cell inv_n has band "wide", expected narrow}

test size-band-5 {a narrow device keeps to the narrow band and takes two fingers of 0.42 um instead of one of 0.65 um} -body {
    set settings [dict replace $::hand_settings narrow {nfet_01v8 0.42 pfet_01v8_hvt 0.695}]
    set circuits [dict create cell [dict create \
        inv_n [dict create type nfet_01v8 gate in drives out stack 1 path forward full on empty on band narrow]]]
    set rows [dict get [sizing::solve $circuits {} [dict create cell/out [dict create load 6.0]] {} \
        $settings $::hand_measured $::hand_table] rows]
    size_of $rows cell inv_n
} -result {0.42 0.15 2}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
