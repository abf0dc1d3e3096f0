# Ring study and sleep leakage of the extracted GasP stage

namespace eval ::study {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::study::here table.tcl]
source [file join $::study::here measure.tcl]
source [file join $::study::here state.tcl]
source [file join [file dirname $::study::here] rules corners.tcl]
source [file join [file dirname $::study::here] tcl ngspice.tcl]

# Extract the parts and the kit cells with signoff
proc ::study::extract {root dir {names {}}} {
    if {[llength $names] == 0} {
        set names [concat [get parts] [get latch] [get kit_cells]]
    }
    file mkdir $dir
    say "extract: signoff extract [join $names { }]"
    if {[catch {exec signoff extract [file join $root signoff orderchain.toml] {*}$names \
            --to $dir 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    set text ""
    foreach name $names {
        append text [read_file [file join $dir $name.spice]] \n
    }
    return [dict create paths [lmap name $names {file join $dir $name.spice}] \
        cells [::state::read_netlist $text]]
}

# Nets of one part of a stage, in its port order
proc ::study::part_nets {cells part nets supplies} {
    set pins [dict get [get stage_pins] $part]
    set result {}
    foreach port [dict get $cells [string tolower $part] ports] {
        set key [string toupper $port]
        if {[dict exists $supplies $key]} {
            lappend result [dict get $supplies $key]
            continue
        }
        set pin [string tolower $port]
        if {![dict exists $pins $pin]} {
            error "$part has a port $port that the study table does not connect"
        }
        lappend result [dict get $nets [dict get $pins $pin]]
    }
    return $result
}

# Instances and devices of one stage and its latch. A metered stage gives
# every instance its own supply nodes, each joined to its supply through a
# 0 V source, and returns those nodes with the supply each one copies.
proc ::study::stage {cells prefix index nets supplies {metered 0}} {
    set lines {}
    set devices {}
    set copies {}
    foreach part [concat [get parts] [get latch]] letter {p a s l} {
        set instance "x${prefix}${letter}$index"
        set own $supplies
        if {$metered} {
            dict for {name net} $supplies {
                set node ${instance}_[string tolower $name]
                lappend lines "vm$node $node $net 0"
                dict set own $name $node
                dict set copies $node $net
            }
        }
        set connections [part_nets $cells $part $nets $own]
        lappend lines "$instance [join $connections { }] $part"
        lappend devices {*}[::state::flatten $cells $part $instance $connections]
    }
    return [list $lines $devices $copies]
}

# Supply sources of one circuit
proc ::study::supply_sources {prefix vdd} {
    set nets {}
    set sources {}
    dict for {name level} [get supplies] {
        set net [string tolower "${prefix}$name"]
        dict set nets $name $net
        dict set sources "v$net" [list $net [expr {$level ? $vdd : 0}]]
    }
    return [list $nets $sources]
}

# Deck head shared by every run
proc ::study::head {title corner paths} {
    set conditions [::corners::get $corner]
    set lines [list "* $title, corner $corner"]
    lappend lines ".lib \"[::corners::library]\" [dict get $conditions process]"
    foreach path $paths {
        lappend lines ".include \"$path\""
    }
    lappend lines ".temp [dict get $conditions temp]"
    return $lines
}

# Logic level of every net that a source holds
proc ::study::source_levels {sources} {
    set levels {}
    dict for {name source} $sources {
        dict set levels [lindex $source 0] [expr {[lindex $source 1] > 0}]
    }
    return $levels
}

proc ::study::source_lines {sources} {
    set lines {}
    dict for {name source} $sources {
        lassign $source net voltage
        lappend lines "$name $net 0 $voltage"
    }
    return $lines
}

# A ring of stages or a chain with a head and a tail stage
proc ::study::pipeline {cells vdd stages ring} {
    lassign [supply_sources "" $vdd] supplies sources
    dict for {net level} [get clears] {
        dict set sources v$net [list $net [expr {$level ? $vdd : 0}]]
    }
    set indices {}
    set wires {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend indices $stage
        lappend wires wire$stage
    }
    if {$ring} {
        set ends [concat $wires [lindex $wires 0]]
    } else {
        set indices [list h {*}$indices t]
        set wires [list wireh {*}$wires wire$stages wiret]
        set ends $wires
    }
    set complements [lmap wire $ends {string map {wire wn} $wire}]

    # Join each latch's D to the Q before it, round the ring or from a
    # source at 0 V at the head of a chain
    set data [lmap index $indices {format data%s $index}]
    if {$ring} {
        set inputs [list [lindex $data end] {*}[lrange $data 0 end-1]]
    } else {
        set inputs [list datain {*}[lrange $data 0 end-1]]
        dict set sources vdatain [list datain 0]
    }

    set lines {}
    foreach index $indices pred [lrange $ends 0 end-1] succ [lrange $ends 1 end] \
            pred_n [lrange $complements 0 end-1] succ_n [lrange $complements 1 end] \
            input $inputs output $data {
        set nets [dict create pred $pred succ $succ fire fire$index mc mc mc_n mc_n \
            pred_n $pred_n succ_n $succ_n data_in $input data_out $output data_n dn$index]
        lassign [stage $cells "" $index $nets $supplies] stage_lines
        lappend lines {*}$stage_lines
    }

    # Give the tail's keeper the complement of its own wire, since no stage
    # follows the chain to drive it
    if {!$ring} {
        lappend lines {*}[end_inverter wiret wnt $vdd]
    }
    foreach wire $wires {
        lappend lines "c$wire $wire 0 [get wire_load_ff]f"
    }
    foreach complement [lrange $complements 0 end-1] {
        lappend lines "c$complement $complement 0 [get complement_load_ff]f"
    }
    foreach index $indices {
        lappend lines "cfire$index fire$index 0 [get fire_strap_ff]f" "cdata$index data$index 0 [get data_load_ff]f"
    }
    return [list [concat [source_lines $sources] $lines] $wires $data]
}

# Bench inverter with its own output load, for a keeper that no stage feeds
proc ::study::end_inverter {input output vdd} {
    set half [expr {$vdd / 2.0}]
    set load [expr {[get complement_load_ff] * 1e-15}]
    set resistance [expr {[get end_inverter_ps] * 1e-12 / $load}]
    return [list "btail ${output}d 0 v = $half * (1 - tanh([get end_inverter_gain] * (v($input) - $half)))" \
        "rtail ${output}d $output $resistance" "ctail $output 0 [get complement_load_ff]f"]
}

# Initial levels of the latches' Q, alternating so that neighbours differ
proc ::study::data_levels {data vdd} {
    set levels {}
    set level 0
    foreach net $data {
        lappend levels "v($net)=[expr {$level ? $vdd : 0}]"
        set level [expr {!$level}]
    }
    return $levels
}

# Transient control block that writes the waveforms
proc ::study::transient {stop nodes file} {
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    lappend lines [format "tran 1p %.0fp 0 %sp" [expr {$stop * 1e12}] [get max_step_ps]]
    lappend lines "wrdata $file [join [lmap node $nodes {format v(%s) $node}] { }]"
    lappend lines ".endc" ".end" ""
    return $lines
}

# Deck of one ring run
proc ::study::ring_deck {cells paths corner items stop {name {}}} {
    if {$name eq ""} {
        set name ring_$items
    }
    set vdd [dict get [::corners::get $corner] vdd]
    set stages [get ring_stages]
    lassign [pipeline $cells $vdd $stages 1] lines wires data

    # Spread the items evenly round the ring
    set full {}
    for {set item 0} {$item < $items} {incr item} {
        lappend full [expr {$item * $stages / $items}]
    }
    set levels {}
    for {set wire 0} {$wire < $stages} {incr wire} {
        lappend levels "v(wire$wire)=[expr {$wire in $full ? $vdd : 0}]"
    }

    set deck [head "orderchain ring of $stages stages with $items items" $corner $paths]
    lappend deck {*}$lines ".ic [join [concat $levels [data_levels $data $vdd]] { }]"
    set nodes {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend nodes fire$stage
    }
    lappend nodes {*}$wires {*}[lmap wire $wires {string map {wire wn} $wire}]
    lappend deck {*}[transient $stop $nodes $name.txt]
    return [join $deck \n]
}

# Deck of one latency chain, forward for an item and reverse for a bubble
proc ::study::chain_deck {cells paths corner direction} {
    set vdd [dict get [::corners::get $corner] vdd]
    set stages [get chain_stages]
    lassign [pipeline $cells $vdd $stages 0] lines wires data

    # Forward: one item at the head. Reverse: every wire full but the last.
    set levels {}
    foreach wire $wires {
        if {$direction eq "forward"} {
            set full [expr {$wire in {wireh wiret}}]
        } else {
            set full [expr {$wire ne "wiret"}]
        }
        lappend levels "v($wire)=[expr {$full ? $vdd : 0}]"
    }
    set deck [head "orderchain $direction latency of $stages stages" $corner $paths]
    lappend deck {*}$lines ".ic [join [concat $levels [data_levels $data $vdd]] { }]"
    set nodes [list fireh]
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend nodes fire$stage
    }
    lappend nodes firet {*}$wires
    set stop [expr {($stages + 2) * [get stage_limit_ps] * 1e-12}]
    lappend deck {*}[transient $stop $nodes chain_$direction.txt]
    return [join $deck \n]
}

# Run decks side by side, as many at once as there are cores
proc ::study::run_decks {dir jobs} {

    # Run in the folder, whose .spiceinit ngspice reads and where wrdata writes
    set here [pwd]
    cd $dir
    try {
        return [run_in_folder $dir $jobs]
    } finally {
        cd $here
    }
}

proc ::study::run_in_folder {dir jobs} {
    set cores [exec nproc]
    set waiting $jobs
    set running {}
    set outputs {}
    set ::study::finished {}
    set started [clock milliseconds]
    set total [dict size $jobs]
    set done 0
    while {[dict size $waiting] > 0 || [dict size $running] > 0} {
        while {[dict size $running] < $cores && [dict size $waiting] > 0} {
            set name [lindex [dict keys $waiting] 0]
            set deck [dict get $waiting $name]
            dict unset waiting $name
            set channel [start_ngspice $deck]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::study::collect $name $channel]
            dict set running $name [list $channel [clock milliseconds]]
            set ::study::text($name) ""
        }
        vwait ::study::finished
        foreach name $::study::finished {
            lassign [dict get $running $name] channel begun
            dict unset running $name
            fconfigure $channel -blocking 1
            set log [file join $dir $name.log]
            set text $::study::text($name)
            unset ::study::text($name)
            write_file $log $text

            # Stop every other run when one fails
            if {[catch {close $channel} message]} {
                foreach other [dict keys $running] {
                    set other_channel [lindex [dict get $running $other] 0]
                    catch {exec kill {*}[pid $other_channel]}
                    catch {close $other_channel}
                }
                set first [lsearch -inline -regexp [split $text \n] {(?i)error|could not}]
                error "$name: ngspice failed (see $log)[expr {$first eq "" ? "" : ": [string trim $first]"}]"
            }
            dict set outputs $name $text
            incr done
            say [format "  %s done in %.1f s (%d of %d, %.1f s since the start)" $name \
                [expr {([clock milliseconds] - $begun) / 1000.0}] $done $total \
                [expr {([clock milliseconds] - $started) / 1000.0}]]
        }
        set ::study::finished {}
    }
    return $outputs
}

# Gather output of a running deck until its end
proc ::study::collect {name channel} {
    append ::study::text($name) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ::study::finished $name
    }
}

