# bisection, compare cycles and parsing of benches/threshold.tcl, against comparators with a known flip

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches threshold.tcl]
source $script
set work [file join $root build tests threshold]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# ideal comparator: flag once E reaches the flip, NL moved by the 0.995 share
set calls 0
proc comparator {flip energy} {
    global calls
    incr calls
    list [expr {$energy >= $flip ? 1 : 0}] [expr {0.995 * 0.3 + 0.005 * $energy}]
}
proc flat {flip energy} {
    list [expr {$energy >= $flip ? 1 : 0}] 0.3
}

# cycle timings from the sequencer: compare 2 in the high half of cycle 31, the selected hold
# closed as it ends, every later cycle shifted by one period of 2.5 ms
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /
}
set text [deck 0.6 short]
check "short frame: compare 1 from 1.25 ms, compare 2 from 2.25 ms to 2.5 ms" [string match "*vlclk lclk_s 0 pwl(0 {0} 1.25000m {0} 1.25001m {vdd} 1.50000m {vdd} 1.50001m {0} 2.25000m {0} 2.25001m {vdd} * 2.28201m {vdd} 2.50000m {vdd} 2.50001m {0} 3.75000m {0}*" $text]
check "short frame: step points 0.25 us to 32 us after the edge of compare 2" [string match "*2.25001m {vdd} 2.25026m {vdd} 2.25051m {vdd} 2.25101m {vdd} 2.25201m {vdd} 2.25401m {vdd} 2.25801m {vdd} 2.26601m {vdd} 2.28201m {vdd} 2.50000m*" $text]
check "no step points after compare 1" [string match "*1.25001m {vdd} 1.50000m {vdd}*" $text]
check "short frame: hold1 open from 1.5 ms to 2.5 ms" [string match "*vhold1 hold1_s 0 pwl(0 {0} 0.25000m {0} 0.25001m {vdd} 1.50000m {vdd} 1.50001m {0} 2.50000m {0} 2.50001m {vdd} 4.00000m {vdd}*" $text]
check "short frame: C_r2 reset again at the end of the cycle" [string match "*vcr2rst cr2rst_s 0 pwl(0 {vdd} 1.50000m {vdd} 1.50001m {0} 2.75000m {0} 2.75001m {vdd} 4.00000m*" $text]
check "short frame: INIT again from the start of cycle 1" [string match "*vnlinit nlinit_s 0 pwl(0 {vdd} 0.50000m {vdd} 0.50001m {0} 2.75000m {0} 2.75001m {vdd} 3.00000m {vdd}*" $text]
check "short frame: share and C_r2 share in the high half of cycle 30" [expr {
    [string match "*vsh1 sh1_s 0 pwl(0 {vdd} 0.25000m {vdd} 0.25001m {0} 1.75000m {0} 1.75001m {vdd} 2.00000m {vdd} 2.00001m {0}*" $text]
    && [string match "*vsel1_0 sel1_0_s 0 pwl(0 {vdd} 0.25000m {vdd} 0.25001m {0} 1.75000m {0} 1.75001m {vdd} 2.00000m*" $text]}]
check "short frame: C_r2 share open at start-up" [string match "*vr2sh3 r2sh3_s 0 pwl(0 {0} 1.75000m {0} 1.75001m {vdd} 2.00000m*" $text]
check "short frame: units 1 to 9 closed in reset only" [string match "*vsel1_n sel1_n_s 0 pwl(0 {vdd} 0.25000m {vdd} 0.25001m {0})*" $text]
check "E: INIT at 0.5 V, then the candidate" [string match "*ve esrc 0 pwl(0 0.2 270.0u 0.2 290.0u 0.5 500.0u 0.5 500.01u 0.2 770.0u 0.2 885.0u 0.8 2770.0u 0.8 2790.0u 0.5 *" $text]
check "the integrator output's capacitance on e" [regexp -line {^ce e 0 1p$} $text]
set at [times short 1]
check "cycle 1: flag read at 5240 us, NL at 4720 us, pause at 5260 us" [expr {
    [dict get $at cmp_at] == 5240 && [dict get $at nl_at] == 4720 && [dict get $at pause] == 5260}] $at
set at [times full 0]
check "full frame: S opens at the fall of cycle 28, 30.5 ms" [expr {[dict get $at sample] == 30500}] $at
check "full frame: E ramps from the integrator's release to 0.5 ms before S opens" [expr {
    [dict get $at rise] == 16520 && [dict get $at top] == 30000}] $at
