# ngspice runs and small file helpers

proc say {text} {
    puts $text
    flush stdout
}

proc read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Start ngspice on a deck in the background
proc start_ngspice {deck} {
    return [open |[list ngspice -b $deck 2>@1] r]
}

# Collect the output of one run, failing on a non-zero exit
proc finish_ngspice {channel log} {
    set output [read $channel]
    write_file $log $output
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
            set first [lsearch -inline -regexp [split $output \n] {(?i)error|could not}]
            error "ngspice exited with status $status (see $log)[expr {$first eq "" ? "" : ": [string trim $first]"}]"
        }
        error "ngspice failed: $message (see $log)"
    }
    return $output
}

# Run one deck and return its output
proc run_ngspice {deck log} {
    return [finish_ngspice [start_ngspice $deck] $log]
}

# First line of ngspice output that reports a failure, or nothing; a
# prompt that pipe mode prints before a command is not part of the line
proc ngspice_failure {text} {
    foreach line [split $text \n] {
        regsub {^ngspice \d+ -> } $line {} line
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
                || [regexp -nocase {could not find a valid modelname|simulation interrupted|no simulations run|simulation\(s\) aborted|timestep too small|singular matrix|doAnalyses|not available or has zero length|no such vector} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Fail on ngspice output that is empty or reports a failure
proc ngspice_check {text} {
    if {[string trim $text] eq ""} {
        error "ngspice output is empty" {} {NGSPICE OUTPUT}
    }
    set failure [ngspice_failure $text]
    if {$failure ne ""} {
        error "ngspice reported a failure: $failure" {} {NGSPICE OUTPUT}
    }
}

# Read the name = value lines of ngspice, a name also matching as i(name)
proc ngspice_values {text names} {
    ngspice_check $text
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set wanted {}
    foreach name $names {
        dict set wanted [string tolower $name] $name
    }

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            continue
        }
        set key [string tolower $key]
        if {![dict exists $wanted $key] && [regexp {^i\((.+)\)$} $key -> inner]} {
            set key $inner
        }
        if {![dict exists $wanted $key]} {
            continue
        }
        set name [dict get $wanted $key]
        if {[dict exists $found $name]} {
            error "ngspice printed $name more than once" {} {NGSPICE OUTPUT}
        }
        if {![regexp $number $value]} {
            error "ngspice printed a non-numeric value for $name: \"$value\"" {} {NGSPICE OUTPUT}
        }
        dict set found $name [expr {double($value)}]
    }

    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "ngspice output has no line for [join $missing {, }]" {} {NGSPICE OUTPUT}
    }
    return $found
}
