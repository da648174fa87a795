# scoring and runner output of benches/model_frames.tcl, and the whole bench around a stand-in model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_frames.tcl]
source [file join $root tests check.tcl]
set work [file join $root build tests model_frames]
file delete -force $work
file mkdir $work

proc frame_lines {rows} {
    set k 0
    set text ""
    foreach row $rows {
        lassign $row e nl flag
        append text "frame $k e=$e nl=$nl flag=$flag\n"
        incr k
    }
    return $text
}

# the four frames of tests/ref_test.tcl: the reference flags 0 1 1 0, the model's 0 1 0 0
set rows {{0.020 0.020 0} {0.020 0.020 0} {0.200 0.0209 1} {0.200 0.0218 0} {0.010 0.0212 0}}
set result [score $rows {0 0 1 1 0} {9 0 8}]
check "three of four frames agree" [expr {[dict get $result agreed] == 3 && abs([dict get $result agree_pct] - 75.0) < 1e-9}] $result
check "flags counted on both sides" [expr {[dict get $result model_flags] == 1 && [dict get $result reference_flags] == 2}] $result
check "speech frames 2 and 3, one flag" [expr {[dict get $result speech_frames] == 2 && [dict get $result speech_flags] == 1}] $result
check "silence frames 1 and 4, no flag" [expr {[dict get $result silence_frames] == 2 && [dict get $result silence_flags] == 0}] $result
set shifted [score {{0.020 0.020 0} {0.020 0.020 1} {0.200 0.0209 1} {0.200 0.0218 0} {0.010 0.0212 0}} {0 0 1 1 0} {9 0 8}]
check "a flag on frame 1 is a disagreement" [expr {[dict get $shifted agreed] == 2}] $shifted
check "a missing label fails" [catch {score $rows {0 0 1} {9 0 8}}]

# runner output
set text "VCD info: none\n[frame_lines $rows]rolvad_run.sv:90: \$finish called at 80 (1s)\n"
set parsed [runner::parse $text 4]
check "parses INIT and four frames" [expr {[llength $parsed] == 5 && [lindex $parsed 2] eq {0.200 0.0209 1}}] $parsed
check "a short run fails" [catch {runner::parse [frame_lines [lrange $rows 0 3]] 4}]
check "an extra frame fails" [catch {runner::parse [frame_lines [concat $rows {{0.01 0.02 0}}]] 4}]
check "a garbled energy fails" [catch {runner::parse [string map {e=0.200 e=0.2o0} $text] 4}]
check "a flag of x fails" [catch {runner::parse [string map {flag=1 flag=x} $text] 4}]
check "a nan fails" [catch {runner::parse [string map {nl=0.0209 nl=nan} $text] 4}]
check "a line of another form fails" [catch {runner::parse [string map {"frame 3 e=" "frame 3 E="} $text] 4}]
check "frames out of order fail" [catch {runner::parse [string map {"frame 2 " "frame 3 " "frame 3 " "frame 2 "} $text] 4}]
check "a fatal message fails" [catch {runner::parse "[frame_lines $rows]FATAL: rolvad_run.sv:12: no params\n" 4}]

# the bench in a tree of its own: stand-ins for the parameter extraction and vvp
proc stand_in {folder name body} {
    set path [file join $folder $name]
    set stream [open $path w]
    puts $stream "#!/usr/bin/env tclsh"
    puts $stream $body
    close $stream
    file attributes $path -permissions 0755
}

proc bench_tree {name params_body vvp_body} {
    global root work
    set tree [file join $work $name]
    foreach folder {benches model tests/cases build/model bin run} {
        file mkdir [file join $tree $folder]
    }
    foreach path {benches/model_frames.tcl model/vad_ref.tcl model/runner.tcl tests/cases/gen_speech.tcl} {
        file copy [file join $root $path] [file join $tree $path]
    }
    close [open [file join $tree build model rolvad_run.vvp] w]
    set stream [open [file join $tree benches model_params.tcl] w]
    puts $stream "namespace eval model_params {}\nproc model_params::extract {folder far} {$params_body}"
    close $stream
    stand_in [file join $tree bin] vvp $vvp_body
    return $tree
}

