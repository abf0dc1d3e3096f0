# Liberty figures against a hand calculation and a second simulation

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
source [file join $root char char.tcl]
source [file join $root char specify.tcl]

set extracted [file join $root build char tt extracted]
set library [specify::parse [read_file [file join $root lib orderchain_tt.lib]]]

proc timing {cell out related type} {
    foreach group [specify::children $::library cell] {
        if {[lindex $group 1 0] ne $cell} continue
        foreach pin [specify::children $group pin] {
            if {[lindex $pin 1 0] ne $out} continue
            foreach timing [specify::children $pin timing] {
                if {[specify::attribute $timing related_pin] eq $related
                        && [specify::attribute $timing timing_type] eq $type} {
                    return $timing
                }
            }
        }
    }
    error "no $type timing of $cell $out from $related"
}

# Write a deck and its .spiceinit into dir, run it there and read the names
proc plain_run {dir name lines names} {
    write_file [file join $dir $name.spice] [join $lines \n]\n
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $dir
    set code [catch {run_ngspice $name.spice $name.log} output]
    cd $here
    if {$code} {
        error $output
    }
    return [ngspice_values $output $names]
}

# One plain deck: the pred driver's pull-down current with pred held at
# three quarters of the supply, and the succ driver let go by a falling
# fire (the grid's second slew, 0.04 ns, a ramp of 0.0667 ns) into 5 fF
# while a 10 kohm pull to ground closes
proc second_deck {dir} {
    set lines [list "* orderchain Liberty checks" \
        ".lib \"[::corners::library]\" tt" \
        ".include \"[file join $::extracted gasp_pred_drv.spice]\"" \
        ".include \"[file join $::extracted gasp_succ_drv.spice]\"" \
        ".temp 25" \
        "vvdd vdd 0 1.8" \
        "xdrv vdd 0 vdd 0 0 vdd vdd pred gasp_pred_drv" \
        "vpred pred 0 1.35" \
        "xsucc fire 0 0 0 vdd vdd succ gasp_succ_drv" \
        "vfire fire 0 pwl(0 1.8 0.2n 1.8 0.26667n 0)" \
        "csucc succ 0 5f" \
        ".model pull sw vt=0.5 vh=0.1 ron=10k roff=1e15" \
        "spull succ 0 pull_on 0 pull" \
        "vpull pull_on 0 pwl(0 0 0.2n 0 0.2001n 1)" \
        ".control" \
        "op" \
        "print i(vpred)" \
        "tran 0.1p 1.5n 0 1p" \
        "meas tran measured_release trig v(fire) val=0.9 fall=1 targ v(succ) val=0.9 fall=1" \
        "let release_delay = measured_release" \
        "print release_delay" \
        ".endc" \
        ".end"]
    return [plain_run $dir second $lines {vpred release_delay}]
}

proc energy {cell out related} {
    foreach group [specify::children $::library cell] {
        if {[lindex $group 1 0] ne $cell} continue
        foreach pin [specify::children $group pin] {
            if {[lindex $pin 1 0] ne $out} continue
            foreach power [specify::children $pin internal_power] {
                if {[specify::attribute $power related_pin] eq $related} {
                    return $power
                }
            }
        }
    }
    error "no internal power of $cell $out from $related"
}

# A second plain deck for energy, each case on supplies of its own with
# every output loaded: the mux's S to Y rise from both sides, and the
# latch's G to Q rise after it has stored 0 and D has risen. An input ramp
# lasts the slew over 0.6. Each energy is the supplies' from the edge to
# the end less their power just before the edge over that time.
set energy_cases {
    mux_fast  0.01 0.005
    mux       0.04 0.005
    latch     0.04 0.005
    latch_big 0.04 0.03
}
set energy_stop 6e-9