# Working folder with the kit's ngspice settings
proc ::study::folder {root corner kind} {
    set dir [file join $root build sim $corner $kind]
    file delete -force $dir
    file mkdir $dir
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    return $dir
}

# Supply, run folder and extracted netlists of one study at one corner
proc ::study::start {root corner kind} {
    set vdd [dict get [::corners::get $corner] vdd]
    set dir [folder $root $corner $kind]
    return [list $vdd $dir [extract $root [file join $dir extracted]]]
}

proc ::study::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Ring and latency study at one corner
proc ::study::ring {root corner} {
    lassign [start $root $corner ring] vdd dir netlists
    set cells [dict get $netlists cells]
    set paths [dict get $netlists paths]
    set stages [get chain_stages]

    # Latency chains first, since they set the length of each ring run
    say "ring $corner: latency chains of $stages stages, forward and reverse"
    set jobs {}
    foreach direction {forward reverse} {
        set deck [file join $dir chain_$direction.spice]
        write_file $deck [chain_deck $cells $paths $corner $direction]
        dict set jobs chain_$direction $deck
    }
    set outputs [run_decks $dir $jobs]
    set names {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend names fire$stage
    }
    for {set wire 0} {$wire <= $stages} {incr wire} {
        lappend names wire$wire
    }
    set latency {}
    foreach direction {forward reverse} {
        ngspice_check [dict get $outputs chain_$direction]
        set waves [::measure::waves [read_file [file join $dir chain_$direction.txt]] $names]
        dict set latency $direction [::measure::latency $waves $stages $vdd $direction]
    }
    set forward [lindex [dict get $latency forward stage] 0]
    set reverse [lindex [dict get $latency reverse stage] 0]

    # Ring runs at every occupancy, then longer runs of those whose items
    # were still drifting apart
    set ring_stages [get ring_stages]
    set settle [get settle_periods]
    say "ring $corner: $ring_stages-stage ring at [llength [get occupancies]] occupancies,\
        [expr {$settle + [get window_periods] + 1}] rises of fire0 each, on [exec nproc] cores"
    lassign [ring_pass $cells $paths $corner $dir [get occupancies] $settle ring $forward $reverse $vdd] \
        results stops
    set drifting [dict keys [dict filter $results script {items result} {
        expr {[dict exists $result code] && [dict get $result code] eq "REPEAT"}}]]
    if {[llength $drifting] > 0} {
        set settle [get long_settle_periods]
        say "ring $corner: no repeat at [join $drifting {, }] items, running again with\
            [expr {$settle + [get window_periods] + 1}] rises"
        lassign [ring_pass $cells $paths $corner $dir $drifting $settle ring_long $forward $reverse $vdd] \
            long long_stops
        set results [dict merge $results $long]
        set stops [dict merge $stops $long_stops]
    }
    set undecided {}
    dict for {items result} $results {
        if {[dict exists $result message]} {
            lappend undecided "$items items: [dict get $result message]"
        }
    }
    set report [ring_report $corner $vdd $results $latency $stops]
    write_file [file join $dir report.txt] $report
    say $report
    if {[llength $undecided] > 0} {
        error "ring $corner: [join $undecided {; }]"
    }
    return $results
}

