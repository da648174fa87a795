# synthetic frames logs through benches/frames_post.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches frames_post.tcl]
set work [file join $root build tests frames_post]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# a log as the deck prints it; changes replace or drop (value "") lines
proc write_log {name changes} {
    global work
    set values {
        e0 0.0201 nl0 0.020 e1 0.020 nl1 0.020 e2 0.200 nl2 0.0209 e3 0.200 nl3 0.0218 e4 0.010 nl4 0.0212
        flag_v1 0.001 flag_v2 1.199 flag_v3 1.2 flag_v4 0.0 b1_code 9 b2_code 0 th_code 8 vdd_v 1.2 p_uw 0.9
    }
    set values [dict merge $values $changes]
    set path [file join $work $name.log]
    set stream [open $path w]
    puts $stream "Circuit: rolvad frames"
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

# meant pattern, reference agrees
lassign [run_post [write_log clean {}]] code output
check "clean run" [expr {$code == 0}] $output
set flags [join [lmap k {1 2 3 4} {figure $output FLAG$k}] ""]
check "flags read as 0 1 1 0" [expr {$flags eq "0110"}] $output
check "no flag error" [expr {[figure $output flag_errors] eq "0" && [figure $output pattern_errors] eq "0"}] $output

# a wrong flag counts against both
lassign [run_post [write_log low_burst {flag_v2 0.0}]] code output
check "missed burst counted" [expr {[figure $output flag_errors] eq "1" && [figure $output pattern_errors] eq "1"}] $output

# reference and pattern differ: E3 = 30 mV gives r E = 15 mV < NL + 10 mV
lassign [run_post [write_log quiet_third {e3 0.030}]] code output
check "reference from measured E" [expr {[figure $output ref_flag3] eq "0" && [figure $output flag_errors] eq "1" && [figure $output pattern_errors] eq "0"}] $output
lassign [run_post [write_log quiet_third_low {e3 0.030 flag_v3 0.0}]] code output
check "pattern counted apart" [expr {[figure $output flag_errors] eq "0" && [figure $output pattern_errors] eq "1"}] $output

# another pattern, and flags read against the printed supply
lassign [run_post [write_log low_supply {vdd_v 1.08 flag_v2 1.0 flag_v3 1.0}] -pattern 0100] code output
check "low supply levels and pattern option" [expr {[figure $output FLAG2] eq "1" && [figure $output pattern_errors] eq "1"}] $output

# NL chain: the reference from NL0 = 20 mV gives NL2 20.9 mV and NL4 21.2057 mV
proc near {value want tolerance} {
    expr {[string is double -strict $value] && abs($value - $want) <= $tolerance}
}
lassign [run_post [write_log clean {}]] code output
check "clean chain within 6 uV" [near [figure $output nl_err_mv] 0.0057 0.0005] $output
check "reference NL4 printed in mV" [near [figure $output ref_nl4_mv] 21.2057 0.0005] $output
lassign [run_post [write_log nl2_high {nl2 0.0219 nl4 0.0206}]] code output
check "NL2 1 mV high outweighs NL4 0.6 mV low" [near [figure $output nl_err_mv] 1.0 0.001] $output
lassign [run_post [write_log nl4_low {nl2 0.0215 nl4 0.0202}]] code output
check "NL4 1 mV low outweighs NL2 0.6 mV high" [near [figure $output nl_err_mv] 1.0057 0.001] $output
lassign [run_post [write_log nl0_high {nl0 0.021}]] code output
check "the chain starts from the measured NL0" [near [figure $output ref_nl1_mv] 20.95 0.001] $output

# every broken input fails with no figure
foreach {name changes} {
    missing_e3   {e3 ""}
    garbled_e2   {e2 abc}
    failed_nl0   {nl0 failed}
    undecided    {flag_v4 0.6}
    half_code    {th_code 8.5}
    missing_vdd  {vdd_v ""}
    missing_nl3  {nl3 ""}
    garbled_nl1  {nl1 1.2.3}
    failed_nl4   {nl4 failed}
} {
    lassign [run_post [write_log $name $changes]] code output
    check "$name fails" [expr {$code != 0 && [figure $output flag_errors] eq "" && [figure $output nl_err_mv] eq ""}] $output
}
lassign [run_post [file join $work absent.log]] code output
check "missing log fails" [expr {$code != 0 && [figure $output flag_errors] eq ""}] $output

finish