proc energy_lines {name slew load} {
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set load [expr {$load * 1e-12}]
    set lines {}
    if {[string match mux* $name]} {
        foreach {side a0 a1 from to} {up 0 1.8 0 1.8 down 1.8 0 1.8 0} {
            set cell ${name}_$side
            lappend lines "v${cell}_pwr ${cell}_pwr 0 1.8" "v${cell}_pb ${cell}_pb 0 1.8" \
                "x$cell ${cell}_a0 ${cell}_a1 ${cell}_s 0 0 ${cell}_pb ${cell}_pwr ${cell}_y lut_mux2" \
                "v${cell}_a0 ${cell}_a0 0 $a0" "v${cell}_a1 ${cell}_a1 0 $a1" \
                "v${cell}_s ${cell}_s 0 pwl(0 $from 0.2n $from [expr {0.2e-9 + $ramp}] $to)" \
                "c${cell}_y ${cell}_y 0 $load"
        }
        return $lines
    }
    set cell $name
    lappend lines "v${cell}_pwr ${cell}_pwr 0 1.8" "v${cell}_pb ${cell}_pb 0 1.8" \
        "x$cell ${cell}_d ${cell}_g 0 0 ${cell}_pb ${cell}_pwr ${cell}_q ${cell}_qn cfg_latch_hvt" \
        "v${cell}_d ${cell}_d 0 pwl(0 0 0.4n 0 0.46667n 1.8)" \
        "v${cell}_g ${cell}_g 0 pwl(0 1.8 0.2n 1.8 0.26667n 0 0.6n 0 [expr {0.6e-9 + $ramp}] 1.8)" \
        "c${cell}_q ${cell}_q 0 $load" "c${cell}_qn ${cell}_qn 0 $load"
    return $lines
}

# Measures of one run: each name's energy and delay
proc energy_measures {cell start input edge output} {
    set stop $::energy_stop
    return [list "let ${cell}_power = -(i(v${cell}_pwr) + i(v${cell}_pb)) * 1.8" \
        "meas tran ${cell}_total integ ${cell}_power from=$start to=$stop" \
        "meas tran ${cell}_static find ${cell}_power at=$start" \
        "meas tran ${cell}_measured trig v($input) val=0.9 $edge=1 targ v($output) val=0.9 rise=1" \
        "let ${cell}_delay = ${cell}_measured" \
        "let ${cell}_energy = ${cell}_total - ${cell}_static * ($stop - $start)"]
}

proc energy_deck {dir} {
    set lines [list "* orderchain energy checks" \
        ".lib \"[::corners::library]\" tt" \
        ".include \"[file join $::extracted lut_mux2.spice]\"" \
        ".include \"[file join $::extracted cfg_latch_hvt.spice]\"" \
        ".temp 25"]
    set measures {}
    set names {}
    foreach {name slew load} $::energy_cases {
        lappend lines {*}[energy_lines $name $slew $load]
        if {[string match mux* $name]} {
            lappend measures {*}[energy_measures ${name}_up 0.2e-9 ${name}_up_s rise ${name}_up_y] \
                {*}[energy_measures ${name}_down 0.2e-9 ${name}_down_s fall ${name}_down_y]
            lappend names ${name}_up_energy ${name}_up_delay ${name}_down_energy ${name}_down_delay
        } else {
            lappend measures {*}[energy_measures $name 0.6e-9 ${name}_g rise ${name}_q]
            lappend names ${name}_energy ${name}_delay
        }
    }
    lappend lines .control "set num_threads=1" "tran 0.1p $::energy_stop 0 1p" {*}$measures \
        "print [join $names { }]" .endc .end
    return [plain_run $dir energy $lines $names]
}

# Energy of a mux case: the slower side's, as the table keeps it. Y rises
# through a pass gate from A0 or A1, so the supplies do not charge its
# load and no CV2 comes off.
proc mux_energy {name} {
    set side [expr {[dict get $::energies ${name}_up_delay] >= [dict get $::energies ${name}_down_delay] ? "up" : "down"}]
    return [list [dict get $::energies ${name}_${side}_energy] [expr {$side eq "up" ? "S rising" : "S falling"}]]
}

