# synthetic range_change logs through benches/range_change_post.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches range_change_post.tcl]
set work [file join $root build tests range_change_post]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# a log as the deck prints it; changes replace or drop (value "") lines
proc write_log {name changes} {
    global work
    set values {
        flag_v1 0.0 flag_v2 0.001 flag_v3 0.0 flag_v4 0.0 flag_v5 0.0 flag_v6 0.0 flag_v7 1.2 flag_v8 0.0
        e0 0.0025 nl0 0.0025 vdd_v 1.2
    }
    set values [dict merge $values $changes]
    set path [file join $work $name.log]
    set stream [open $path w]
    puts $stream "Circuit: rolvad range_change"
    dict for {key value} $values {
        if {$value eq "failed"} {
            puts $stream " .meas tran $key find v(flag) at=1m failed!"
        } elseif {$value ne ""} {
            puts $stream [format "%-20s=  %s" $key $value]
        }
    }
    close $stream
    return $path
}

proc run_post {path args} {
    global post
    set code [catch {exec tclsh $post -log $path {*}$args 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

proc judged {output} {
    list [figure $output flag_errors] [figure $output recover_frames]
}

# intended flags, every frame right at once
lassign [run_post [write_log clean {}]] code output
check "clean run" [expr {$code == 0}] $output
check "no error, no recovery" [expr {[judged $output] eq {0 0}}] $output
check "burst frame read as 1" [expr {[figure $output FLAG7] eq "1"}] $output

# one wrong frame after the first change, then right
lassign [run_post [write_log late_far {flag_v3 1.2}]] code output
check "first change one frame late" [expr {[judged $output] eq {1 1}}] $output

# both frames wrong after the second change, the first change clean, and the other way round
lassign [run_post [write_log stuck_near {flag_v7 0.0 flag_v8 1.19}]] code output
check "second change never recovers" [expr {[judged $output] eq {2 2}}] $output
lassign [run_post [write_log stuck_far {flag_v3 1.2 flag_v4 1.2 flag_v8 1.2}]] code output
check "worst change taken whichever comes first" [expr {[judged $output] eq {3 2}}] $output

# a frame outside the windows counts as a flag error only
lassign [run_post [write_log blank_moved {flag_v5 1.2}]] code output
check "blank frame flag counted" [expr {[judged $output] eq {1 0}}] $output

# flags read against the printed supply, and another intended pattern
lassign [run_post [write_log low_supply {vdd_v 1.08 flag_v7 1.0}]] code output
check "low supply reads 1" [expr {[judged $output] eq {0 0}}] $output
lassign [run_post [write_log clean_other {}] -pattern 00000000] code output
check "pattern option" [expr {[judged $output] eq {1 1}}] $output

# every broken input fails with no figure
foreach {name changes} {
    missing_flag5 {flag_v5 ""}
    garbled_flag2 {flag_v2 x1.2}
    failed_flag8  {flag_v8 failed}
    undecided     {flag_v4 0.6}
    missing_vdd   {vdd_v ""}
} {
    lassign [run_post [write_log $name $changes]] code output
    check "$name fails" [expr {$code != 0 && [figure $output flag_errors] eq "" && [figure $output recover_frames] eq ""}] $output
}
lassign [run_post [file join $work absent.log]] code output
check "missing log fails" [expr {$code != 0 && [figure $output recover_frames] eq ""}] $output
lassign [run_post [write_log bad_pattern {}] -pattern 0101] code output
check "short pattern fails" [expr {$code != 0 && [figure $output flag_errors] eq ""}] $output

finish
