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

# One plain deck: the pred driver's pull-down current with pred held at
# three quarters of the supply, the pass cell's A to B edge at the grid's
# second slew (0.04 ns, a ramp of 0.0667 ns) into 5 fF, and the succ
# driver let go by a falling fire while a 10 kohm pull to ground closes
proc second_deck {dir} {
    set lines [list "* orderchain Liberty checks" \
        ".lib \"[::corners::library]\" tt" \
        ".include \"[file join $::extracted gasp_pred_drv.spice]\"" \
        ".include \"[file join $::extracted sb_pass.spice]\"" \
        ".include \"[file join $::extracted gasp_succ_drv.spice]\"" \
        ".temp 25" \
        "vvdd vdd 0 1.8" \
        "xdrv vdd 0 vdd 0 0 vdd vdd pred gasp_pred_drv" \
        "vpred pred 0 1.35" \
        "xpass a b vdd 0 0 0 vdd vdd sb_pass" \
        "va a 0 pwl(0 0 0.2n 0 0.26667n 1.8)" \
        "cb b 0 5f" \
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
        "meas tran measured_delay trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1" \
        "meas tran measured_slew trig v(b) val=0.36 rise=1 targ v(b) val=1.44 rise=1" \
        "meas tran measured_release trig v(fire) val=0.9 fall=1 targ v(succ) val=0.9 fall=1" \
        "let pass_delay = measured_delay" \
        "let pass_slew = measured_slew" \
        "let release_delay = measured_release" \
        "print pass_delay pass_slew release_delay" \
        ".endc" \
        ".end"]
    set deck [file join $dir second.spice]
    write_file $deck [join $lines \n]\n
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $dir
    set code [catch {run_ngspice second.spice second.log} output]
    cd $here
    if {$code} {
        error $output
    }
    return [ngspice_values $output {vpred pass_delay pass_slew release_delay}]
}

set dir [file join $root build tests char_sim]
file mkdir $dir
set second [second_deck $dir]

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

test char-second-1 {the pass cell's A to B rise agrees with a plain deck within 5% or 2 ps} -body {
    set timing [timing sb_pass B A combinational]
    set table [expr {[specify::table_entry $timing cell_rise 1 2] * 1e-9}]
    set plain [dict get $second pass_delay]
    puts "char-second-1: table [format %.2f [expr {$table * 1e12}]] ps, plain deck [format %.2f [expr {$plain * 1e12}]] ps"
    expr {abs($table - $plain) <= max(0.05 * $plain, 2e-12)}
} -result 1

test char-second-2 {the pass cell's A to B rise slew agrees with a plain deck within 5% or 2 ps} -body {
    set timing [timing sb_pass B A combinational]
    set table [expr {[specify::table_entry $timing rise_transition 1 2] * 1e-9}]
    set plain [dict get $second pass_slew]
    puts "char-second-2: table [format %.2f [expr {$table * 1e12}]] ps, plain deck [format %.2f [expr {$plain * 1e12}]] ps"
    expr {abs($table - $plain) <= max(0.05 * $plain, 2e-12)}
} -result 1

test char-second-3 {the succ driver's disable delay agrees with a plain deck within 5% or 2 ps} -body {
    set timing [timing gasp_succ_drv succ fire three_state_disable]
    set table [expr {[specify::table_entry $timing cell_fall 1 2] * 1e-9}]
    set plain [dict get $second release_delay]
    puts "char-second-3: table [format %.2f [expr {$table * 1e12}]] ps, plain deck [format %.2f [expr {$plain * 1e12}]] ps"
    expr {abs($table - $plain) <= max(0.05 * $plain, 2e-12)}
} -result 1

cleanupTests