# Length of a ring run that holds settle and window periods of fire0, from
# the period that the latencies predict at that occupancy
proc ::study::ring_stop {items forward reverse settle} {
    set stages [get ring_stages]
    set period [expr {max($stages * $forward / $items, $stages * $reverse / ($stages - $items))}]
    return [expr {[get run_margin] * ($settle + [get window_periods] + 1) * $period}]
}

# Run and measure the ring at some occupancies with one settling length. An
# occupancy that stalls or holds no repeat gets zero throughput, its reason
# and its error code.
proc ::study::ring_pass {cells paths corner dir occupancies settle kind forward reverse vdd} {
    set ring_stages [get ring_stages]
    set stops {}
    set order {}
    foreach items $occupancies {
        set stop [ring_stop $items $forward $reverse $settle]
        dict set stops $items $stop
        set deck [file join $dir ${kind}_$items.spice]
        write_file $deck [ring_deck $cells $paths $corner $items $stop ${kind}_$items]
        lappend order [list $stop ${kind}_$items $deck]
    }

    # Start the longest runs first
    set jobs {}
    foreach run [lsort -real -decreasing -index 0 $order] {
        dict set jobs [lindex $run 1] [lindex $run 2]
    }
    set outputs [run_decks $dir $jobs]
    set names {}
    for {set stage 0} {$stage < $ring_stages} {incr stage} {
        lappend names fire$stage wire$stage wn$stage
    }
    set results {}
    foreach items $occupancies {
        ngspice_check [dict get $outputs ${kind}_$items]
        set waves [::measure::waves [read_file [file join $dir ${kind}_$items.txt]] $names]
        if {[catch {::measure::ring $waves $ring_stages $vdd [dict get $stops $items] \
                $settle [get window_periods] [get stall_gap_cycles] \
                [get repeat_tolerance]} result options]} {
            set code [lindex [dict get $options -errorcode] 1]
            if {$code ni {STALL REPEAT}} {
                return -options $options $result
            }
            set result [dict create throughput 0.0 message $result code $code]
        }
        dict set result settle $settle
        dict set results $items $result
    }
    return [list $results $stops]
}

