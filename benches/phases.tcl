# usage: tclsh benches/phases.tcl core|beta TABLE OUTPUT
# writes the phase sources of the beta or the floor and hold benches from the sequencer's phase table

namespace eval phases {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table_path [file join $root build rtl seq_phases.txt]
    variable loaded {}
    variable half
    variable outputs
    variable frames
    variable bench_signals {samp nlinit cr2rst sel1_0 sel1_n sel2_0 sel2_n sh1 sh2 hold1 hold2 lclk flen r2sh3}
}

proc phases::load {{path ""}} {
    variable table_path
    variable loaded
    variable half
    variable outputs
    variable frames
    if {$path eq "" && $loaded ne ""} {
        return
    }
    if {$path eq ""} {
        set path $table_path
    }
    if {$loaded eq $path} {
        return
    }
    if {![file readable $path]} {
        error "no phase table $path (make rtl writes it)"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set half ""
    set outputs {}
    set frames [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index $line 0] eq "#"} {
            continue
        }
        switch -- [lindex $fields 0] {
            half_ns {
                set half [expr {[lindex $fields 1] * 1e-6}]
                continue
            }
            outputs {
                set outputs [lrange $fields 1 end]
                continue
            }
        }
        if {[llength $fields] != 7 || ![llength $outputs]
                || [string length [lindex $fields 6]] != [llength $outputs]
                || ![regexp {^[01]+$} [lindex $fields 6]]} {
            error "$path line $number is not a row of the phase table"
        }
        lassign $fields kind array units th cycle high word
        dict lappend frames [list $kind $array $units $th] [list $cycle $high $word]
    }
    if {$half eq "" || ![string is double -strict $half] || $half <= 0} {
        error "$path gives no half cycle"
    }
    if {![dict exists $frames {reset 0 0 0}]} {
        error "$path holds no reset state"
    }
    dict for {key rows} $frames {
        if {[lindex $key 0] eq "reset"} {
            continue
        }
        set slot 0
        foreach row $rows {
            lassign $row cycle high
            if {$cycle != $slot / 2 || $high != 1 - $slot % 2} {
                error "$path: frame '$key' is not 32 cycles in order"
            }
            incr slot
        }
        if {$slot != 64} {
            error "$path: frame '$key' is not 32 cycles in order"
        }
    }
    set loaded $path
}

# The half-cycle slots of a bench from its segments: {reset HALVES} holds the reset state, and
# {KIND ARRAY UNITS TH FIRST LAST} keeps cycles FIRST to LAST of a recorded frame. Benches shorten
# integration by leaving out cycles in which the core's inputs are those of cycle 0.
# Returns {half LEVELS SEGMENTS}: LEVELS maps each output to its levels, SEGMENTS lists
# {first count start stop}, times in ms.
proc phases::timeline {segments} {
    variable half
    variable outputs
    variable frames
    load
    set words {}
    set spans {}
    foreach segment $segments {
        set first [llength $words]
        if {[lindex $segment 0] eq "reset"} {
            lassign $segment kind count
            if {![string is integer -strict $count] || $count < 1} {
                error "a reset segment needs a number of half cycles, not '$count'"
            }
            set word [lindex [dict get $frames {reset 0 0 0}] 0 2]
            for {set k 0} {$k < $count} {incr k} {
                lappend words $word
            }
        } else {
            if {[llength $segment] != 6} {
                error "'$segment' is not {kind array units th first last}"
            }
            lassign $segment kind array units th from to
            set key [list $kind $array $units $th]
            if {![dict exists $frames $key]} {
                error "the phase table has no frame '$key'"
            }
            if {![string is integer -strict $from] || ![string is integer -strict $to]
                    || $from < 0 || $to > 31 || $from > $to} {
                error "cycles $from to $to are not within a frame"
            }
            foreach row [lrange [dict get $frames $key] [expr {2 * $from}] [expr {2 * $to + 1}]] {
                lappend words [lindex $row 2]
            }
        }
        set count [expr {[llength $words] - $first}]
        lappend spans [list $first $count [expr {$first * $half}] [expr {($first + $count) * $half}]]
    }
    set levels [dict create]
    for {set position 0} {$position < [llength $outputs]} {incr position} {
        dict set levels [lindex $outputs $position] [lmap word $words {string index $word $position}]
    }
    list $half $levels $spans
}

# levels of an output of the sequencer or of a bench net
proc phases::levels {timeline name} {
    set levels [lindex $timeline 1]
    switch -- $name {
        sel1_n - sel2_n {
            set array [string index $name 3]
            set result [dict get $levels sel${array}_1]
            for {set j 2} {$j < 10} {incr j} {
                if {[dict get $levels sel${array}_$j] ne $result} {
                    error "sel${array}_$j differs from sel${array}_1, which the bench ties together"
                }
            }
            return $result
        }
        r2sh3 {
            foreach bit {0 1 2 4} {
                if {[lsearch [dict get $levels r2sh$bit] 1] >= 0} {
                    error "r2sh$bit closes, and the bench ties it low"
                }
            }
        }
    }
    if {![dict exists $levels $name]} {
        error "the sequencer has no output $name"
    }
    dict get $levels $name
}