check "full frame: compare 2 from 31750 us" [expr {[dict get $at compare] == 31750}] $at
set text [deck 0.6 full]
check "full frame: S opens at 30.5 ms in the deck" [string match "*vsamp samp_s 0 pwl(0 {vdd} 14.50000m {vdd} 14.50001m {0} 16.25000m {0} 16.25001m {vdd} 30.50000m {vdd} 30.50001m {0}*" $text]
check "unknown frame mode fails" [catch {deck 0.6 long}]

# commands of a cycle
set commands [advance_commands short 0 {0.6} 20u {}]
check "cycle 0 starts the transient with its step limit" [expr {
    [lindex $commands 0] eq "stop when time > 2760.0u" && [string match "tran 0.2u *u 0 20u" [lindex $commands 1]]}] $commands
set commands [advance_commands short 2 {0.6 0.62 0.61} 20u 7]
check "cycle 2 sets its candidate, moves the pause and resumes" [expr {
    [string match "alter @ve\\\[pwl\\\] = \\\[ * 5270.0u 0.82 5290.0u 0.5 * 7770.0u 0.81 7790.0u 0.5 * \\\]" [lindex $commands 0]]
    && [lrange $commands 1 end] eq {{delete 7} {stop when time > 7760.0u} resume}}] $commands
set commands [measure_commands short 2]
check "cycle 2 reads the flag at 7740 us under names of its own" [expr {
    [lindex $commands 0] eq "meas tran cmp2 find v(cmp) at=7740.0u" && [lindex $commands 4] eq {echo "trial_cmp = $&cmp2"}}] $commands
check "pause number read" [expr {[check_advance "ngspice 35 -> resume\n6 : condition met: stop  when time > 0.00389\n"] == 6}]
check "pause number 10 read" [expr {[check_advance "10: condition met: stop  when time > 0.01169\n"] == 10}]
check "a stop at 'timestep too small' is stiff" [string match "stiff:*" [catch {check_advance "doAnalyses: TRAN:  Timestep too small; time = 0.00093\n"} message; set message]]
check "a transient without its pause fails" [catch {check_advance "tran simulation(s) aborted\n"}]

# known flip inside the start bracket: three steps, both ends moved
set calls 0
lassign [bisect {comparator 0.6137} 0.56 0.64 3 0.45 0.80] low high nl_low nl_high
check "flip lies in the final bracket" [expr {$low < 0.6137 && 0.6137 <= $high}] "$low $high"
check "final bracket is 80 mV / 2^3" [expr {abs(($high - $low) - 0.01) < 1e-12}] [expr {$high - $low}]
check "no end trial when both ends moved" [expr {$calls == 3}] "$calls calls"
lassign [figures $low $high $nl_low $nl_high] ratio in_band flip nl
set expected [expr {(0.2985 + 0.005 * 0.6137) / 0.6137}]
check "r_eff of a flip at 0.6137 V" [expr {abs($ratio - $expected) < 0.005}] "$ratio against $expected"
check "in band at 0.49" [expr {$in_band == 1}]

# flips beyond the start bracket move to the outer bracket on their side
set calls 0
lassign [bisect {comparator 0.50} 0.56 0.64 3 0.45 0.80] low high
check "flip below the start bracket" [expr {$low < 0.50 && 0.50 <= $high && $calls == 7}] "$low $high $calls"
set calls 0
lassign [bisect {comparator 0.70} 0.56 0.64 3 0.45 0.80] low high
check "flip above the start bracket" [expr {$low < 0.70 && 0.70 <= $high && $calls == 7}] "$low $high $calls"
set calls 0
lassign [bisect {comparator 0.4502} 0.56 0.64 3 0.45 0.80] low high
check "flip just above the bottom of the outer bracket" [expr {$low <= 0.4502 && 0.4502 <= $high && $calls == 8}] "$low $high $calls"
set calls 0
lassign [bisect {comparator 0.7999} 0.56 0.64 3 0.45 0.80] low high
check "flip just below the top of the outer bracket" [expr {$low < 0.7999 && 0.7999 <= $high && $calls == 8}] "$low $high $calls"
set calls 0
lassign [bisect {comparator 0.6137} 0.45 0.80 7] low high
check "one bracket, seven steps" [expr {$low < 0.6137 && 0.6137 <= $high && abs(($high - $low) - 0.35 / 128) < 1e-12 && $calls == 7}] "$low $high $calls"

# flips outside the outer bracket and a comparator of the wrong sense must fail
check "flip below the bracket fails" [catch {bisect {comparator 0.30} 0.56 0.64 3 0.45 0.80}]
check "flip above the bracket fails" [catch {bisect {comparator 0.95} 0.56 0.64 3 0.45 0.80}]
proc inverted {energy} {
    list [expr {$energy < 0.6 ? 1 : 0}] 0.3
}
check "inverted flag fails" [catch {bisect inverted 0.56 0.64 3 0.45 0.80}]

