set bracket_low 0.45
set bracket_high 0.80
set band {0.4 0.6}
set steps 3
set refine_limit 4
set edge_limit 5
set edge_tolerance 1e-3
set nl_init 0.3
set share 0.005
set vr 0.2

# the first bracket sits around the flip of the nominal core at slow_cold (r_eff 0.505, E about
# 0.60 V above vref) and is about three sigma of the mismatch spread wide on either side
set start_low 0.56
set start_high 0.64

proc fail {message} {
    puts stderr "threshold: $message"
    exit 1
}

# halves the bracket around the flip of a trial that returns {flag nl}. An end is simulated only
# if no trial moved it; a flip beyond an end of the start bracket moves the search to the outer
# bracket on that side, and one beyond the outer bracket is an error.
proc bisect {trial low high steps {outer_low ""} {outer_high ""}} {
    if {$outer_low eq ""} {
        set outer_low $low
    }
    if {$outer_high eq ""} {
        set outer_high $high
    }
    set at_low {}
    set at_high {}
    while 1 {
        for {set k 0} {$k < $steps} {incr k} {
            set middle [expr {($low + $high) / 2.0}]
            set result [{*}$trial $middle]
            if {[lindex $result 0]} {
                set high $middle
                set at_high $result
            } else {
                set low $middle
                set at_low $result
            }
        }

        if {$at_low eq ""} {
            set at_low [{*}$trial $low]
            if {[lindex $at_low 0] != 0} {
                if {$low <= $outer_low} {
                    error "the flag is already set at E = $low V, the bottom of the bracket"
                }
                set high $low
                set at_high $at_low
                set low $outer_low
                set at_low {}
                continue
            }
        }
        if {$at_high eq ""} {
            set at_high [{*}$trial $high]
            if {[lindex $at_high 0] != 1} {
                if {$high >= $outer_high} {
                    error "the flag is still clear at E = $high V, the top of the bracket"
                }
                set low $high
                set at_low $at_high
                set high $outer_high
                set at_high {}
                continue
            }
        }
        return [list $low $high [lindex $at_low 1] [lindex $at_high 1]]
    }
}

# 1 if every flip in the bracket gives the same in_band, so further steps cannot change it
proc decided {low high nl_low nl_high} {
    global band
    lassign $band least most
    set nl [expr {($nl_low + $nl_high) / 2.0}]
    set smallest [expr {$nl / $high}]
    set largest [expr {$nl / $low}]
    expr {($smallest >= $least && $largest <= $most) || $largest < $least || $smallest > $most}
}

# more halvings while the bracket still straddles an edge of the band
proc refine {trial low high nl_low nl_high limit} {
    for {set k 0} {$k < $limit && ![decided $low $high $nl_low $nl_high]} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [{*}$trial $middle] flag nl
        if {$flag} {
            set high $middle
            set nl_high $nl
        } else {
            set low $middle
            set nl_low $nl
        }
    }
    list $low $high $nl_low $nl_high
}

# flag and NL(i) from what one compare cycle printed; a missing or mid-rail value is an error
proc parse_trial {text} {
    foreach name {cmp nl vref supply} {
        if {![regexp -line "^trial_$name = (\\S+)\\s*$" $text -> value($name)]
                || ![string is double -strict $value($name)]} {
            error "trial printed no number for $name"
        }
    }
    set level [expr {$value(cmp) / $value(supply)}]
    if {$level > 0.2 && $level < 0.8} {
        error "cmp at [format %.3f $value(cmp)] V is neither 0 nor 1"
    }
    list [expr {$level >= 0.8}] [expr {$value(nl) - $value(vref)}]
}

# the figures from a finished bisection
proc figures {low high nl_low nl_high} {
    global band
    lassign $band least most
    set flip [expr {($low + $high) / 2.0}]
    set nl [expr {($nl_low + $nl_high) / 2.0}]
    if {$flip <= 0} {
        error "flip at a non-positive E"
    }
    set ratio [expr {$nl / $flip}]
    list $ratio [expr {$ratio >= $least && $ratio <= $most ? 1 : 0}] $flip $nl
}