# Tables of the ring study
proc ::study::ring_report {corner vdd results latency stops} {
    set window [get window_periods]
    set lines {}
    lappend lines "" "Ring of [get ring_stages] stages at $corner (VDD $vdd V),\
        [get wire_load_ff] fF on each state wire, and [get latch]'s G and\
        [get fire_strap_ff] fF of strap on each fire"
    set columns "%5s %6s %8s %6s %7s %8s %9s %9s %9s %8s %9s %10s %8s %8s %8s %8s"
    lappend lines [format $columns items settle run_ns rises repeat sums_% cycle_ps steady_ps spread_ps \
        GDI/s width_ps overlap_ps wire_max wire_min wn_max wn_min]
    lappend lines "  cycle is the mean of the last $window periods, a whole number of repeats, whose sums\
        agree within sums_%, after settle periods;" "  width is the mean fire pulse, overlap the greatest\
        of neighbouring fire pulses (a gap is negative), wn the complements"
    dict for {items result} $results {
        set settle [expr {[dict exists $result settle] ? [dict get $result settle] : "-"}]
        if {[dict get $result throughput] == 0} {
            lappend lines [format $columns $items $settle [format %.2f [expr {[dict get $stops $items] * 1e9}]] \
                - - - - - - 0.000 - - - - - -]
            continue
        }
        set extremes {}
        foreach key {levels complements} {
            set high -1e9
            set low 1e9
            dict for {wire pair} [dict get $result $key] {
                set high [expr {max($high, [lindex $pair 0])}]
                set low [expr {min($low, [lindex $pair 1])}]
            }
            lappend extremes [format %.3f $high] [format %.3f $low]
        }
        lappend lines [format $columns $items $settle [format %.2f [expr {[dict get $stops $items] * 1e9}]] \
            [dict get $result rises] [dict get $result repeat] \
            [format %.3f [expr {100 * [dict get $result repeat_spread]}]] \
            [ps [dict get $result cycle]] [ps [dict get $result steady_cycle]] \
            [ps [expr {[dict get $result longest] - [dict get $result shortest]}]] \
            [format %.3f [dict get $result throughput]] \
            [ps [lindex [dict get $result width] 0]] [ps [lindex [dict get $result overlap] 2]] \
            {*}$extremes]
    }

    # Levels of every wire and complement at every occupancy that ran
    set best [::measure::best $results]
    set result [dict get $results $best]
    foreach key {levels complements} title {{state wire} complement} prefix {wire wn} {
        set names {}
        for {set wire 0} {$wire < [get ring_stages]} {incr wire} {
            lappend names [format %13s $prefix$wire]
        }
        lappend lines "" "Highest and lowest level of each $title in steady state, V"
        lappend lines [format "%5s %s" items [join $names {}]]
        dict for {items each} $results {
            if {[dict get $each throughput] == 0} {
                continue
            }
            lappend lines [format "%5d %s" $items [join [lmap {wire pair} [dict get $each $key] {
                format %13s [format "%.3f/%.3f" {*}$pair]
            }] {}]]
        }
    }

    lappend lines "" "Latency per stage over [get chain_stages] stages, ps (mean, least, greatest)"
    lappend lines [format "%-8s %-22s %-22s %s" direction input_to_fire fire_to_wire stage]
    foreach direction {forward reverse} {
        set row [dict get $latency $direction]
        lappend lines [format "%-8s %-22s %-22s %s" $direction \
            {*}[lmap key {input output stage} {
                join [lmap value [dict get $row $key] {ps $value}] /
            }]]
    }
    lappend lines "  forward input is pred rising, reverse input is succ falling"

    # Headline, with the raw rises that give it
    if {[dict get $result throughput] == 0} {
        lappend lines "" [format "ring %s: no occupancy gave a cycle, 0.000 GDI/s" $corner]
        return [join $lines \n]
    }
    lappend lines "" [format "fire0 rises %s ps and %s ps, %d periods apart" \
        [ps [dict get $result first_counted]] [ps [dict get $result window_end]] $window]
    lappend lines [format "ring %s: best occupancy %d items, cycle %s ps over %d periods\
        (%d repeats of %d), %.3f GDI/s" $corner $best [ps [dict get $result cycle]] $window \
        [expr {$window / [dict get $result repeat]}] [dict get $result repeat] \
        [dict get $result throughput]]
    return [join $lines \n]
}

# Bits of a leak chain's latches, the head's D first: a fixed draw from a
# seed, so that every chain holds the same bits in the same stages
proc ::study::leak_bits {count seed} {
    expr {srand($seed)}
    set bits {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend bits [expr {rand() < 0.5 ? 1 : 0}]
    }
    return $bits
}

# Refuse bits that hold one value only in the stages that a difference of
# chains covers, since the figure per held bit must count both values
proc ::study::check_bits {bits first last} {
    if {[llength $bits] <= $last + 1} {
        error "the pattern has [llength $bits] bits, too few for stage $last"
    }
    set held [lrange $bits [expr {$first + 1}] [expr {$last + 1}]]
    if {0 ni $held || 1 ni $held} {
        error "the latches of stages $first to $last all hold [lindex $held 0]"
    }
    return $held
}

