# Switch-level states of extracted netlists

namespace eval ::state {}

# Give the lines of a netlist with each continuation joined to its line
proc ::state::lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist starts with a continuation line" {} {STATE NETLIST}
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Read the ports and transistors of every subcircuit
proc ::state::read_netlist {text} {
    set lines [lines $text]

    set cells {}
    set cell ""
    foreach line $lines {
        set line [string tolower $line]
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $fields 0] {
            .subckt {
                set cell [lindex $fields 1]
                set ports [lmap field [lrange $fields 2 end] {
                    if {[string match *=* $field]} continue
                    set field
                }]
                dict set cells $cell [dict create ports $ports devices {}]
            }
            .ends {
                set cell ""
            }
            x* {
                if {$cell eq ""} {
                    error "device outside a subcircuit: $line" {} {STATE NETLIST}
                }
                lassign $fields name drain gate source body model
                set sizes {}
                foreach field [lrange $fields 6 end] {
                    if {[regexp {^(w|l)=(\S+)$} $field -> key value]} {
                        dict set sizes $key $value
                    }
                }
                if {[regexp {pfet} $model]} {
                    set type p
                } elseif {[regexp {nfet} $model]} {
                    set type n
                } else {
                    error "$cell: $name is a $model, not a transistor" {} {STATE NETLIST}
                }
                dict with cells $cell {
                    lappend devices [list $name $type $drain $gate $source $body $model $sizes]
                }
            }
            c* {
                if {$cell eq ""} {
                    error "capacitor outside a subcircuit: $line" {} {STATE NETLIST}
                }
            }
            default {
                error "netlist line not read: $line" {} {STATE NETLIST}
            }
        }
    }
    if {$cell ne ""} {
        error "subcircuit $cell has no .ends" {} {STATE NETLIST}
    }
    return $cells
}

# Devices of one instance with its nodes named as ngspice names them
proc ::state::flatten {cells cell instance connections} {
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell in the netlists" {} {STATE NETLIST}
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $connections]} {
        error "$instance: $cell has [llength $ports] ports, given [llength $connections] nets" \
            {} {STATE NETLIST}
    }
    set map {}
    foreach port $ports net $connections {
        dict set map $port [string tolower $net]
    }
    set result {}
    foreach device [dict get $cells $cell devices] {
        lassign $device name type drain gate source body model sizes
        set nodes [lmap node [list $drain $gate $source $body] {
            if {[dict exists $map $node]} {
                dict get $map $node
            } else {
                string tolower "$instance.$node"
            }
        }]
        lappend result [list [string tolower "$instance.$name"] $type {*}$nodes $model $sizes]
    }
    return $result
}

# Find the root of a node in a union table
proc ::state::root {parentsVar node} {
    upvar 1 $parentsVar parents
    while {[dict exists $parents $node] && [dict get $parents $node] ne $node} {
        set node [dict get $parents $node]
    }
    return $node
}

# Levels that follow from the known nodes through conducting devices
proc ::state::settle {devices known} {
    set values $known
    while 1 {
        set parents {}
        foreach device $devices {
            lassign $device name type drain gate source
            foreach node [list $drain $source] {
                if {![dict exists $parents $node]} {
                    dict set parents $node $node
                }
            }
            if {![dict exists $values $gate]} {
                continue
            }
            set level [dict get $values $gate]
            if {($type eq "n" && $level == 1) || ($type eq "p" && $level == 0)} {
                set first [root parents $drain]
                set second [root parents $source]
                if {$first ne $second} {
                    dict set parents $first $second
                }
            }
        }

        # Give each group the level of its known node
        set levels {}
        set drivers {}
        dict for {node level} $known {
            if {![dict exists $parents $node]} {
                continue
            }
            set group [root parents $node]
            if {[dict exists $levels $group] && [dict get $levels $group] != $level} {
                error "[dict get $drivers $group] and $node are joined through conducting\
                    devices at different levels" {} {STATE SHORT}
            }
            dict set levels $group $level
            dict set drivers $group $node
        }
        set next $known
        foreach node [dict keys $parents] {
            set group [root parents $node]
            if {[dict exists $levels $group]} {
                dict set next $node [dict get $levels $group]
            }
        }
        if {[dict size $next] == [dict size $values]} {
            return $next
        }
        set values $next
    }
}

# Levels of every node, choosing the state of each loop left open
proc ::state::resolve {devices fixed {wanted {}}} {
    set known $fixed
    set gates [lsort -unique [lmap device $devices {lindex $device 3}]]
    while 1 {
        set values [settle $devices $known]
        set open [lmap gate $gates {
            if {[dict exists $values $gate]} continue
            set gate
        }]
        if {[llength $open] == 0} {
            break
        }

        # Seed the first open gate with the level that gives the wanted nodes
        set node [lindex $open 0]
        set chosen {}
        foreach level {0 1} {
            if {[catch {settle $devices [dict merge $known [list $node $level]]} trial]} {
                continue
            }
            set agrees 1
            dict for {name want} $wanted {
                if {[dict exists $trial $name] && [dict get $trial $name] != $want} {
                    set agrees 0
                }
            }
            if {$agrees} {
                set chosen $level
                break
            }
        }
        if {$chosen eq ""} {
            error "no level of $node holds the wanted state" {} {STATE LOOP}
        }
        dict set known $node $chosen
    }

    dict for {name want} $wanted {
        if {![dict exists $values $name] || [dict get $values $name] != $want} {
            error "$name does not reach level $want in the resolved state" {} {STATE LOOP}
        }
    }
    return $values
}

# Every node of the devices that is not a fixed one
proc ::state::nodes {devices fixed} {
    set result {}
    foreach device $devices {
        foreach node [lrange $device 2 5] {
            if {![dict exists $fixed $node]} {
                lappend result $node
            }
        }
    }
    return [lsort -unique $result]
}
