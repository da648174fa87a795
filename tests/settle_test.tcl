# known waveforms through benches/settle.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches settle.tcl]
set work [file join $root build tests settle]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# three columns decaying as a exp(-t/tau), sampled every 10 us to 6 ms
proc write_decay {name amplitudes taus {extra ""}} {
    global work
    set stream [open [file join $work $name.txt] w]
    for {set n 0} {$n <= 600} {incr n} {
        set t [expr {$n * 10e-6}]
        set row {}
        foreach a $amplitudes tau $taus {
            lappend row [format %.6e $t] [format %.6e [expr {$a * exp(-$t / $tau)}]]
        }
        puts $stream [join $row " "]
    }
    if {$extra ne ""} {
        puts $stream $extra
    }
    close $stream
    return [file join $work $name.txt]
}

proc run_settle {path} {
    global script
    set code [catch {exec tclsh $script -file $path 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

# 1 V decaying with tau 0.5 ms leaves 10 mV at 0.5 ln(100) = 2.303 ms
proc expected {a tau} {
    expr {$tau * log(abs($a) / 0.010) * 1e3}
}

lassign [run_settle [write_decay known {1.0 0.2 -0.5} {0.5e-3 0.2e-3 0.3e-3}]] code output
set got [figure $output settle_ms]
check "slowest column sets the time" [expr {$code == 0 && $got ne "" && abs($got - [expected 1.0 0.5e-3]) < 0.02}] $output
check "negative error counts" [expr {abs([figure $output settle_buffer_ms] - [expected -0.5 0.3e-3]) < 0.02}] $output

# the slow column in the other place
lassign [run_settle [write_decay swapped {0.2 1.0 -0.5} {0.2e-3 0.5e-3 0.3e-3}]] code output
check "worst in either column" [expr {abs([figure $output settle_ms] - [expected 1.0 0.5e-3]) < 0.02}] $output

# a latched output never settles, a garbled or missing file fails
lassign [run_settle [write_decay stuck {1.0 0.2 0.5} {0.5e-3 1e9 0.3e-3}]] code output
check "stuck column fails" [expr {$code != 0 && [figure $output settle_ms] eq ""}] $output
lassign [run_settle [write_decay garbled {1.0 0.2 0.5} {0.5e-3 0.2e-3 0.3e-3} "6.1e-3 0.0 6.1e-3 x 6.1e-3 0.0"]] code output
check "garbled file fails" [expr {$code != 0 && [figure $output settle_ms] eq ""}] $output
lassign [run_settle [file join $work absent.txt]] code output
check "missing file fails" [expr {$code != 0 && [figure $output settle_ms] eq ""}] $output

finish
