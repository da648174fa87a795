# bisection and parsing of benches/threshold.tcl, against comparators with a known flip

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

# frame timings: compare 2 in the low half of cycle 31, the selected hold closed 250 us before it
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /
}
set text [deck 0.6 5u short]
check "short frame: compare 2 from 1680 us to 1930 us" [string match "*vlclk lclk_s 0 pwl(0 {0} 430u {0} 430.01u {vdd} 680u {vdd} 680.01u {0} 1680u {0} 1680.01u {vdd} 1930u {vdd} 1930.01u {0})*" $text]
check "short frame: hold1 open from 680 us to 1430 us" [string match "*vhold1 hold1_s 0 pwl(0 {0} 30u {0} 30.01u {vdd} 680u {vdd} 680.01u {0} 1430u {0} 1430.01u {vdd})*" $text]
check "short frame: flag read after compare 2" [string match "*meas tran cmp_end find v(cmp) at=1920u*" $text]
set text [deck 0.6 5u full]
check "full frame: S opens at the fall of cycle 28, 31.25 ms" [string match "*vsamp samp_s 0 pwl(0 {vdd} 15250u {vdd} 15250.01u {0} 17000u {0} 17000.01u {vdd} 31250u {vdd} 31250.01u {0})*" $text]
check "full frame: C_r2 held at vref until the fall of cycle 29" [string match "*vcr2rst cr2rst_s 0 pwl(0 {vdd} 31750u {vdd} 31750.01u {0})*" $text]
check "full frame: compare 2 from 32750 us" [string match "*32750u {0} 32750.01u {vdd} 33000u {vdd}*" $text]
check "unknown frame mode fails" [catch {deck 0.6 5u long}]

# known flip inside the bracket
set calls 0
lassign [bisect {comparator 0.6137} 0.45 0.80 7] low high nl_low nl_high
set resolution [expr {0.35 / 128}]
check "flip lies in the final bracket" [expr {$low < 0.6137 && 0.6137 <= $high}] "$low $high"
check "final bracket is 0.35 V / 2^7" [expr {abs(($high - $low) - $resolution) < 1e-12}] [expr {$high - $low}]
check "no end trial when both ends moved" [expr {$calls == 7}] "$calls calls"
lassign [figures $low $high $nl_low $nl_high] ratio in_band flip nl
set expected [expr {(0.2985 + 0.005 * 0.6137) / 0.6137}]
check "r_eff of a flip at 0.6137 V" [expr {abs($ratio - $expected) < 0.003}] "$ratio against $expected"
check "in band at 0.49" [expr {$in_band == 1}]

# flip close to each end, so one end is simulated
set calls 0
lassign [bisect {comparator 0.4502} 0.45 0.80 7] low high
check "flip just above the bottom end" [expr {$low <= 0.4502 && 0.4502 <= $high && $calls == 8}] "$low $high $calls"
set calls 0
lassign [bisect {comparator 0.7999} 0.45 0.80 7] low high
check "flip just below the top end" [expr {$low < 0.7999 && 0.7999 <= $high && $calls == 8}] "$low $high $calls"

# flips outside the bracket and a comparator of the wrong sense must fail
check "flip below the bracket fails" [catch {bisect {comparator 0.30} 0.45 0.80 7}]
check "flip above the bracket fails" [catch {bisect {comparator 0.95} 0.45 0.80 7}]
proc inverted {energy} {
    list [expr {$energy < 0.6 ? 1 : 0}] 0.3
}
check "inverted flag fails" [catch {bisect inverted 0.45 0.80 7}]

# band edges
check "ratio 0.4003 is in band" [expr {[lindex [figures 0.7494 0.7496 0.3 0.3] 1] == 1}]
check "ratio 0.395 is out of band" [expr {[lindex [figures 0.759 0.760 0.3 0.3] 1] == 0}]
check "ratio 0.61 is out of band" [expr {[lindex [figures 0.49 0.494 0.3 0.3] 1] == 0}]
check "NL is the mean of both ends in either order" [expr {
    [lindex [figures 0.6 0.6 0.30 0.31] 3] == [lindex [figures 0.6 0.6 0.31 0.30] 3]
    && abs([lindex [figures 0.6 0.6 0.30 0.31] 3] - 0.305) < 1e-12}]

