# usage: tclsh benches/range_change_post.tcl [-log RUN_LOG] [-pattern 00000010]
# judges the flags of frames 1 to 8 of the range_change deck against the intended ones

source [file join [file dirname [info script]] measures.tcl]

set log [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) run.log] : "run.log"}]
set pattern 00000010
foreach {option value} $argv {
    switch -- $option {
        -log     {set log $value}
        -pattern {set pattern $value}
        default  {measures::fail "unknown option $option"}
    }
}
if {![regexp {^[01]{8}$} $pattern]} {
    measures::fail "the intended pattern is eight flags of 0 or 1, not $pattern"
}
measures::read $log range_change_post

# frames 1 and 5 are blanked and 2 and 6 preset NL; each change is judged on the two frames after its preset
set windows {{3 4} {7 8}}

set vdd [measures::value vdd_v]
set flags {}
for {set k 1} {$k <= 8} {incr k} {
    lappend flags [measures::flag flag_v$k $vdd]
}

set lines {}
set flag_errors 0
foreach flag $flags want [split $pattern ""] k {1 2 3 4 5 6 7 8} {
    lappend lines "FLAG$k = $flag"
    incr flag_errors [expr {$flag != $want}]
}

# frames taken to decide right after each change; a window with no right frame counts in full
set recover 0
foreach window $windows {
    set wrong 0
    foreach k $window {
        if {[lindex $flags $k-1] == [string index $pattern $k-1]} {
            break
        }
        incr wrong
    }
    set recover [expr {max($recover, $wrong)}]
}
lappend lines "flag_errors = $flag_errors" "recover_frames = $recover"
puts [join $lines "\n"]