# the timeline with the first pulse of a net in a segment taken out
proc phases::drop_pulse {timeline segment name} {
    lassign [lindex $timeline 2 $segment] first count
    set levels [levels $timeline $name]
    set slot $first
    while {$slot < $first + $count && [lindex $levels $slot] == 0} {
        incr slot
    }
    if {$slot == $first + $count} {
        error "$name has no pulse in segment $segment"
    }
    while {$slot < $first + $count && [lindex $levels $slot] == 1} {
        lset levels $slot 0
        incr slot
    }
    lset timeline 1 [dict replace [lindex $timeline 1] $name $levels]
    return $timeline
}

proc phases::ms {value} {
    format %.5fm $value
}

# pwl text of a net, edges of 10 ns at the half-cycle boundaries; marks (ms) add points that keep
# the level, which bound the time step there
proc phases::pwl {timeline name {marks {}}} {
    set half [lindex $timeline 0]
    set supply [list "{0}" "{vdd}"]
    set levels [levels $timeline $name]
    set level [lindex $levels 0]
    set points [list "0 [lindex $supply $level]"]
    set last 0.0
    set marks [lsort -real $marks]
    for {set slot 1} {$slot <= [llength $levels]} {incr slot} {
        set at [expr {$slot * $half}]
        while {[llength $marks] && [lindex $marks 0] < $at - 1e-6} {
            if {[lindex $marks 0] > $last + 1e-6} {
                set last [lindex $marks 0]
                lappend points "[ms $last] [lindex $supply $level]"
            }
            set marks [lrange $marks 1 end]
        }
        set next [lindex $levels $slot]
        if {$next ne "" && $next != $level} {
            set last [expr {$at + 1e-5}]
            lappend points "[ms $at] [lindex $supply $level]" "[ms $last] [lindex $supply $next]"
            set level $next
        }
    }
    return "pwl([join $points])"
}

# times (ms) at which a net rises or falls within a segment, its first boundary included
proc phases::edges {timeline segment name direction} {
    set half [lindex $timeline 0]
    lassign [lindex $timeline 2 $segment] first count
    set levels [levels $timeline $name]
    set want [dict get {rise 1 fall 0} $direction]
    set result {}
    for {set slot [expr {max($first, 1)}]} {$slot < $first + $count} {incr slot} {
        set level [lindex $levels $slot]
        if {$level == $want && [lindex $levels $slot-1] != $want} {
            lappend result [expr {$slot * $half}]
        }
    }
    return $result
}

# the one edge of a net in a segment; none or several is an error
proc phases::edge {timeline segment name direction {which only}} {
    set times [edges $timeline $segment $name $direction]
    if {$which eq "only" && [llength $times] != 1 || ![llength $times]} {
        error "$name has [llength $times] edges to $direction in segment $segment"
    }
    lindex $times [dict get {only 0 first 0 last end} $which]
}

proc phases::span {timeline segment} {
    lrange [lindex $timeline 2 $segment] 2 3
}

# phase sources and the kit buffers that give them real edges
proc phases::sources {timeline {names ""}} {
    variable bench_signals
    if {$names eq ""} {
        set names $bench_signals
    }
    set text {}
    foreach name $names {
        append text "v$name ${name}_s 0 [pwl $timeline $name]\n"
    }
    return $text
}

proc phases::buffers {{names ""}} {
    variable bench_signals
    if {$names eq ""} {
        set names $bench_signals
    }
    set text {}
    foreach name $names {
        append text "xb_$name $name ${name}_s VDD 0 sg13g2_buf_1\n"
    }
    return $text
}

# E of a source: each segment's level (an expression above vr). A segment that begins with the
# integrator reset drops to vr at its start and ramps from the release to its level, reached
# lead ms before the sampling edge; any other segment steps to its level at its start.
proc phases::energy {timeline levels {lead 0.5}} {
    set count [llength [lindex $timeline 2]]
    if {[llength $levels] != $count} {
        error "[llength $levels] levels for $count segments"
    }
    set points {}
    set previous ""
    for {set segment 0} {$segment < $count} {incr segment} {
        set level [lindex $levels $segment]
        lassign [span $timeline $segment] start stop
        lassign [lindex $timeline 2 $segment] first
        set release [edges $timeline $segment int_rst fall]
        if {[lindex [levels $timeline int_rst] $first] && [llength $release]} {
            set release [lindex $release 0]
            set reset $start
            set top [expr {[edge $timeline $segment samp fall] - $lead}]
            if {$top <= $release} {
                error "segment $segment samples E before the integrator leaves reset"
            }
            if {$previous eq ""} {
                lappend points "0 {vr}"
            } elseif {$reset > 0} {
                lappend points "[ms $reset] {vr+$previous}" "[ms [expr {$reset + 1e-5}]] {vr}"
            }
            lappend points "[ms $release] {vr}" "[ms $top] {vr+$level}"
        } elseif {$previous eq ""} {
            lappend points "0 {vr+$level}"
        } elseif {$level ne $previous} {
            lappend points "[ms $start] {vr+$previous}" "[ms [expr {$start + 1e-5}]] {vr+$level}"
        }
        set previous $level
    }
    return "pwl([join $points])"
}

