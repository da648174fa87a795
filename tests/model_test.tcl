# fits of benches/model_params.tcl, readers and figures of benches/model.tcl, and the
# real-number model against its own equations

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches model.tcl]
source $script
source [file join $root tests check.tcl]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# figures of a run
set figures [model_params::figures "a = 1.5\nb = -2e-3\n" {a b}]
check "figures read" [expr {[dict get $figures a] == 1.5 && [dict get $figures b] == -2e-3}] $figures
check "a missing figure fails" [catch {model_params::figures "a = 1.5\n" {a b}}]
check "a garbled figure fails" [catch {model_params::figures "a = 1.5x\nb = 2\n" {a b}}]

# wrdata columns
set rows [model_params::read_columns [write [file join $work rows.txt] " 10 1.0\n 20 2.0 \n 30 3.0\n"]]
check "columns read" [expr {[lindex $rows 2 0] == 30 && [lindex $rows 2 1] == 3.0}] $rows
set rows [model_params::read_columns [write [file join $work rows3.txt] "10 0 1.0\n20 0 2.0\n30 0 3.0\n"]]
check "the last column is the value" [expr {[lindex $rows 1 1] == 2.0}] $rows
check "a garbled row fails" [catch {model_params::read_columns [write [file join $work bad.txt] "10 1\n20 x\n30 3\n"]}]
check "a missing file fails" [catch {model_params::read_columns [file join $work none.txt]}]
check "a short file fails" [catch {model_params::read_columns [write [file join $work short.txt] "10 1\n"]}]

# edges and mid-band gain of a response with first-order edges at 200 Hz and 6.8 kHz, gain 4
set response {}
for {set k 0} {$k <= 80} {incr k} {
    set f [expr {10.0 * pow(10.0, $k / 20.0)}]
    set h [expr {4.0 / sqrt(1.0 + (200.0 / $f)**2) / sqrt(1.0 + ($f / 6800.0)**2)}]
    lappend response [list $f [expr {20.0 * log10($h)}]]
}
lassign [model_params::edges $response] peak edge_hp edge_lp
lassign [model_params::band_edges 200.0 6800.0] model_hp model_lp
check "high-pass edge of the response" [near $edge_hp $model_hp 0.01] "$edge_hp against $model_hp"
check "low-pass edge of the response" [near $edge_lp $model_lp 0.01] "$edge_lp against $model_lp"
check "edges lie outside the poles" [expr {$model_hp < 200.0 && $model_lp > 6800.0 && $model_hp > 150.0}] "$model_hp $model_lp"
lassign [model_params::band_poles $edge_hp $edge_lp] f_hp f_lp
check "high-pass pole" [near $f_hp 200.0 0.01] $f_hp
check "low-pass pole" [near $f_lp 6800.0 0.01] $f_lp
check "mid-band gain" [near [model_params::midband_gain $response $f_hp $f_lp] 4.0 0.01] [model_params::midband_gain $response $f_hp $f_lp]
check "a response without a low-pass edge fails" [catch {model_params::edges [lrange $response 0 50]}]
check "edges in the wrong order fail" [catch {model_params::band_poles 6800.0 200.0}]

# squarer law through a residue and two levels
set law {}
foreach vd {0.0 0.04 0.08} {
    lappend law [model_params::squarer_law 1.6e-9 0.0336 2e-12 $vd]
}
lassign [model_params::squarer_fit [lindex $law 0] 0.04 [lindex $law 1] 0.08 [lindex $law 2]] i0 n_ut residue
check "squarer I0" [near $i0 1.6e-9 1e-4] $i0
check "squarer n U_T" [near $n_ut 0.0336 1e-4] $n_ut
check "squarer residue" [expr {$residue == 2e-12}] $residue
check "law of 80 mV" [near [model_params::squarer_law 1.6e-9 0.0336 0 0.08] [expr {3.2e-9 * (cosh(0.08 / 0.0672) - 1)}] 1e-9]
check "levels in the wrong order fail" [catch {model_params::squarer_fit [lindex $law 0] 0.08 [lindex $law 2] 0.04 [lindex $law 1]}]
check "a current that does not grow fails" [catch {model_params::squarer_fit 1e-12 0.04 1e-12 0.08 2e-12}]
check "a plain square law fails" [catch {model_params::squarer_fit 0 0.04 1e-9 0.08 4e-9}]