# a bracket across an edge of the band is halved until it lies on one side; NL 0.3 V puts the
# edge r = 0.4 at E = 0.75 V
check "bracket 0.74 to 0.76 V straddles r = 0.4" [expr {![decided 0.74 0.76 0.3 0.3]}]
check "bracket 0.74 to 0.749 V lies in band" [decided 0.74 0.749 0.3 0.3]
check "bracket 0.755 to 0.76 V lies out of band" [decided 0.755 0.76 0.3 0.3]
check "bracket 0.49 to 0.51 V straddles r = 0.6" [expr {![decided 0.49 0.51 0.3 0.3]}]
lassign [refine {flat 0.7490} 0.74 0.76 0.3 0.3 4] low high nl_low nl_high
check "flip at r = 0.4005 refined into the band" [expr {[lindex [figures $low $high $nl_low $nl_high] 1] == 1 && $low < 0.7490 && 0.7490 <= $high}] "$low $high"
lassign [refine {flat 0.7510} 0.74 0.76 0.3 0.3 4] low high nl_low nl_high
check "flip at r = 0.3995 refined out of the band" [expr {[lindex [figures $low $high $nl_low $nl_high] 1] == 0 && $low < 0.7510 && 0.7510 <= $high}] "$low $high"
lassign [refine {flat 0.4995} 0.49 0.51 0.3 0.3 4] low high nl_low nl_high
check "flip at r = 0.6006 refined out of the band" [expr {[lindex [figures $low $high $nl_low $nl_high] 1] == 0}] "$low $high"
set calls 0
refine {comparator 0.6137} 0.61 0.62 0.3 0.3 4
check "no refinement inside the band" [expr {$calls == 0}] "$calls calls"

# band edges
check "ratio 0.4003 is in band" [expr {[lindex [figures 0.7494 0.7496 0.3 0.3] 1] == 1}]
check "ratio 0.395 is out of band" [expr {[lindex [figures 0.759 0.760 0.3 0.3] 1] == 0}]
check "ratio 0.61 is out of band" [expr {[lindex [figures 0.49 0.494 0.3 0.3] 1] == 0}]
check "NL is the mean of both ends in either order" [expr {
    [lindex [figures 0.6 0.6 0.30 0.31] 3] == [lindex [figures 0.6 0.6 0.31 0.30] 3]
    && abs([lindex [figures 0.6 0.6 0.30 0.31] 3] - 0.305) < 1e-12}]

# in_band from the two band edges: E = NL / 0.6 must leave FLAG clear and E = NL / 0.4 set it
set calls 0
proc flat_counted {flip energy} {
    global calls
    incr calls
    list [expr {$energy >= $flip ? 1 : 0}] 0.3
}
lassign [band_edges {flat_counted 0.62} 0.3] in_band nl_low nl_high
check "edges: flip at r = 0.484 in band" [expr {$in_band == 1 && $calls <= 4}] "$in_band $calls calls"
check "edges: NL of each edge cycle returned" [expr {$nl_low == 0.3 && $nl_high == 0.3}] "$nl_low $nl_high"
check "edges: r = 0.6006 out of band" [expr {[lindex [band_edges {flat 0.4995} 0.3] 0] == 0}]
check "edges: r = 0.5994 in band" [expr {[lindex [band_edges {flat 0.5005} 0.3] 0] == 1}]
check "edges: r = 0.4005 in band" [expr {[lindex [band_edges {flat 0.7490} 0.3] 0] == 1}]
check "edges: r = 0.3995 out of band" [expr {[lindex [band_edges {flat 0.7510} 0.3] 0] == 0}]
check "edges: flip below the band edge E, r = 0.75, out of band" [expr {[lindex [band_edges {flat 0.40} 0.3] 0] == 0}]
check "edges: flip above the band edge E, r = 0.33, out of band" [expr {[lindex [band_edges {flat 0.90} 0.3] 0] == 0}]

