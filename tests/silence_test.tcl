# phases, parsing and the figures of benches/silence.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches silence.tcl]
source $script
set work [file join $root build tests silence]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# the points of one phase from the deck text
proc points {text name} {
    regexp -line "^v$name ${name}_s 0 pwl\\((.*)\\)$" $text -> body
    regsub -all {[{}m]} $body {} body
    lmap token $body {expr {[string first . $token] >= 0 ? double($token) : $token}}
}

# INIT frame, then array 2 at ten units: hold2 opens at the fall of cycle 29 of frame 1
# (17.25 + 14.75 ms) and closes at the fall of cycle 31; hold1 stays closed
set text [phases::sources [timeline {{init 0 0} {normal 2 10}}]]
check "hold2 opens at 32 ms and closes at 33 ms" [string match "*32.0 vdd 32.00001 0 33.0 0 33.00001 vdd" [points $text hold2]] [points $text hold2]
check "hold1 closes after reset and stays closed" [expr {[points $text hold1] eq "0 0 1.25 0 1.25001 vdd"}] [points $text hold1]
check "both arrays' units in the share of frame 1" [string match "*32.25 0 32.25001 vdd 32.5 vdd*" [points $text sel2_n]] [points $text sel2_n]
check "no unit of array 1 in the share" [expr {[points $text sel1_n] eq "0 vdd 1.25 vdd 1.25001 0"}] [points $text sel1_n]
check "compare 2 in the high half of cycle 31" [string match "*32.75 0 32.75001 vdd 33.0 vdd 33.00001 0" [points $text lclk]] [points $text lclk]
check "floor on from the fall of cycle 30" [expr {[points $text flen] eq "0 0 32.5 0 32.50001 vdd"}] [points $text flen]
check "INIT frame keeps C_NL on the bus until the fall of cycle 28" [expr {[points $text nlinit] eq "0 vdd 15.5 vdd 15.50001 0"}] [points $text nlinit]
check "a code without a recorded frame fails" [catch {timeline {{init 0 0} {normal 1 5}}}]

# E through the integrator's output resistance and capacitance, steps set by the edges
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /
}
set text [deck {{init 0 0} {normal 1 1}} {0.01 0.01}]
check "100 kOhm and 1 pF on e" [expr {[regexp -line {^re esrc e 100k$} $text] && [regexp -line {^ce e 0 1p$} $text]}]
check "transient to the end of frame 1 with a 250 us step limit" [regexp -line {^tran 2u 33.25000m 0 250u$} $text]
check "a shorter step limit when asked" [regexp -line {^tran 2u 33.25000m 0 20u$} [deck {{init 0 0} {normal 1 1}} {0.01 0.01} 20u]]
check "E taken 50 us before S opens, the flag 10 us before the frame ends" [expr {
    [regexp -line {^meas tran e1 find v\(e\) at=31.45000m$} $text] && [regexp -line {^meas tran flag1 find v\(cmp\) at=33.24000m$} $text]}]
check "E ramps to its level 0.5 ms before S opens" [string match "*17.25001m {vr} 17.50000m {vr} 31.00000m {vr+0.01})*" $text]

# frame errors against the reference
set frames {{init 0 0} {normal 1 1} {normal 2 10}}
set rows [list {e 0.21 nl 0.2100} \
    [dict create e 0.2100 nl [expr {0.21 + 20e-6}] flag 0] \
    [dict create e 0.2300 nl [expr {0.95 * (0.21 + 20e-6) + 0.05 * 0.23 - 30e-6}] flag 1]]
lassign [frame_errors $frames $rows] errors flags
check "error at code 0.995" [expr {abs([lindex $errors 0] - 20e-6) < 1e-9}] $errors
check "error at code 0.95" [expr {abs([lindex $errors 1] + 30e-6) < 1e-9}] $errors
check "flags counted" [expr {$flags == 1}] $flags
check "a normal frame first fails" [catch {frame_errors {{normal 1 1}} {{e 0.2 nl 0.2 flag 0}}}]

# worst keeps its sign, in either order
check "worst of 1 and -3" [expr {[worst {1e-6 -3e-6}] == -3e-6 && [worst {-3e-6 1e-6}] == -3e-6}]
check "worst of 3 and -1" [expr {[worst {3e-6 -1e-6}] == 3e-6 && [worst {-1e-6 3e-6}] == 3e-6}]
check "worst of nothing fails" [catch {worst {}}]

# equilibrium: up-drift sits above E on code b2, down-drift below E on code b1
check "NL pushed up sits 2 mV above E at 0.95" [expr {abs([equilibrium -50e-6 100e-6 0.995 0.95] - 2e-3) < 1e-12}]
check "NL pushed down sits 10 mV below E at 0.995" [expr {abs([equilibrium -50e-6 -10e-6 0.995 0.95] + 10e-3) < 1e-12}]
check "NL pushed towards E stays at E" [expr {[equilibrium 10e-6 -10e-6 0.995 0.95] == 0}]
check "units of a code" [expr {[units 0.995] == 1 && [units 0.95] == 10}]