# in_band from compare cycles at the two edges of the band: FLAG must stay clear at E = NL / 0.6
# and be set at E = NL / 0.4, with NL that of the cycle itself. The share moves NL by 0.005 E, so
# each candidate solves E = (NL - 0.005 E) / r from the newest cycle. NL also creeps by up to
# 0.2 % from one cycle to the next, so a cycle whose NL moved its edge past the candidate is
# repeated, and a candidate within 0.1 % of its edge (0.0006 in r) counts as on it.
proc band_edges {trial nl} {
    global band edge_limit edge_tolerance share
    lassign $band least most
    set intercept [expr {$nl * (1 - $share)}]
    set results {}
    foreach ratio [list $most $least] want {0 1} {
        set decided 0
        for {set k 0} {$k < $edge_limit && !$decided} {incr k} {
            set energy [expr {$intercept / ($ratio - $share)}]
            lassign [{*}$trial $energy] flag nl
            if {$nl <= 0} {
                error "NL at [format %.4f $nl] V is not above vref"
            }
            set intercept [expr {$nl - $share * $energy}]
            set edge [expr {$nl / $ratio}]
            set on_edge [expr {abs($energy - $edge) <= $edge_tolerance * $edge}]
            if {$want} {
                set inner [expr {$energy <= $edge}]
            } else {
                set inner [expr {$energy >= $edge}]
            }
            set side [expr {$flag == $want}]
            set decided [expr {$on_edge || ($side ? $inner : !$inner)}]
        }
        if {!$decided} {
            error "NL kept moving the edge at r = $ratio past the candidate over $edge_limit compare cycles"
        }
        lappend results $side $nl
    }
    lassign $results clear_low nl_low set_high nl_high

    # a flag set at the lower E and clear at the higher one is a comparator of the wrong sense
    if {!$clear_low && !$set_high} {
        error "FLAG is set at E = NL / $most and clear at E = NL / $least"
    }
    list [expr {$clear_low && $set_high}] $nl_low $nl_high
}

source [file join [file dirname [file normalize [info script]]] phases.tcl]

# compare cycles as the sequencer drives them: an INIT frame, then a normal frame on array 1 at
# code 0.995 with TH = 8. The short mode keeps cycle 28 of the INIT frame and cycles 28 to 31 of
# the normal one; the full mode keeps every cycle.
set timings(short) {{init 0 0 0 28 28} {normal 1 1 8 28 31}}
set timings(full) {{init 0 0 0 0 31} {normal 1 1 8 0 31}}
set cycles 16

proc timeline {mode} {
    global timings cycles timeline_of
    if {![info exists timings($mode)]} {
        error "unknown frame mode $mode"
    }
    if {![info exists timeline_of($mode)]} {
        set segments [list {reset 1}]
        for {set k 0} {$k < $cycles} {incr k} {
            lappend segments {*}$timings($mode)
        }
        set timeline_of($mode) [phases::timeline $segments]
    }
    return $timeline_of($mode)
}

# event times of cycle k in us. E holds the last candidate until the pause after the previous
# cycle, ramps to the INIT level, drops to vr as the INIT opens, and ramps to the candidate in
# the normal frame, ending half a millisecond (at most half the window) before S opens.
proc times {mode k} {
    global cycles
    set timeline [timeline $mode]
    set init [expr {2 * $k + 1}]
    set frame [expr {$init + 1}]
    set us {ms {expr {round(1000.0 * $ms * 100) / 100.0}}}
    lassign [phases::span $timeline $init] start
    lassign [phases::span $timeline $frame] frame_start end
    set release [phases::edges $timeline $frame int_rst fall]
    set rise [expr {[lindex [concat $release $frame_start] 0] + 0.02}]
    set sample [phases::edge $timeline $frame samp fall]
    set top [expr {$sample - min(0.5, ($sample - $rise) / 2.0)}]
    set share_end [phases::edge $timeline $frame sh1 fall]
    set compare [phases::edge $timeline $frame lclk rise last]
    set result [dict create]
    foreach {name value} [list start [expr {$start + 0.02}] ramp [expr {$start + 0.04}] init [phases::edge $timeline $init nlinit fall] \
            rise $rise top $top sample $sample compare $compare end $end \
            nl_at [expr {$share_end + 0.22}] cmp_at [expr {$end - 0.01}] pause [expr {$end + 0.01}]] {
        dict set result $name [apply $us $value]
    }
    return $result
}