# Energy of a latch case: the supplies charge Q through its inverter, so
# the load's CV2 comes off
proc latch_energy {name load} {
    return [expr {[dict get $::energies ${name}_energy] - $load * 1e-12 * 1.8 * 1.8}]
}

proc energy_agrees {test table plain what} {
    puts "$test: table [format %.2f [expr {$table * 1e15}]] fJ, plain deck [format %.2f [expr {$plain * 1e15}]] fJ$what"
    expr {abs($table - $plain) <= max(0.1 * abs($plain), 0.5e-15)}
}

set dir [file join $root build tests char_sim]
file mkdir $dir
set second [second_deck $dir]
set energies [energy_deck $dir]

test char-hand-1 {fire to pred delay grows with load as half the swing over the pull-down current} -body {
    # Hand figure: 18 fF more load, discharged through 0.9 V at the
    # pull-down current with pred at 1.35 V
    set current [expr {abs([dict get $second vpred])}]
    set hand [expr {18e-15 * 0.9 / $current}]
    set fall [timing gasp_pred_drv pred fire combinational]
    set table [expr {([specify::table_entry $fall cell_fall 0 4] - [specify::table_entry $fall cell_fall 0 3]) * 1e-9}]
    set ratio [expr {$table / $hand}]
    puts "char-hand-1: pull-down [format %.1f [expr {$current * 1e6}]] uA, hand [format %.1f [expr {$hand * 1e12}]] ps, table [format %.1f [expr {$table * 1e12}]] ps"
    expr {$ratio > 0.85 && $ratio < 1.15}
} -result 1

test char-hand-2 {the keeper's rise is the slower edge of fire to pred} -body {
    set timing [timing gasp_pred_drv pred fire combinational]
    expr {[specify::table_entry $timing cell_rise 0 4] > 2 * [specify::table_entry $timing cell_fall 0 4]}
} -result 1

test char-second-1 {the succ driver's disable delay agrees with a plain deck within 5% or 2 ps} -body {
    set timing [timing gasp_succ_drv succ fire three_state_disable]
    set table [expr {[specify::table_entry $timing cell_fall 1 2] * 1e-9}]
    set plain [dict get $second release_delay]
    puts "char-second-1: table [format %.2f [expr {$table * 1e12}]] ps, plain deck [format %.2f [expr {$plain * 1e12}]] ps"
    expr {abs($table - $plain) <= max(0.05 * $plain, 2e-12)}
} -result 1

test char-energy-second-1 {the mux's S to Y rise energy at 0.04 ns into 5 fF agrees with a plain deck within 10% or 0.5 fJ} -body {
    lassign [mux_energy mux] plain side
    set table [expr {[specify::table_entry [energy lut_mux2 Y S] rise_power 1 2] * 1e-12}]
    energy_agrees char-energy-second-1 $table $plain " ($side, the slower side)"
} -result 1

test char-energy-second-2 {the mux's S to Y rise energy at 0.01 ns into 5 fF agrees with a plain deck within 10% or 0.5 fJ} -body {
    lassign [mux_energy mux_fast] plain side
    set table [expr {[specify::table_entry [energy lut_mux2 Y S] rise_power 0 2] * 1e-12}]
    energy_agrees char-energy-second-2 $table $plain " ($side, the slower side)"
} -result 1

test char-energy-second-3 {the latch's G to Q rise energy at 0.04 ns into 5 fF agrees with a plain deck within 10% or 0.5 fJ} -body {
    set table [expr {[specify::table_entry [energy cfg_latch_hvt Q G] rise_power 1 2] * 1e-12}]
    energy_agrees char-energy-second-3 $table [latch_energy latch 0.005] ""
} -result 1

test char-energy-second-4 {the latch's G to Q rise energy at 0.04 ns into 30 fF agrees with a plain deck within 10% or 0.5 fJ} -body {
    set table [expr {[specify::table_entry [energy cfg_latch_hvt Q G] rise_power 1 4] * 1e-12}]
    energy_agrees char-energy-second-4 $table [latch_energy latch_big 0.03] ""
} -result 1

cleanupTests