# integrator: C 40 pF, 1 pA raising E, 2 mV reset step; a zero frame with 0.1 pA squarer residue
# and a signal frame of 1 nA, E at 0.5 and 14 ms after the release
set c 40e-12
proc frame_of {current c} {
    set e1 [expr {2e-3 + ($current + 1e-12) * 0.5e-3 / $c}]
    set e2 [expr {2e-3 + ($current + 1e-12) * 14e-3 / $c}]
    list $e1 $e2 [expr {$current * 0.5e-3}] [expr {$current * 13.5e-3}]
}
lassign [model_params::integrator_fit 0.5e-3 14e-3 [frame_of 0.1e-12 $c] [frame_of 1e-9 $c]] fit_c leak step
check "integrator C" [near $fit_c 40e-12 1e-6] $fit_c
check "integrator leakage raises E" [near $leak 1e-12 1e-4] $leak
check "integrator reset step" [near $step 2e-3 1e-4] $step
check "frames swapped fail" [catch {model_params::integrator_fit 0.5e-3 14e-3 [frame_of 1e-9 $c] [frame_of 0.1e-12 $c]}]

# zero-input E of the path: 2 mV reset step, then -5 pA on 10 pF of which 2 pA is the residue
set e1 [expr {2e-3 - 5e-12 * 0.5e-3 / 10e-12}]
set e2 [expr {2e-3 - 5e-12 * 14e-3 / 10e-12}]
lassign [model_params::offset_fit 0.5e-3 14e-3 $e1 $e2 10e-12 -2e-12] leak step
check "path leakage beyond the residue" [near $leak -3e-12 1e-6] $leak
check "path reset step" [near $step 2e-3 1e-6] $step
check "times in the wrong order fail" [catch {model_params::offset_fit 14e-3 0.5e-3 $e2 $e1 10e-12 0}]

# shares: 1 - beta 0.05 with +20 uV a frame, E - NL of +100 and -100 mV, either order
lassign [model_params::share_fit 0.1 [expr {0.005 + 20e-6}] -0.1 [expr {-0.005 + 20e-6}]] share error
check "realized 1 - beta" [near $share 0.05 1e-9] $share
check "frame error" [near $error 20e-6 1e-6] $error
lassign [model_params::share_fit -0.1 [expr {-0.005 + 20e-6}] 0.1 [expr {0.005 + 20e-6}]] share error
check "shares in the other order" [expr {[near $share 0.05 1e-9] && [near $error 20e-6 1e-6]}]
check "shares at one E - NL fail" [catch {model_params::share_fit 0.1 0.005 0.1 0.005}]

# units: c 0.0052632 and offset 1e-4
set one [expr {0.0052632 / 1.0052632 + 1e-4}]
set ten [expr {0.052632 / 1.052632 + 1e-4}]
lassign [model_params::unit_fit $one $ten] unit offset
check "unit ratio" [near $unit 0.0052632 1e-6] $unit
check "share offset" [near $offset 1e-4 1e-4] $offset
check "1 - beta that falls with units fails" [catch {model_params::unit_fit $ten $one}]

# flips
check "flip at 9 mV" [near [model_params::flip {0.004 0.006 0.008 0.010 0.012} {0 0 0 1 1}] 0.009 1e-9]
check "flip with levels listed downwards" [near [model_params::flip {0.012 0.010 0.008 0.006} {1 1 0 0}] 0.009 1e-9]
check "two flips fail" [catch {model_params::flip {0.004 0.006 0.008 0.010} {0 1 0 1}}]
check "a flag set at the lowest level fails" [catch {model_params::flip {0.004 0.006 0.008} {1 1 1}}]
check "no flip fails" [catch {model_params::flip {0.004 0.006 0.008} {0 0 0}}]
check "levels and flags of unequal number fail" [catch {model_params::flip {0.004 0.006 0.008} {0 1}}]