# E of each cycle: INIT at 0.3 V above vref, integration reset, ramp to the candidate; cycles
# not yet run repeat the newest candidate
proc energy {mode levels} {
    global vr cycles
    set points [list 0 $vr]
    set previous $vr
    for {set k 0} {$k < $cycles} {incr k} {
        set at [times $mode $k]
        set level [format %.6g [expr {$vr + [lindex $levels [expr {min($k, [llength $levels] - 1)}]]}]]
        lappend points [dict get $at start]u $previous [dict get $at ramp]u [expr {$vr + 0.3}] \
            [dict get $at init]u [expr {$vr + 0.3}] [format %.2f [expr {[dict get $at init] + 0.01}]]u $vr \
            [dict get $at rise]u $vr [dict get $at top]u $level
        set previous $level
    }
    return [join $points]
}

proc deck {energy {mode short}} {
    global env cycles
    set timeline [timeline $mode]

    # points after the clock edge of compare 2 keep the step short while the latch regenerates;
    # without them some slow_cold samples stop on e there with 'timestep too small'
    set marks {}
    for {set k 0} {$k < $cycles} {incr k} {
        set compare [expr {[dict get [times $mode $k] compare] / 1000.0 + 1e-5}]
        foreach delay {0.25 0.5 1 2 4 8 16 32} {
            lappend marks [expr {$compare + $delay * 1e-3}]
        }
    }
    set phases {}
    foreach name $phases::bench_signals {
        set extra [expr {$name eq "lclk" ? $marks : {}}]
        append phases "v$name ${name}_s 0 [phases::pwl $timeline $name $extra]\n"
    }
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ENERGY@ [energy $mode [list $energy]] @PHASES@ $phases @BUFFERS@ [phases::buffers] \
        @STDCELLS@ [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] {threshold trial
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param vr=0.2

vdd VDD 0 {vdd}

* E from a source, through an output resistance like the integrator's, with the integrator
* output's own capacitance on e. Without it e is a node of device capacitance only, and some
* samples stop with 'timestep too small' on e where the C_r2 share closes.
ve esrc 0 pwl(@ENERGY@)
re esrc e 100k
ce e 0 1p
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* compare cycles, each an INIT to NL = 300 mV, then compare 1, the share on array 1 at code
* 0.995 with C_r2 = 8 units, and compare 2 with the floor
@PHASES@vlow low_s 0 0

* kit buffers give the phases real edges
@BUFFERS@xb_low low low_s VDD 0 sg13g2_buf_1

xdut e vref ib samp nlinit cr2rst low low low r2sh3 low
+ sel1_0 sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n
+ sel2_0 sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD 0 core

.save v(cmp) v(xdut.nl) v(vref) v(VDD)
.end
}]
}

# commands that run cycle k to its pause: the first starts the transient, later ones set the
# candidate of cycle k, delete the pause before it and resume
proc advance_commands {mode k energies step previous} {
    set at [times $mode $k]
    set commands {}
    if {$k == 0} {
        lappend commands "stop when time > [dict get $at pause]u"
        lappend commands "tran 0.2u [expr {[dict get [times $mode [expr {$::cycles - 1}]] end] + 40}]u 0 $step"
    } else {
        lappend commands "alter @ve\[pwl\] = \[ [energy $mode $energies] \]"
        lappend commands "delete $previous"
        lappend commands "stop when time > [dict get $at pause]u"
        lappend commands "resume"
    }
    return $commands
}

proc measure_commands {mode k} {
    set at [times $mode $k]
    list "meas tran cmp$k find v(cmp) at=[dict get $at cmp_at]u" \
        "meas tran nl$k find v(xdut.nl) at=[dict get $at nl_at]u" \
        "meas tran vref$k find v(vref) at=[dict get $at nl_at]u" \
        "meas tran supply$k find v(VDD) at=[dict get $at nl_at]u" \
        "echo \"trial_cmp = \$&cmp$k\"" \
        "echo \"trial_nl = \$&nl$k\"" \
        "echo \"trial_vref = \$&vref$k\"" \
        "echo \"trial_supply = \$&supply$k\""
}

# the number of the pause that a transient reached; a stop in the run is an error, and one
# that says 'timestep too small' is marked stiff
proc check_advance {text} {
    if {[string match "*imestep too small*" $text]} {
        error "stiff: [string trim $text]"
    }
    if {![regexp -line {^(\d+)\s*: condition met} $text -> number]} {
        error "the transient did not reach its pause"
    }
    return $number
}

