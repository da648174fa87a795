# runs the real-number model's runner and reads the frames it prints

namespace eval runner {
    variable frame_samples 256
}

# {e nl flag} of frames 0 to count; a garbled, missing, repeated or extra frame is an error
proc runner::parse {text count} {
    set rows {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {fatal|error} $line]} {
            error "the model stopped: $line"
        }
        if {![string match "frame*" $line]} {
            continue
        }
        if {![regexp {^frame (\d+) e=(\S+) nl=(\S+) flag=(\S+)$} $line -> k e nl flag]} {
            error "garbled frame line: $line"
        }
        foreach value [list $e $nl] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 10.0}} inside] || !$inside} {
                error "frame $k: $value is not a voltage"
            }
        }
        if {$flag ni {0 1}} {
            error "frame $k: flag $flag is neither 0 nor 1"
        }
        if {$k != [llength $rows]} {
            error "frame $k printed where frame [llength $rows] was due"
        }
        lappend rows [list $e $nl $flag]
    }
    if {[llength $rows] != $count + 1} {
        error "the model printed [expr {max(0, [llength $rows] - 1)}] frames after INIT, not $count"
    }
    return $rows
}

# the runner counts the INIT frame among its +frames
proc runner::simulate {vvp params input far codes frames log} {
    lassign $codes b1 b2 th
    if {![file readable $vvp]} {
        error "no compiled model $vvp (make all builds it)"
    }
    set failed [catch {
        exec vvp -n $vvp +params=$params +input=$input +far=$far +b1=$b1 +b2=$b2 +th=$th +frames=[expr {$frames + 1}] >& $log
    } message]
    set text ""
    if {[file readable $log]} {
        set stream [open $log]
        set text [read $stream]
        close $stream
    }
    if {$failed} {
        error "the model run failed: $message [join [lrange [split [string trim $text] "\n"] end-4 end] "\n"]"
    }
    parse $text $frames
}

# frames after INIT that an input file fills
proc runner::frames_in {input} {
    variable frame_samples
    set stream [open $input]
    set count 0
    while {[gets $stream line] >= 0} {
        incr count
    }
    close $stream
    expr {$count / $frame_samples - 1}
}
