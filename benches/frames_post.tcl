# usage: tclsh benches/frames_post.tcl [-log RUN_LOG] [-pattern 0110]
# reads the frames deck's measures and judges its flags and NL chain against the reference equations

source [file join [file dirname [info script]] .. model vad_ref.tcl]
source [file join [file dirname [info script]] measures.tcl]

proc fail {message} {
    puts stderr "frames_post: $message"
    exit 1
}

set log [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) run.log] : "run.log"}]
set pattern 0110
foreach {option value} $argv {
    switch -- $option {
        -log     {set log $value}
        -pattern {set pattern $value}
        default  {fail "unknown option $option"}
    }
}
if {![regexp {^[01]{4}$} $pattern]} {
    fail "the meant pattern is four flags of 0 or 1, not $pattern"
}
measures::read $log frames_post
namespace import measures::value

set vdd [value vdd_v]
set codes {}
foreach name {b1_code b2_code th_code} {
    set code [value $name]
    if {$code != round($code)} {
        fail "$name is not a whole code: $code"
    }
    lappend codes [expr {round($code)}]
}
lassign $codes b1 b2 th

set nl0 [value nl0]
set energies {}
set levels {}
set flags {}
for {set k 1} {$k <= 4} {incr k} {
    lappend energies [value e$k]
    lappend levels [value nl$k]
    lappend flags [measures::flag flag_v$k $vdd]
}

# the NL chain is judged against the reference fed with the measured NL0 and E
set reference [vad_ref::run $nl0 $energies $b1 $b2 $th]
set flag_errors 0
set pattern_errors 0
set nl_err 0.0
set lines {}
foreach pair $reference level $levels flag $flags meant [split $pattern ""] k {1 2 3 4} {
    lassign $pair want_nl want
    lappend lines "FLAG$k = $flag" "ref_flag$k = $want" [format "ref_nl%d_mv = %.4f" $k [expr {$want_nl*1e3}]]
    incr flag_errors [expr {$flag != $want}]
    incr pattern_errors [expr {$flag != $meant}]
    set nl_err [expr {max($nl_err, abs($level - $want_nl))}]
}
lappend lines "flag_errors = $flag_errors" "pattern_errors = $pattern_errors"
lappend lines [format "nl_err_mv = %.4f" [expr {$nl_err*1e3}]]
puts [join $lines "\n"]