# One stalled chain: nets, sources, devices and the levels meant
proc ::study::leak_chain {cells vdd prefix stages full bits} {
    lassign [supply_sources $prefix $vdd] supplies sources
    set fixed [source_levels $sources]
    dict for {net level} [get clears] {
        dict set sources v${prefix}$net [list ${prefix}$net [expr {$level ? $vdd : 0}]]
        dict set fixed ${prefix}$net $level
    }

    # Head EMPTY, then every wire FULL for a full chain, the ends on sources
    set meant {}
    for {set wire 0} {$wire <= $stages} {incr wire} {
        dict set meant ${prefix}wire$wire [expr {$full && $wire > 0}]
    }
    foreach wire [list 0 $stages] name {head tail} {
        set net ${prefix}wire$wire
        dict set sources v${prefix}$name [list $net [expr {[dict get $meant $net] ? $vdd : 0}]]
        dict set fixed $net [dict get $meant $net]
    }

    # Hold the tail's complement on a source too, since no stage drives it
    set net ${prefix}wn$stages
    set level [expr {![dict get $meant ${prefix}wire$stages]}]
    dict set sources v${prefix}tail_n [list $net [expr {$level ? $vdd : 0}]]
    dict set fixed $net $level

    # Hold the first latch's D on a source at the pattern's first bit
    set net ${prefix}din
    dict set sources v$net [list $net [expr {[lindex $bits 0] ? $vdd : 0}]]
    dict set fixed $net [lindex $bits 0]

    set lines {}
    set devices {}
    set metered {}
    set input $net
    for {set stage 0} {$stage < $stages} {incr stage} {
        set next [expr {$stage + 1}]
        set nets [dict create pred ${prefix}wire$stage succ ${prefix}wire$next \
            fire ${prefix}fire$stage mc ${prefix}mc mc_n ${prefix}mc_n \
            pred_n ${prefix}wn$stage succ_n ${prefix}wn$next \
            data_in $input data_out ${prefix}data$stage data_n ${prefix}dn$stage]
        # Meter every instance's supplies. With one source feeding the wells
        # of every instance, ngspice's current in it came out 0.17 pA from
        # the sum of the instances' own currents in an 8-stage chain at tt,
        # while the sources at 0 V and the devices' currents agreed.
        lassign [stage $cells $prefix $stage $nets $supplies 1] stage_lines stage_devices copies
        lappend lines {*}$stage_lines
        lappend devices {*}$stage_devices
        dict for {node net} $copies {
            dict set fixed $node [dict get $fixed $net]
            dict set metered $node [dict get $fixed $net]
        }
        dict set meant ${prefix}fire$stage 0
        dict set meant ${prefix}wn$stage [expr {![dict get $meant ${prefix}wire$stage]}]
        dict set meant ${prefix}data$stage [lindex $bits $next]
        set input ${prefix}data$stage
    }
    set inner [dict filter $meant script {net level} {expr {![dict exists $fixed $net]}}]
    set values [::state::resolve $devices [dict merge $fixed $inner]]
    return [dict create lines $lines sources $sources devices $devices values $values \
        fixed $fixed checked $meant metered $metered]
}

# Nets of one cell in its port order, from its supplies and a net for
# each other pin, named in capitals
proc ::study::cell_nets {cells cell supplies nets} {
    set connections {}
    foreach port [dict get $cells [string tolower $cell] ports] {
        set key [string toupper $port]
        if {[dict exists $supplies $key]} {
            lappend connections [dict get $supplies $key]
        } elseif {[dict exists $nets $key]} {
            lappend connections [dict get $nets $key]
        } else {
            error "$cell has a port $port that the study table does not connect"
        }
    }
    return $connections
}

# One kit cell in one data and stored state
proc ::study::leak_kit {cells vdd prefix cell data stored} {
    lassign [supply_sources $prefix $vdd] supplies sources
    set fixed [source_levels $sources]
    set nets [dict map {pin net} [dict get [get kit_pins] $cell] {format %s%s $prefix $net}]
    set connections [cell_nets $cells $cell $supplies $nets]
    dict set sources v${prefix}data [list ${prefix}data [expr {$data ? $vdd : 0}]]
    dict set sources v${prefix}clock [list ${prefix}clock 0]
    dict set fixed ${prefix}data $data
    dict set fixed ${prefix}clock 0
    set instance x${prefix}cell
    set devices [::state::flatten $cells $cell $instance $connections]
    set values [::state::resolve $devices $fixed [list ${prefix}q $stored]]
    return [dict create lines [list "$instance [join $connections { }] $cell"] \
        sources $sources devices $devices values $values fixed $fixed \
        checked [dict create ${prefix}q $stored]]
}

# Every circuit of the leakage deck
proc ::study::leak_circuits {cells vdd} {
    set circuits {}
    lassign [lsort -integer [get leak_chains]] short long
    set bits [leak_bits $long [get leak_seed]]
    check_bits $bits $short [expr {$long - 1}]
    foreach stages [get leak_chains] {
        foreach state {full empty} {
            dict set circuits "chain $stages $state" [leak_chain $cells $vdd \
                c$stages[string index $state 0]_ $stages [expr {$state eq "full"}] $bits]
        }
    }
    foreach cell [concat [get kit_cells] [get latch]] {
        set short [lindex [split $cell _] end-1]
        foreach data {0 1} {
            foreach stored {0 1} {
                dict set circuits "$short D$data Q$stored" \
                    [leak_kit $cells $vdd ${short}_d${data}q${stored}_ $cell $data $stored]
            }
        }
    }
    return $circuits
}