# NL moved by the share: the edge is taken at the NL of the cycle itself, so a flip at r = 0.6003
# of its own NL is out of band and one at r = 0.5997 in band, whatever NL the search starts from
foreach {ratio expected} {0.6003 0 0.5997 1 0.4003 1 0.3997 0} {
    set flip [expr {0.2985 / ($ratio - 0.005)}]
    foreach start {0.29 0.3 0.31} {
        set calls 0
        proc moving {energy} [string map [list @flip $flip] {
            global calls
            incr calls
            list [expr {$energy >= @flip ? 1 : 0}] [expr {0.2985 + 0.005 * $energy}]
        }]
        set result [band_edges moving $start]
        check "edges: r = $ratio with NL moved, start $start" [expr {[lindex $result 0] == $expected && $calls <= 6}] "$result $calls calls"
        if {$start == 0.3} {
            check "edges: r = $ratio decided by one cycle at each edge" [expr {$calls == 2}] "$calls calls"
        }
    }
}

# NL that creeps up by 0.2 %, then 0.09 % and 0.04 % from cycle to cycle, as a slow_cold sample does
foreach {ratio expected} {0.6015 0 0.5985 1 0.4010 1 0.3990 0} {
    set creep 0
    set calls 0
    proc creeping {energy} [string map [list @ratio $ratio] {
        global creep calls
        incr calls
        set creep [expr {$creep + 0.0006 * pow(0.43, $calls - 1)}]
        set nl [expr {0.2985 + $creep + 0.005 * $energy}]
        list [expr {$nl / $energy <= @ratio ? 1 : 0}] $nl
    }]
    set result [band_edges creeping 0.3]
    check "edges: r = $ratio with NL creeping" [expr {[lindex $result 0] == $expected && $calls <= 6}] "$result $calls calls"
}

# an edge that NL keeps moving, a comparator of the wrong sense and NL at vref must fail
set jump 0
proc jumping {energy} {
    global jump
    incr jump
    list 0 [expr {0.3 + 0.01 * $jump}]
}
check "edges: NL that keeps moving the edge fails" [catch {band_edges jumping 0.3}]
check "edges: inverted flag fails" [catch {band_edges inverted 0.3}]
proc at_vref {energy} {
    list 0 0.0
}
check "edges: NL at vref fails" [catch {band_edges at_vref 0.3}]

# trial output
set good "trial_cmp = 1.2\ntrial_nl = 0.501647\ntrial_vref = 0.2\ntrial_supply = 1.2\n"
lassign [parse_trial $good] flag nl
check "parses a set flag" [expr {$flag == 1 && abs($nl - 0.301647) < 1e-9}] "$flag $nl"
lassign [parse_trial [string map {"trial_cmp = 1.2" "trial_cmp = 6.4E-08"} $good]] flag
check "parses a clear flag" [expr {$flag == 0}]
check "mid-rail cmp fails" [catch {parse_trial [string map {"trial_cmp = 1.2" "trial_cmp = 0.6"} $good]}]
check "missing NL fails" [catch {parse_trial [string map {"trial_nl = 0.501647\n" ""} $good]}]
check "empty NL of a failed measure fails" [catch {parse_trial [string map {"trial_nl = 0.501647" "trial_nl = "} $good]}]
check "garbled NL fails" [catch {parse_trial [string map {"trial_nl = 0.501647" "trial_nl = 0.50x"} $good]}]

# whole script with a stand-in ngspice in pipe mode: a comparator with its flip at 0.62 V above
# vref, which reads its candidate from the deck and from each alter
source [file join $root tests command_script.tcl]