# the tracker figures from a made-up core run: array 1 at c 0.0052632, array 2 at 0.0055,
# error +30 uV a share, hold drift +10 uV, ratio 0.5 with 2 mV of offset, compare 1 flips at +1 mV,
# compare 2 at 11 mV
set frames [model_params::core_frames]
set vref 0.2
set run [dict create supply 1.2 vref $vref nl_init [expr {$vref + 0.15}] hold_a 0.5 hold_b 0.50001]
set nl 0.15
set index 0
foreach frame $frames {
    lassign $frame array units over th
    set unit [expr {$array == 1 ? 0.0052632 : 0.0055}]
    set e [expr {$nl + $over}]
    set nl_next [expr {$nl + $units * $unit / (1.0 + $units * $unit) * $over + 30e-6}]
    set vf [expr {$th == 8 ? 0.5 * $e + 0.002 : $e}]
    dict set run e_$index [expr {$vref + $e}]
    dict set run nl_$index [expr {$vref + $nl_next}]
    dict set run vf_$index [expr {$vref + $vf}]
    dict set run c1_$index [expr {$th == 0 && $e - $nl > 0.001 ? 1.2 : 0.0}]
    dict set run c2_$index [expr {$th == 0 && $vf - $nl_next > 0.011 ? 1.2 : 0.0}]
    set nl $nl_next
    incr index
}
lassign [model_params::core_fit $frames $run] core table
check "array 1 unit" [near [dict get $core share1_unit] 0.0052632 1e-4] $core
check "array 2 unit" [near [dict get $core share2_unit] 0.0055 1e-4] $core
check "error per frame with the hold drift" [near [dict get $core nl_error1] 40e-6 1e-3] $core
check "ratio unit of r = 0.5" [near [dict get $core ratio_unit] 0.125 1e-9] $core
check "compare 1 offset" [expr {abs([dict get $core latch_offset] - 0.001) <= 0.0016}] $core
check "compare 2 floor" [expr {abs([dict get $core latch_floor] - 0.011) <= 0.0016}] $core
check "beta table rows" [expr {[llength $table] == 4 && [near [lindex $table 0 2] [expr {0.0052632 / 1.0052632}] 1e-4]}] $table
dict set run c2_12 0.6
check "a mid-rail decision fails" [catch {model_params::core_fit $frames $run}]
dict unset run c2_12
check "a missing frame figure fails" [catch {model_params::core_fit $frames $run}]

check "slope through an offset" [near [model_params::slope {{0.1 0.052} {0.3 0.152} {0.2 0.102}}] 0.5 1e-9]
check "slope of one x fails" [catch {model_params::slope {{0.1 0.05} {0.1 0.06}}}]

# e_err_pct is the worse of the two, in either order
check "worst error first" [near [error_pct {{0.400 0.420} {0.100 0.102}}] 5.0 1e-9]
check "worst error second" [near [error_pct {{0.100 0.102} {0.400 0.360}}] 10.0 1e-9]
check "no energies fail" [catch {error_pct {}}]
check "E of zero from the transistors fails" [catch {error_pct {{0.0 0.1}}}]
check "a garbled energy fails" [catch {error_pct {{0.4 abc}}}]

# the model's lines
set lines "frame 0 e=4.0e-01 nl=4.0e-01 flag=0\nframe 1 e=1.0e-01 nl=3.9e-01 flag=0\nrolvad_run.sv:1: \$finish called\n"
check "model energies read" [expr {[model_energies $lines 2] eq {4.0e-01 1.0e-01}}] [model_energies $lines 2]
check "a missing frame fails" [catch {model_energies $lines 3}]
check "a garbled frame fails" [catch {model_energies [string map {e=1.0e-01 e=1.0e-0x} $lines] 2}]
check "frames out of order fail" [catch {model_energies [string map {"frame 1" "frame 2"} $lines] 2}]

# the tone starts at 0.5 ms and drops 12 dB at 17.5 ms
set samples [tone 0.02 0.25 64000.0 18e-3]
check "tone silent before 0.5 ms" [expr {[lindex $samples 31] == 0.0}]
check "tone peak at 0.75 ms" [near [lindex $samples 48] 0.02 1e-9] [lindex $samples 48]
check "tone peak before the drop" [near [lindex $samples [expr {48 + 64 * 16}]] 0.02 1e-9] [lindex $samples [expr {48 + 64 * 16}]]
check "tone peak after the drop" [near [lindex $samples [expr {48 + 64 * 17}]] 0.005 1e-9] [lindex $samples [expr {48 + 64 * 17}]]

# whole script with a stand-in ngspice: a failed or silent run is no figure
source [file join $root tests command_script.tcl]
set env(SIGNOFF_FAR) 1
foreach {name body} {crash {exit 1} silent {puts "no figures here"}} {
    set folder [file join $work $name]
    file mkdir $folder
    fake_ngspice $folder $body
    lassign [run_script $folder] status output
    check "script fails when ngspice is $name" [expr {$status != 0 && ![string match "*e_err_pct =*" $output]}] $output
}
set env(SIGNOFF_FAR) 2
lassign [run_script [file join $work crash]] status output
check "script fails on a range that is not 0 or 1" [expr {$status != 0 && [string match "*not 0 or 1*" $output]}] $output
unset env(SIGNOFF_FAR)

# the model itself with the hand-written parameters: E of a steady tone against its equations
set vvp [file join $work rolvad_run.vvp]
set sources [lmap name {model/rolvad.sv model/rolvad_core.sv model/rolvad_run.sv rtl/seq.sv} {file join $root $name}]
set built [expr {![catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]}]
check "model compiles" $built $message
set params [file join $root tests cases model_params_hand.txt]