# Devices of the stages and latches that the long full chain adds to the
# short one, each with its stage number
proc ::study::breakdown_devices {circuits} {
    lassign [lsort -integer [get leak_chains]] short long
    set prefix c${long}f_
    set result {}
    foreach device [dict get $circuits "chain $long full" devices] {
        if {[regexp "^x${prefix}\[pasl\](\\d+)\\." [lindex $device 0] -> stage] && $stage >= $short} {
            lappend result $device
        }
    }
    if {[llength $result] == 0} {
        error "stages $short to [expr {$long - 1}] of the $long-stage chain have no devices"
    }
    return $result
}

proc ::study::model_vector {device parameter} {
    lassign $device name type drain gate source body model
    return "@m.$name.m$model\[$parameter\]"
}

# Operating-point deck at one gmin
proc ::study::leak_deck {circuits paths corner gmin} {
    set vdd [dict get [::corners::get $corner] vdd]
    set deck [head "orderchain sleep leakage at gmin $gmin" $corner $paths]
    lappend deck ".option gmin=$gmin abstol=[get abstol]"
    set sets {}
    set floating {}
    dict for {name circuit} $circuits {
        lappend deck "" "* $name"
        lappend deck {*}[source_lines [dict get $circuit sources]]
        lappend deck {*}[dict get $circuit lines]

        # Start every metered supply node at its rail, since ngspice gives
        # a node behind a 0 V source no start of its own
        if {[dict exists $circuit metered]} {
            dict for {node level} [dict get $circuit metered] {
                lappend sets "v($node)=[expr {$level ? $vdd : 0}]"
            }
        }

        # Set every node that no source holds, mid-rail where no device drives it
        set values [dict get $circuit values]
        foreach node [::state::nodes [dict get $circuit devices] [dict get $circuit fixed]] {
            if {[dict exists $values $node]} {
                lappend sets "v($node)=[expr {[dict get $values $node] ? $vdd : 0}]"
            } else {
                lappend sets "v($node)=[expr {$vdd / 2.0}]"
                lappend floating $node
            }
        }
    }
    for {set start 0} {$start < [llength $sets]} {incr start 8} {
        lappend deck ".nodeset [join [lrange $sets $start [expr {$start + 7}]] { }]"
    }

    lappend deck "" .control "set num_threads=1" "set numdgt=8" op
    set printed {}
    dict for {name circuit} $circuits {
        foreach source [dict keys [dict get $circuit sources]] {
            lappend printed "i($source)"
        }
        foreach node [dict keys [dict get $circuit checked]] {
            lappend printed "v($node)"
        }
    }
    foreach device [breakdown_devices $circuits] {
        foreach parameter {id vds vgs vbs igidl igisl ibd ibs isub igs igd igb} {
            lappend printed [model_vector $device $parameter]
        }
    }
    foreach vector $printed {
        lappend deck "print $vector"
    }
    lappend deck .endc .end ""
    return [list [join $deck \n] $printed $floating]
}

proc ::study::pa {amperes} {
    return [format %.3f [expr {$amperes * 1e12}]]
}

