# name = value lines of an ngspice log, shared by the post scripts; a failed
# measure or a second, different value voids the name

namespace eval measures {
    variable measured
    variable void {}
    variable caller post
    namespace export value
}

proc measures::fail {message} {
    variable caller
    puts stderr "$caller: $message"
    exit 1
}

proc measures::read {log caller_name} {
    variable measured
    variable void
    variable caller $caller_name
    if {![file readable $log]} {
        fail "no log $log"
    }
    set stream [open $log]
    set text [::read $stream]
    close $stream
    array unset measured
    array set measured {}
    set void {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(?:\.?meas\w*\s+\w+\s+)?(\w+).*failed} $line -> name]} {
            lappend void [string tolower $name]
        } elseif {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {[info exists measured($name)] && $measured($name) ne $value} {
                lappend void $name
            }
            set measured($name) $value
        }
    }
}

proc measures::value {name} {
    variable measured
    variable void
    if {$name in $void} {
        fail "the measure $name failed"
    }
    if {![info exists measured($name)]} {
        fail "no value of $name in the log"
    }
    if {![string is double -strict $measured($name)]} {
        fail "$name is not a number: $measured($name)"
    }
    return $measured($name)
}

# a FLAG sample as 0 or 1, read against the supply
proc measures::flag {name vdd} {
    set level [expr {[value $name] / $vdd}]
    if {$level >= 0.9} {
        return 1
    } elseif {$level <= 0.1} {
        return 0
    }
    fail "$name is undecided at [format %.3f $level] of the supply"
}