# an ngspice session in pipe mode, one compare cycle a trial
proc session_open {name mode step first} {
    global session env
    cd $env(SIGNOFF_DIR)
    set stream [open $name.sp w]
    puts $stream [deck $first $mode]
    close $stream
    set session [dict create mode $mode step $step cycle 0 energies {} pause {} \
        pipe [open "|ngspice -p $name.sp 2>@1" r+] log [open $name.log w]]
    fconfigure [dict get $session pipe] -buffering line
}

proc session_send {commands} {
    global session
    set pipe [dict get $session pipe]
    foreach command $commands {
        puts $pipe $command
    }
    puts $pipe "echo @@end"
    set text {}
    while 1 {
        if {[gets $pipe line] < 0} {
            puts [dict get $session log] $text
            error "ngspice ended in a session"
        }
        if {$line eq "@@end"} {
            break
        }
        append text $line\n
    }
    puts -nonewline [dict get $session log] $text
    return $text
}

proc session_close {} {
    global session
    if {![info exists session]} {
        return
    }
    catch {puts [dict get $session pipe] quit}
    catch {close [dict get $session pipe]}
    close [dict get $session log]
    unset session
}

proc simulate {energy} {
    global session cycles trial_count
    incr trial_count
    set k [dict get $session cycle]
    if {$k >= $cycles} {
        error "the search needs more than $cycles compare cycles"
    }
    dict lappend session energies $energy
    set mode [dict get $session mode]
    set commands [advance_commands $mode $k [dict get $session energies] [dict get $session step] [dict get $session pause]]
    dict set session pause [check_advance [session_send $commands]]
    dict set session cycle [expr {$k + 1}]
    parse_trial [session_send [measure_commands $mode $k]]
}

# the whole search in one session; one that stops at a latch edge is repeated with a finer step limit.
# search is flip (bisection for r_eff) or edges (in_band alone, from the band edges)
proc search {mode {search flip}} {
    global bracket_low bracket_high start_low start_high steps refine_limit retried band nl_init share
    set first [expr {($start_low + $start_high) / 2.0}]
    if {$search eq "edges"} {
        set first [expr {$nl_init * (1 - $share) / ([lindex $band 1] - $share)}]
    }
    foreach step {20u 5u 1u} {
        session_open trial_$step $mode $step $first
        set failed [catch {
            if {$search eq "edges"} {
                band_edges simulate $nl_init
            } else {
                set bracket [bisect simulate $start_low $start_high $steps $bracket_low $bracket_high]
                refine simulate {*}$bracket $refine_limit
            }
        } result]
        session_close
        if {!$failed} {
            return $result
        }
        if {![string match "stiff:*" $result] || $step eq "1u"} {
            error "ngspice failed in trial_$step: $result"
        }
        incr retried
    }
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set mode short
    if {[llength $argv] > 0} {
        set mode [lindex $argv 0]
    }
    if {![info exists timings($mode)]} {
        fail "unknown frame mode $mode"
    }

    # the short frame decides in_band at the band edges; THRESHOLD_SEARCH=flip (make mc) and the
    # full frame bisect for r_eff
    set search [expr {$mode eq "short" ? "edges" : "flip"}]
    if {[info exists env(THRESHOLD_SEARCH)] && $env(THRESHOLD_SEARCH) ne ""} {
        set search $env(THRESHOLD_SEARCH)
    }
    if {$search ni {edges flip}} {
        fail "unknown search $search"
    }
    set trial_count 0
    set retried 0
    if {[catch {search $mode $search} result]} {
        fail $result
    }
    if {$search eq "edges"} {
        lassign $result in_band nl_low nl_high
        puts "nl_mv = [format %.2f [expr {1000 * ($nl_low + $nl_high) / 2.0}]]"
    } else {
        if {[catch {figures {*}$result} values]} {
            fail $values
        }
        lassign $values ratio in_band flip nl
        puts "e_flip_mv = [format %.2f [expr {1000 * $flip}]]"
        puts "nl_mv = [format %.2f [expr {1000 * $nl}]]"
        puts "r_eff = [format %.4f $ratio]"
    }
    puts "in_band = $in_band"
    puts "compare_cycles = $trial_count"
    puts "retried_searches = $retried"
}