# Sleep leakage at one corner
proc ::study::leak {root corner} {
    lassign [start $root $corner leak] vdd dir netlists
    set circuits [leak_circuits [dict get $netlists cells] $vdd]
    set gmins [get gmins]

    say "leak $corner: chains of [join [get leak_chains] { and }] stages full and empty, a\
        [get latch] on every fire, [join [concat [get kit_cells] [get latch]] {, }] in four states\
        each, op at gmin [join $gmins { and }]"
    set jobs {}
    set printed {}
    foreach gmin $gmins {
        set deck [file join $dir leak_$gmin.spice]
        lassign [leak_deck $circuits [dict get $netlists paths] $corner $gmin] text printed floating
        write_file $deck $text
        dict set jobs leak_$gmin $deck
    }
    if {[llength $floating] > 0} {
        say "  [llength $floating] nodes sit between off devices and start at VDD/2:\
            [join $floating {, }]"
    }
    set outputs [run_decks $dir $jobs]

    set figures {}
    set problems {}
    foreach gmin $gmins {
        set values [ngspice_values [dict get $outputs leak_$gmin] $printed]
        dict set figures $gmin values $values
        dict for {name circuit} $circuits {
            set voltages {}
            set currents {}
            set sources {}
            foreach node [dict keys [dict get $circuit checked]] {
                dict set voltages $node [dict get $values "v($node)"]
            }
            dict for {source pair} [dict get $circuit sources] {
                dict set currents $source [dict get $values "i($source)"]
                dict set sources $source [lindex $pair 1]
            }
            foreach problem [::measure::off_rail $voltages [dict get $circuit checked] \
                    $vdd [get rail_tolerance]] {
                lappend problems "gmin $gmin, $name: $problem"
            }
            set balance [::measure::balance $sources $currents $vdd]
            set problem [::measure::unbalanced {*}$balance [get balance_limit]]
            if {$problem ne ""} {
                lappend problems "gmin $gmin, $name: $problem"
            }
            dict set figures $gmin circuits $name [dict create voltages $voltages \
                currents $currents power [::measure::power $sources $currents] balance $balance]
        }

        # Per stage from the long and the short chain
        lassign [lsort -integer [get leak_chains]] short long
        foreach state {full empty} {
            dict set figures $gmin stage $state [::measure::per_stage \
                [dict get $figures $gmin circuits "chain $long $state" power] $long \
                [dict get $figures $gmin circuits "chain $short $state" power] $short $vdd]
            dict set figures $gmin ground $state [::measure::per_stage \
                [lindex [dict get $figures $gmin circuits "chain $long $state" balance] 1] $long \
                [lindex [dict get $figures $gmin circuits "chain $short $state" balance] 1] $short 1.0]
        }
        foreach cell [concat [get kit_cells] [get latch]] {
            set short_name [lindex [split $cell _] end-1]
            set sum 0.0
            foreach state {D0\ Q0 D0\ Q1 D1\ Q0 D1\ Q1} {
                set sum [expr {$sum + [dict get $figures $gmin circuits "$short_name $state" power] / $vdd}]
            }
            dict set figures $gmin kit $short_name [expr {$sum / 4}]
        }
    }

    # Kit cells in the kit's own Liberty, as a second source
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__[dict get [get kit_liberty] $corner].lib]
    set text [read_file $liberty]
    foreach cell [get kit_cells] {
        set pins [dict get [get kit_pins] $cell]
        set clock [lindex $pins [expr {[lsearch -exact $pins clock] - 1}]]
        lassign [::measure::liberty_leakage $text $cell $clock] power count
        dict set figures liberty [lindex [split $cell _] end-1] \
            [list [expr {$power / $vdd}] $count $clock [file tail $liberty]]
    }

    # Device breakdown at the first gmin
    set first [lindex $gmins 0]
    set rows {}
    set values [dict get $figures $first values]
    foreach device [breakdown_devices $circuits] {
        set parameters {}
        foreach parameter {id vds vgs vbs igidl igisl ibd ibs isub igs igd igb} {
            dict set parameters $parameter [dict get $values [model_vector $device $parameter]]
        }
        set parts [::measure::device_power $parameters]
        set total 0.0
        dict for {part power} $parts {
            set total [expr {$total + $power}]
        }
        lappend rows [list $device $parts $total]
    }
    set rows [lsort -real -decreasing -index 2 $rows]

    set report [leak_report $corner $vdd $circuits $figures $rows]
    write_file [file join $dir report.txt] $report
    say $report

    # Checks that fail the command
    set failures $problems
    foreach pair [list [list stage full] [list stage empty] {*}[lmap cell [concat [get kit_cells] [get latch]] {
            list kit [lindex [split $cell _] end-1]}]] {
        set a [dict get $figures $first {*}$pair]
        set b [dict get $figures [lindex $gmins 1] {*}$pair]
        if {[::measure::disagreement $a $b] > [get gmin_agreement]} {
            lappend failures "[join $pair { }] reads [pa $a] pA at gmin $first and [pa $b] pA\
                at gmin [lindex $gmins 1], more than [expr {[get gmin_agreement] * 100}]% apart"
        }
    }
    set sum [breakdown_mean $rows $vdd]
    set stage [dict get $figures $first stage full]
    if {[::measure::disagreement $sum $stage] > [get breakdown_agreement]} {
        lappend failures "the devices of the added stages and latches sum to [pa $sum] pA a bit\
            and the chains give [pa $stage] pA, more than [expr {[get breakdown_agreement] * 100}]% apart"
    }
    if {[llength $failures] > 0} {
        error "leak $corner: [join $failures {; }]"
    }
    return $figures
}

# Mean leakage per held bit of the breakdown's devices, in A
proc ::study::breakdown_mean {rows vdd} {
    lassign [lsort -integer [get leak_chains]] short long
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 2]}]
    }
    return [expr {$sum / $vdd / ($long - $short)}]
}