# trial output
set good "trial_cmp = 1.2\ntrial_nl = 0.501647\ntrial_vref = 0.2\ntrial_supply = 1.2\n"
lassign [parse_trial $good] flag nl
check "parses a set flag" [expr {$flag == 1 && abs($nl - 0.301647) < 1e-9}] "$flag $nl"
lassign [parse_trial [string map {"trial_cmp = 1.2" "trial_cmp = 6.4E-08"} $good]] flag
check "parses a clear flag" [expr {$flag == 0}]
check "mid-rail cmp fails" [catch {parse_trial [string map {"trial_cmp = 1.2" "trial_cmp = 0.6"} $good]}]
check "missing NL fails" [catch {parse_trial [string map {"trial_nl = 0.501647\n" ""} $good]}]
check "garbled NL fails" [catch {parse_trial [string map {"trial_nl = 0.501647" "trial_nl = 0.50x"} $good]}]

# whole script with a stand-in ngspice: a comparator with its flip at 0.62 V, then one that prints nothing
source [file join $root tests command_script.tcl]

set folder [file join $work good]
file mkdir $folder
# flip at 0.62 V; a stiff run first fails at the 5 us step limit
set flip_at_062 {
set deck [open [lindex $argv 1]]
set text [read $deck]
close $deck
regexp -line {^\.param ecand=(\S+)} $text -> energy
if {$stiff && [regexp -line {^tran \S+ \S+ 0 5u$} $text]} {
    puts "doAnalyses: TRAN:  Timestep too small; time = 0.00143, timestep = 6e-18: trouble with node \"e\""
    exit 1
}
puts "trial_cmp = [expr {$energy >= 0.62 ? 1.2 : 0.0}]"
puts "trial_nl = [expr {0.2 + 0.995 * 0.3 + 0.005 * $energy}]"
puts "trial_vref = 0.2"
puts "trial_supply = 1.2"
}
fake_ngspice $folder "set stiff 0\n$flip_at_062"
lassign [run_script $folder] status output
set reported ""
regexp -line {^r_eff = (\S+)$} $output -> reported
set expected [expr {(0.2985 + 0.005 * 0.62) / 0.62}]
check "script reports r_eff of a flip at 0.62 V" [expr {$status == 0 && $reported ne "" && abs($reported - $expected) < 0.003}] "$status $output"

set folder [file join $work silent]
file mkdir $folder
fake_ngspice $folder {puts "no figures here"}
lassign [run_script $folder] status output
check "script fails on a trial without figures" [expr {$status != 0 && ![string match "*r_eff =*" $output] && ![string match "*in_band =*" $output]}] $output

set folder [file join $work crash]
file mkdir $folder
fake_ngspice $folder {exit 1}
lassign [run_script $folder] status output
check "script fails when ngspice fails" [expr {$status != 0 && ![string match "*r_eff =*" $output]}] $output

# a step that stops at a latch edge is repeated finer; one that always stops fails
set folder [file join $work stiff]
file mkdir $folder
fake_ngspice $folder "set stiff 1\n$flip_at_062"
lassign [run_script $folder] status output
set reported ""
regexp -line {^r_eff = (\S+)$} $output -> reported
set retried ""
regexp -line {^retried_trials = (\S+)$} $output -> retried
check "stiff trials repeated with a finer step" [expr {$status == 0 && $reported ne "" && abs($reported - $expected) < 0.003 && $retried > 0}] "$status $output"

set folder [file join $work always_stiff]
file mkdir $folder
fake_ngspice $folder {
puts "doAnalyses: TRAN:  Timestep too small; time = 0.00143, timestep = 6e-18: trouble with node \"e\""
exit 1
}
lassign [run_script $folder] status output
check "script fails when every step limit stops" [expr {$status != 0 && ![string match "*r_eff =*" $output]}] $output

finish