proc run_bench {tree {far 1}} {
    global env
    set names {PATH SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_FAR}
    foreach name $names {
        set saved($name) [expr {[info exists env($name)] ? $env($name) : ""}]
    }
    set env(PATH) "[file join $tree bin]:$env(PATH)"
    set env(SIGNOFF_DIR) [file join $tree run]
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    if {$far eq ""} {
        unset -nocomplain env(SIGNOFF_FAR)
    } else {
        set env(SIGNOFF_FAR) $far
    }
    set status [catch {exec tclsh [file join $tree benches model_frames.tcl] 2>@1} output]
    foreach name $names {
        if {$saved($name) eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $saved($name)
        }
    }
    list $status $output
}

set good_params {
    file mkdir $folder
    set stream [open [file join $folder rolvad.params] w]
    puts $stream "gain_far 3.98"
    close $stream
    return [file join $folder rolvad.params]
}

# the stand-in model checks its arguments, takes E from the input's power, and flags against
# the reference, wrong on frames 1 to 25
set model {
    source [file join [file dirname [file dirname [file normalize [info script]]]] model vad_ref.tcl]
    foreach argument [lrange $argv 2 end] {
        regexp {^\+(\w+)=(.*)$} $argument -> name value
        set arg($name) $value
    }
    foreach {name want} {far 1 b1 9 b2 0 th 8 frames 501} {
        if {$arg($name) ne $want} {
            puts "ERROR: +$name=$arg($name)"
            exit 1
        }
    }
    set stream [open $arg(input)]
    set volts [split [string trim [read $stream]] "\n"]
    close $stream
    set stream [open $arg(params)]
    close $stream
    if {[llength $volts] < 501 * 256} {
        puts "ERROR: input of [llength $volts] samples"
        exit 1
    }
    set energies {}
    for {set k 0} {$k <= 500} {incr k} {
        set sum 0.0
        foreach v [lrange $volts [expr {$k * 256}] [expr {$k * 256 + 223}]] {
            set sum [expr {$sum + $v * $v}]
        }
        lappend energies [expr {0.4 * $sum / 224 / 2e-4}]
    }
    set nl [lindex $energies 0]
    puts "frame 0 e=[lindex $energies 0] nl=$nl flag=0"
    set k 0
    foreach pair [vad_ref::run $nl [lrange $energies 1 end] 9 0 8] {
        incr k
        lassign $pair nl flag
        if {$k <= 25} {
            set flag [expr {1 - $flag}]
        }
        puts "frame $k e=[lindex $energies $k] nl=$nl flag=$flag"
    }
}

set tree [bench_tree good $good_params $model]
lassign [run_bench $tree 1.0] status output
set reported ""
regexp -line {^agree_pct = (\S+)$} $output -> reported
check "bench reports 475 of 500 frames" [expr {$status == 0 && $reported eq "95.00"}] "$status $output"
check "bench counts 500 frames" [regexp -line {^frames = 500$} $output] $output
check "bench keeps the parameters" [file exists [file join $tree run model.params]]
set flags ""
regexp -line {^reference_flags = (\S+)$} $output -> flags
check "the speech reaches the threshold" [expr {$flags ne "" && $flags >= 20}] $output

set tree [bench_tree near $good_params $model]
lassign [run_bench $tree 0.0] status output
check "bench passes far=0 to the model" [expr {$status != 0 && [string match "*+far=0*" $output]}] $output

set tree [bench_tree short $good_params [string map {{$k <= 500} {$k <= 499}} $model]]
lassign [run_bench $tree] status output
check "bench fails on 499 frames" [expr {$status != 0 && ![string match "*agree_pct =*" $output]}] $output

set tree [bench_tree crash $good_params "puts {frame 0 e=0.01 nl=0.01 flag=0}\nexit 1"]
lassign [run_bench $tree] status output
check "bench fails when the model fails" [expr {$status != 0 && ![string match "*agree_pct =*" $output]}] $output

file delete [file join $tree build model rolvad_run.vvp]
lassign [run_bench $tree] status output
check "bench fails without a compiled model" [expr {$status != 0 && [string match "*make all*" $output]}] $output

set tree [bench_tree extraction {error "ngspice failed in pga_ac"} $model]
lassign [run_bench $tree] status output
check "bench fails when the extraction fails" [expr {$status != 0 && [string match "*ngspice failed*" $output]}] $output

set tree [bench_tree unset $good_params $model]
lassign [run_bench $tree ""] status output
check "bench fails without far" [expr {$status != 0 && ![string match "*agree_pct =*" $output]}] $output
lassign [run_bench $tree 0.5] status output
check "bench fails on far=0.5" [expr {$status != 0 && ![string match "*agree_pct =*" $output]}] $output

finish