# run output
set good "supply = 1.2\nframe_0_e = 0.21\nframe_0_nl = 0.2101\nframe_1_e = 0.21\nframe_1_nl = 0.2102\nframe_1_flag = 6e-08\n"
set rows [parse_run $good {{init 0 0} {normal 1 1}}]
check "parses a frame" [expr {[dict get [lindex $rows 1] nl] == 0.2102 && [dict get [lindex $rows 1] flag] == 0}] $rows
check "missing NL fails" [catch {parse_run [string map {"frame_1_nl = 0.2102\n" ""} $good] {{init 0 0} {normal 1 1}}}]
check "garbled E fails" [catch {parse_run [string map {"frame_1_e = 0.21" "frame_1_e = 0.2x"} $good] {{init 0 0} {normal 1 1}}}]
check "mid-rail flag fails" [catch {parse_run [string map {"frame_1_flag = 6e-08" "frame_1_flag = 0.6"} $good] {{init 0 0} {normal 1 1}}}]
check "missing supply fails" [catch {parse_run [string map {"supply = 1.2\n" ""} $good] {{init 0 0} {normal 1 1}}}]

# whole script with a stand-in ngspice that echoes every frame at E, with NL = E + 40 uV: the
# frame error is (1 - beta) 40 uV, 0.2 uV at code 0.995 and 2 uV at 0.95
source [file join $root tests command_script.tcl]

# a deck reader and a steady silence run for the stand-in ngspice
set read_deck {
set deck [open [lindex $argv 1]]
set text [read $deck]
close $deck
}
set steady_frames {
puts "supply = 1.2"
foreach {- index} [regexp -all -inline -line {^echo "frame_(\d+)_e} $text] {
    puts "frame_${index}_e = 0.21"
    puts "frame_${index}_nl = [expr {0.21 + 40e-6}]"
    if {[string match "*frame_${index}_flag*" $text]} {
        puts "frame_${index}_flag = 0"
    }
}
}

set folder [file join $work steady]
file mkdir $folder
fake_ngspice $folder [string cat $read_deck $steady_frames]
lassign [run_script $folder] status output
set reported ""
regexp -line {^nl_error_uv = (\S+)$} $output -> reported
check "script reports the worst frame error" [expr {$status == 0 && $reported ne "" && abs($reported - 2.0) < 0.05}] "$status $output"
set offset ""
regexp -line {^nl_offset_mv = (\S+)$} $output -> offset
check "script starts above E when NL drifts up" [expr {$offset ne "" && $offset > 0}] $output

# a run that stops at a latch edge with the 250 us step limit is repeated with a shorter one
set folder [file join $work stiff]
file mkdir $folder
fake_ngspice $folder [string cat $read_deck {
if {[regexp -line {^tran \S+ \S+ 0 250u$} $text]} {
    puts "doAnalyses: TRAN:  Timestep too small; time = 0.0317501, timestep = 3.125e-16: trouble with node \"e\""
    exit 1
}
} $steady_frames]
lassign [run_script $folder] status output
set reported ""
regexp -line {^nl_error_uv = (\S+)$} $output -> reported
set retried ""
regexp -line {^retried_runs = (\S+)$} $output -> retried
check "stiff runs repeated with a shorter step" [expr {$status == 0 && $reported ne "" && abs($reported - 2.0) < 0.05 && $retried == 2}] "$status $output"

set folder [file join $work always_stiff]
file mkdir $folder
fake_ngspice $folder {
puts "supply = 1.2"
puts "doAnalyses: TRAN:  Timestep too small; time = 0.0317501, timestep = 3.125e-16: trouble with node \"e\""
exit 1
}
lassign [run_script $folder] status output
check "script fails when every step limit stops" [expr {$status != 0 && ![string match "*false_flags =*" $output]}] $output

set folder [file join $work silent]
file mkdir $folder
fake_ngspice $folder {puts "no figures here"}
lassign [run_script $folder] status output
check "script fails on a run without figures" [expr {$status != 0 && ![string match "*false_flags =*" $output]}] $output

# a run that stops part way prints empty values for the frames after the stop
set folder [file join $work stopped]
file mkdir $folder
fake_ngspice $folder {
puts "supply = 1.2"
puts "frame_0_e = 0.21"
puts "frame_0_nl = 0.21"
puts "doAnalyses: TRAN:  Timestep too small; time = 0.0317501, timestep = 2.5e-17: trouble with node \"e\""
puts "frame_1_e = 0.21"
puts "frame_1_nl = "
puts "frame_1_flag = "
}
lassign [run_script $folder] status output
check "script fails when the run stops part way" [expr {$status != 0 && ![string match "*false_flags =*" $output]}] $output

set folder [file join $work crash]
file mkdir $folder
fake_ngspice $folder {exit 1}
lassign [run_script $folder] status output
check "script fails when ngspice fails" [expr {$status != 0 && ![string match "*nl_error_uv =*" $output]}] $output

finish