set comparator_062 {
set deck [open [lindex $argv end]]
set text [read $deck]
close $deck
regexp -line {^ve esrc 0 pwl\((.*)\)$} $text -> values
set energy [expr {[lindex $values end] - 0.2}]
set pause 4
while {[gets stdin line] >= 0} {
    if {[regexp {^alter @ve\[pwl\] = \[ (.*) \]$} $line -> values]} {
        set energy [expr {[lindex $values end] - 0.2}]
    } elseif {[regexp {^tran \S+ \S+ 0 (\S+)$} $line -> step] || $line eq "resume"} {
        if {$line ne "resume"} {
            set limit $step
        }
        if {$stiff && $limit eq "20u"} {
            puts "doAnalyses: TRAN:  Timestep too small; time = 0.00093, timestep = 6e-18: trouble with node \"e\""
            puts "tran simulation(s) aborted"
        } else {
            incr pause
            puts "$pause : condition met: stop  when time > 0.001"
        }
    } elseif {[string match {echo "trial_cmp*} $line]} {
        puts "trial_cmp = [expr {$energy >= 0.62 ? 1.2 : 6e-09}]"
    } elseif {[string match {echo "trial_nl*} $line]} {
        puts "trial_nl = [expr {0.2 + 0.995 * 0.3 + 0.005 * $energy}]"
    } elseif {[string match {echo "trial_vref*} $line]} {
        puts "trial_vref = 0.2"
    } elseif {[string match {echo "trial_supply*} $line]} {
        puts "trial_supply = 1.2"
    } elseif {$line eq "echo @@end"} {
        puts "@@end"
    } elseif {$line eq "quit"} {
        exit 0
    }
    flush stdout
}
}
set expected [expr {(0.2985 + 0.005 * 0.62) / 0.62}]

# the short frame decides in_band at the band edges and prints no r_eff
foreach {flip expected_band} {0.62 1 0.47 0 0.78 0} {
    set folder [file join $work edges_$flip]
    file mkdir $folder
    fake_ngspice $folder "set stiff 0\n[string map [list 0.62 $flip] $comparator_062]"
    lassign [run_script $folder] status output
    set reported ""
    regexp -line {^in_band = (\S+)$} $output -> reported
    set cycles ""
    regexp -line {^compare_cycles = (\S+)$} $output -> cycles
    check "script: flip at $flip V, in_band $expected_band from the band edges" [expr {
        $status == 0 && $reported eq $expected_band && $cycles ne "" && $cycles <= 4
        && ![string match "*r_eff =*" $output]}] "$status $output"
}

# THRESHOLD_SEARCH=flip (make mc) bisects for r_eff
set env(THRESHOLD_SEARCH) flip
set folder [file join $work good]
file mkdir $folder
fake_ngspice $folder "set stiff 0\n$comparator_062"
lassign [run_script $folder] status output
set reported ""
regexp -line {^r_eff = (\S+)$} $output -> reported
check "script reports r_eff of a flip at 0.62 V" [expr {$status == 0 && $reported ne "" && abs($reported - $expected) < 0.005}] "$status $output"
check "script runs one session" [expr {[glob -nocomplain -tails -directory $folder trial_*.sp] eq "trial_20u.sp"}]

# a session stand-in that answers every transient with one line
proc session_reply {reply} {
    return [string map [list @reply [list puts $reply]] {
while {[gets stdin line] >= 0} {
    if {$line eq "echo @@end"} {
        puts "@@end"
    } elseif {[regexp {^tran|^resume} $line]} {
        @reply
    }
    flush stdout
}
}]
}

set folder [file join $work silent]
file mkdir $folder
fake_ngspice $folder [session_reply "5 : condition met: stop  when time > 0.001"]
lassign [run_script $folder] status output
check "script fails on a cycle without figures" [expr {$status != 0 && ![string match "*r_eff =*" $output] && ![string match "*in_band =*" $output]}] $output

set folder [file join $work crash]
file mkdir $folder
fake_ngspice $folder {exit 1}
lassign [run_script $folder] status output
check "script fails when ngspice ends" [expr {$status != 0 && ![string match "*r_eff =*" $output]}] $output

set folder [file join $work aborted]
file mkdir $folder
fake_ngspice $folder {
while {[gets stdin line] >= 0} {
    if {$line eq "echo @@end"} {
        puts "@@end"
    } elseif {[regexp {^tran} $line]} {
        puts "tran simulation(s) aborted"
    } elseif {[string match {echo "trial_*} $line]} {
        puts "[lindex [split [string trim $line {echo "}] " "] 0] = 0.5"
    }
    flush stdout
}
}
lassign [run_script $folder] status output
check "script fails when the transient stops short of its pause" [expr {$status != 0 && ![string match "*r_eff =*" $output]}] $output

# a session that stops at a latch edge is repeated with a finer step; one that always stops fails
set folder [file join $work stiff]
file mkdir $folder
fake_ngspice $folder "set stiff 1\n$comparator_062"
lassign [run_script $folder] status output
set reported ""
regexp -line {^r_eff = (\S+)$} $output -> reported
set retried ""
regexp -line {^retried_searches = (\S+)$} $output -> retried
check "stiff session repeated with a finer step" [expr {$status == 0 && $reported ne "" && abs($reported - $expected) < 0.005 && $retried == 1}] "$status $output"

set folder [file join $work always_stiff]
file mkdir $folder
fake_ngspice $folder [session_reply {doAnalyses: TRAN:  Timestep too small; time = 0.00093, timestep = 6e-18: trouble with node "e"}]
lassign [run_script $folder] status output
check "script fails when every step limit stops" [expr {$status != 0 && ![string match "*r_eff =*" $output]}] $output

set env(THRESHOLD_SEARCH) middle
set folder [file join $work unknown_search]
file mkdir $folder
fake_ngspice $folder "set stiff 0\n$comparator_062"
lassign [run_script $folder] status output
check "script fails on an unknown search" [expr {$status != 0 && ![string match "*in_band =*" $output]}] $output
unset env(THRESHOLD_SEARCH)

finish