# Tables of the leakage study
proc ::study::leak_report {corner vdd circuits figures rows} {
    set gmins [get gmins]
    set first [lindex $gmins 0]
    set lines {}

    # Levels of every checked node
    lappend lines "" "Levels at gmin $first, V, from the first node"
    dict for {name circuit} $circuits {
        set voltages [dict get $figures $first circuits $name voltages]
        foreach kind {wire wn fire data q} {
            set nodes [lsort -dictionary [lsearch -all -inline -regexp [dict keys $voltages] "_$kind\\d*\$"]]
            if {[llength $nodes] == 0} {
                continue
            }
            lappend lines [format "%-16s %-5s %s" $name $kind [join [lmap node $nodes {
                format %.3f [dict get $voltages $node]}] { }]]
        }
    }

    # Raw source currents
    foreach gmin $gmins {
        lappend lines "" "Source currents at gmin $gmin, pA (into the positive terminal)"
        dict for {name circuit} $circuits {
            set currents [dict get $figures $gmin circuits $name currents]
            lappend lines [format "%-16s %s" $name [join [lmap {source current} $currents {
                regexp {_(tail_n|mc_n|[a-z]+)$} $source -> label
                format "%s %s" $label [pa $current]}] {, }]]
        }
    }

    # Power of each circuit over VDD
    lappend lines "" "Power of every source over VDD, pA"
    lappend lines [format "%-16s %s" circuit [join [lmap gmin $gmins {format "%12s" "gmin $gmin"}] { }]]
    dict for {name circuit} $circuits {
        lappend lines [format "%-16s %s" $name [join [lmap gmin $gmins {
            format %12s [pa [expr {[dict get $figures $gmin circuits $name power] / $vdd}]]}] { }]]
    }

    # Both sides of each circuit's current balance
    lappend lines "" "Balance of the sources, pA: out of those at VDD, into those at 0 V, and the\
        difference (limit [expr {[get balance_limit] * 100}]% of the larger side)"
    lappend lines [string trimright [format "%-16s %s" circuit [join [lmap gmin $gmins {
        format "%-30s" "gmin $gmin"}] {   }]]]
    lappend lines [format "%-16s %s" "" [join [lmap gmin $gmins {format "%9s %9s %10s" out in difference}] {   }]]
    dict for {name circuit} $circuits {
        lappend lines [format "%-16s %s" $name [join [lmap gmin $gmins {
            lassign [dict get $figures $gmin circuits $name balance] out into
            format "%9s %9s %10s" [pa $out] [pa $into] [pa [expr {$out - $into}]]
        }] {   }]]
    }

    # Per stage and per kit cell
    lassign [lsort -integer [get leak_chains]] short long
    lappend lines "" "Leakage per held bit, a stage and its latch, ($long-stage chain - $short-stage chain)\
        / [expr {$long - $short}], pA"
    foreach state {full empty} {
        lappend lines [format "%-16s %s" "bit $state" [join [lmap gmin $gmins {
            format %12s [pa [dict get $figures $gmin stage $state]]}] { }]]
    }
    foreach state {full empty} {
        lappend lines [format "%-16s %s   into the sources at 0 V" "bit $state" [join [lmap gmin $gmins {
            format %12s [pa [dict get $figures $gmin ground $state]]}] { }]]
    }
    foreach cell [dict keys [dict get $figures $first kit]] {
        lappend lines [format "%-16s %s" "$cell mean" [join [lmap gmin $gmins {
            format %12s [pa [dict get $figures $gmin kit $cell]]}] { }]]
    }

    dict for {cell entry} [dict get $figures liberty] {
        lassign $entry current count clock file
        lappend lines [format "%-16s %12s   mean of the %d states with %s LO in %s" \
            "$cell Liberty" [pa $current] $count $clock $file]
    }

    # Split of the full stage by source
    set split {}
    set long_currents [dict get $figures $first circuits "chain $long full" currents]
    set short_currents [dict get $figures $first circuits "chain $short full" currents]
    foreach source [dict keys $long_currents] {
        set kind [regsub {^v[a-z0-9]+_} $source {}]
        set other [regsub {^(v[a-z]+)[0-9]+} $source "\\1$short"]
        set voltage [lindex [dict get $circuits "chain $long full" sources $source] 1]
        set difference [expr {-([dict get $long_currents $source] - [dict get $short_currents $other]) / ($long - $short)}]
        lappend split [format "%s %s pA (%s V)" $kind [pa $difference] $voltage]
    }
    lappend lines "Current out of each source per full held bit at gmin $first: [join $split {, }]"

    # Device breakdown of one stage and its latch
    set stage_number [get breakdown_stage]
    set bits [leak_bits $long [get leak_seed]]
    lappend lines "" "Devices of stage $stage_number of the full $long-stage chain, whose latch holds\
        [lindex $bits [expr {$stage_number + 1}]] with D at [lindex $bits $stage_number], at gmin $first,\
        power over VDD in pA"
    lappend lines [format "%-22s %-26s %-28s %9s %9s %9s %9s %9s" device model nets \
        channel gidl junction gate total]
    set sum 0.0
    foreach row $rows {
        lassign $row device parts total
        lassign $device name type drain gate source body model sizes
        regexp {^x[^_]+_([pasl])([0-9]+)\.(.*)$} $name -> letter number local
        if {$number != $stage_number} {
            continue
        }
        set sum [expr {$sum + $total}]
        set part [lindex [concat [get parts] [get latch]] [string first $letter pasl]]
        set nets [lmap node [list $gate $drain $source] {regsub {^[^.]*\.|^c[0-9]+[fe]_} $node {}}]
        lappend lines [format "%-22s %-26s %-28s %9s %9s %9s %9s %9s" "$part [string toupper $local]" \
            "[regsub {sky130_fd_pr__} $model {}] [dict get $sizes w]/[dict get $sizes l]" \
            [format "g=%s d=%s s=%s" {*}$nets] \
            {*}[lmap part {channel gidl junction gate} {pa [expr {[dict get $parts $part] / $vdd}]}] \
            [pa [expr {$total / $vdd}]]]
    }
    set stage [dict get $figures $first stage full]
    set mean [breakdown_mean $rows $vdd]
    lappend lines [format "sum of the devices of stage %d %s pA; of stages %d to %d %s pA a bit, against\
        %s pA from the chains (%.2f%% apart)" $stage_number [pa [expr {$sum / $vdd}]] $short \
        [expr {$long - 1}] [pa $mean] [pa $stage] [expr {100 * [::measure::disagreement $mean $stage]}]]

    set ratios {}
    set latch [dict get $figures $first kit latch]
    foreach cell [lsearch -all -inline -not -exact [dict keys [dict get $figures $first kit]] latch] {
        lappend ratios [format "%.2f x %s (%s pA)" \
            [expr {$stage / [dict get $figures $first kit $cell]}] $cell [pa [dict get $figures $first kit $cell]]]
    }
    lappend lines [format "leak %s: per held bit %s pA full, %s pA empty, %s; latch %s pA, %.2f x dlxtp" \
        $corner [pa $stage] [pa [dict get $figures $first stage empty]] [join $ratios {, }] [pa $latch] \
        [expr {$latch / [dict get $figures $first kit dlxtp]}]]
    return [join $lines \n]
}
