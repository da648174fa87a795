# reference equations of the decision core; E and NL in volts above VREF

namespace eval vad_ref {
    variable floor 0.010
}

# codes 10..15 act as 9
proc vad_ref::beta {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "beta code $code is not in 0..15"
    }
    expr {0.950 + 0.005*min($code, 9)}
}

proc vad_ref::ratio {th} {
    if {![string is integer -strict $th] || $th < 0 || $th > 31} {
        error "th code $th is not in 0..31"
    }
    expr {8.0/(8 + $th)}
}

# one frame: {NL(i) FLAG(i)}
proc vad_ref::frame {nl e b1 b2 th} {
    variable floor
    foreach value [list $nl $e] {
        if {![string is double -strict $value]} {
            error "not a voltage: $value"
        }
    }
    set beta [expr {$e > $nl ? [beta $b1] : [beta $b2]}]
    set next [expr {$beta*$nl + (1 - $beta)*$e}]
    set flag [expr {[ratio $th]*$e >= $next + $floor ? 1 : 0}]
    list $next $flag
}

# frames after an INIT frame that set NL(0): {{NL(1) FLAG(1)} ...}
proc vad_ref::run {nl0 energies b1 b2 th} {
    set nl $nl0
    set result {}
    foreach e $energies {
        lassign [frame $nl $e $b1 $b2 $th] nl flag
        lappend result [list $nl $flag]
    }
    return $result
}

# tclsh model/vad_ref.tcl B1 B2 TH NL0 E1 E2 ...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 5} {
        puts stderr "usage: vad_ref.tcl B1 B2 TH NL0 E1 \[E2 ...\]"
        exit 2
    }
    lassign $argv b1 b2 th nl0
    set index 0
    foreach pair [vad_ref::run $nl0 [lrange $argv 4 end] $b1 $b2 $th] {
        incr index
        lassign $pair nl flag
        puts [format "NL%d = %.6g" $index $nl]
        puts [format "FLAG%d = %d" $index $flag]
    }
}