proc run_model {arguments} {
    global vvp
    set status [catch {exec vvp -n $vvp {*}$arguments 2>@1} output]
    list $status $output
}

# E of 14 ms of cosh law at the PGA's gain at 1 kHz, by the mean over a period
set pi 3.14159265358979
set gain [expr {4.0 / sqrt(1.0 + (200.0 / 1000.0)**2) / sqrt(1.0 + (1000.0 / 6800.0)**2)}]
proc expected_e {peak} {
    global gain pi
    set sum 0.0
    for {set k 0} {$k < 1000} {incr k} {
        set vd [expr {$gain * $peak * sin(2.0 * $pi * $k / 1000.0)}]
        set sum [expr {$sum + 2.0 * 1.6e-9 * (cosh($vd / 0.0672) - 1.0) / 1000.0}]
    }
    expr {$sum * 14e-3 / 40e-12}
}

# quiet frame 0, full scale from frame 1: NL(1) = NL(0) + 0.005/1.005 (E(1) - NL(0)) at B1 = 9,
# and r E(1) = E(1)/2 clears NL(1) + 10 mV
set input {}
for {set n 0} {$n < 64000 * 0.05} {incr n} {
    set t [expr {$n / 64000.0}]
    set peak [expr {$t < 17.25e-3 ? 0.002 : 0.02}]
    lappend input [expr {$peak * sin(2.0 * $pi * 1000.0 * $t)}]
}
set tone_file [write [file join $work tone.txt] "# 1 kHz at 64 kHz, written by tests/model_test.tcl\n[join $input \n]\n"]
lassign [run_model [list +params=$params +input=$tone_file +fs=64000 +far +b1=9 +b2=0 +th=8 +frames=3]] status output
set rows {}
foreach {- k e nl flag} [regexp -all -inline -line {^frame (\d) e=(\S+) nl=(\S+) flag=(\d)$} $output] {
    lappend rows [list $e $nl $flag]
}
check "model runs three frames" [expr {$status == 0 && [llength $rows] == 3}] $output
if {[llength $rows] == 3} {
    lassign [lindex $rows 0] e0 nl0 flag0
    lassign [lindex $rows 1] e1 nl1 flag1
    lassign [lindex $rows 2] e2 nl2 flag2
    check "INIT frame sets NL to E" [expr {$nl0 == $e0 && $flag0 == 0}] [lindex $rows 0]
    check "E at full scale within 1 %" [near $e2 [expected_e 0.02] 0.01] "$e2 against [expected_e 0.02]"
    check "E of the quiet frame within 2 %" [near $e0 [expected_e 0.002] 0.02] "$e0 against [expected_e 0.002]"
    check "share at code 0.995" [near $nl1 [expr {$nl0 + 0.005 / 1.005 * ($e1 - $nl0)}] 1e-6] "$nl1"
    check "flag of a burst" [expr {$flag1 == 1}]
}

# parameter files that must stop the model
set text [read [open $params]]
foreach {name bad} [list \
    "a missing parameter" [string map {"latch_floor 0.010\n" ""} $text] \
    "an unknown parameter" "$text\nlatch_gain 2\n" \
    "a garbled value" [string map {"pga_gain 4.0" "pga_gain 4.0x"} $text] \
    "a parameter given twice" "$text\nfar 1\n"] {
    set file [write [file join $work bad.params] $bad]
    lassign [run_model [list +params=$file +input=$tone_file +far +frames=1]] status output
    check "$name stops the model" [expr {$status != 0 && ![regexp -line {^frame 0 } $output]}] $output
}
lassign [run_model [list +params=[file join $work none.params] +input=$tone_file +far +frames=1]] status output
check "a missing parameter file stops the model" [expr {$status != 0 && ![regexp -line {^frame 0 } $output]}] $output
lassign [run_model [list +params=$params +input=$tone_file +frames=1]] status output
check "the other range stops the model" [expr {$status != 0 && ![regexp -line {^frame 0 } $output]}] $output
set short [write [file join $work short.txt] "[join [lrange $input 0 99] \n]\n"]
lassign [run_model [list +params=$params +input=$short +far +frames=1]] status output
check "an input shorter than the frames stops the runner" [expr {$status != 0 && ![regexp -line {^frame 0 } $output]}] $output
set garbled [write [file join $work garbled.txt] "0.0\n0.001\nabc\n0.002\n"]
lassign [run_model [list +params=$params +input=$garbled +far +frames=1]] status output
check "a garbled input line stops the runner" [expr {$status != 0}] $output

finish