proc phases::csparam {name value} {
    format ".csparam %s = %.6e\n" $name [expr {$value * 1e-3}]
}

# floor and hold: a reset half cycle, an INIT frame cut to cycles 25 to 28, then 2 ms frames
# that keep cycles 28 to 31 on array 1 at code 0.995 with TH = 0; E steps 2 mV a frame
proc phases::core_include {} {
    set count 13
    set segments [list {reset 1} {init 0 0 0 25 28}]
    set levels [list preset preset]
    for {set k 1} {$k <= $count} {incr k} {
        lappend segments {normal 1 1 0 28 31}
        lappend levels [format "preset+%.3f" [expr {0.002 * $k}]]
    }
    set timeline [timeline $segments]

    # Compare 1 is left out: the array is fixed by the table, and at fast_hot a compare 1 just
    # before compare 2 made one frame flag 10 mV below the floor (doc/failures/core-latch-history.md).
    for {set segment 2} {$segment < $count + 2} {incr segment} {
        set timeline [drop_pulse $timeline $segment lclk]
    }
    lassign [span $timeline 2] start stop
    lassign [span $timeline 3] next
    foreach bit {0 1 2 3 4} {
        if {[lsearch [levels $timeline r2sh$bit] 1] >= 0} {
            error "r2sh$bit closes, and the bench ties it low"
        }
    }
    set names {samp nlinit cr2rst sel1_0 sel1_n sel2_0 sel2_n sh1 sh2 hold1 hold2 lclk flen}
    set text "ve esrc 0 [energy $timeline $levels]\n"
    append text [sources $timeline $names]
    append text [buffers $names]
    append text [csparam frame_start $start]
    append text [csparam frame_length [expr {$next - $start}]]
    append text [csparam sample_at [expr {[edge $timeline 2 samp fall] - 0.01 - $start}]]
    append text [csparam compare_at [expr {[edge $timeline 2 lclk rise last] - 0.01 - $start}]]
    append text [csparam decision_at [expr {$stop - 0.01 - $start}]]
    append text [format ".csparam frames = %d\n" $count]
    append text [csparam stop_at [lindex [span $timeline end] 1]]
    return $text
}

# beta: reset, then INIT at 300 mV above vref and four frames on arrays 1, 2, 1, 2 at codes
# 0.95, 0.995, 0.995, 0.95, then the same at 20 mV; full frames, TH = 8
proc phases::beta_include {} {
    set frames {
        {init 0 0 0}   0.3
        {normal 1 10 8} 0.6
        {normal 2 1 8}  0.015
        {normal 1 1 8}  0.6135
        {normal 2 10 8} 0.015
        {init 0 0 0}   0.02
        {normal 1 10 8} 0.32
        {normal 2 1 8}  0.335
        {normal 1 1 8}  0.3365
        {normal 2 10 8} 0.338
    }
    set segments [list {reset 5}]
    set levels [list 0]
    foreach {frame level} $frames {
        lappend segments [concat $frame 0 31]
        lappend levels $level
    }
    set timeline [timeline $segments]
    set text "ve esrc 0 [energy $timeline $levels]\n"
    append text [sources $timeline]
    append text [buffers]

    # E at the sampling edge, NL after the share or the INIT, NL before the next share, compare 1
    set frame 0
    foreach {kind level} $frames {
        set segment [expr {$frame + 1}]
        append text [csparam e_at_$frame [expr {[edge $timeline $segment samp fall] - 0.05}]]
        if {[lindex $kind 0] eq "init"} {
            set settled [edge $timeline $segment nlinit fall]
        } else {
            set settled [lindex [concat [edges $timeline $segment sh1 fall] [edges $timeline $segment sh2 fall]] 0]
            append text [csparam pick_at_$frame [expr {[edge $timeline $segment lclk fall first] + 0.15}]]
        }
        append text [csparam nl_at_$frame [expr {$settled + 0.2}]]
        if {$segment + 1 < [llength $segments]} {
            set share [concat [edges $timeline [expr {$segment + 1}] sh1 rise] [edges $timeline [expr {$segment + 1}] sh2 rise]]
            if {[llength $share]} {
                append text [csparam nlend_at_$frame [expr {[lindex $share 0] - 0.01}]]
            }
        }
        incr frame
    }
    append text [csparam stop_at [lindex [span $timeline end] 1]]
    return $text
}

proc phases::write {what table output} {
    load $table
    switch -- $what {
        core {set text [core_include]}
        beta {set text [beta_include]}
        default {error "no include '$what'; core or beta"}
    }
    set stream [open $output w]
    puts -nonewline $stream "* written by benches/phases.tcl from $table\n$text"
    close $stream
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/phases.tcl core|beta TABLE OUTPUT"
        exit 1
    }
    if {[catch {phases::write {*}$argv} message]} {
        puts stderr "phases: $message"
        exit 1
    }
}
