# a synthetic signoff run through doc/datasheet.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc datasheet.tcl]
set work [file join $root build tests datasheet]
source [file join $root tests check.tcl]

proc put {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts $stream $text
    close $stream
}

# every input of the datasheet; only slow_cold far-field has the full E figures, the rest half of them
proc make_run {build} {
    file delete -force $build
    set spec [file join $build signoff rolvad spec]
    put [file join $build signoff rolvad report.json] "{\n \"version\": \"1.6c\",\n \"verdict\": \"OPEN\",\n \"checks\": {\"spec\": {\"verdict\": \"x\"}}\n}"
    put [file join $spec table.md] "| Row | Limit |\n|---|---|\n| e_zero | at most 2 |"
    put [file join $spec frames typ_far_1 run.log] "p_uw               =  8.50000e-01"
    put [file join $spec frames typ_far_0 run.log] "p_uw               =  7.00000e-01"
    set wave ""
    for {set k 0} {$k < 100} {incr k} {
        set t [expr {$k * 1e-4}]
        append wave "$t 0.3 $t 0.22 $t [expr {$k > 50 ? 1.2 : 0.0}]\n"
    }
    put [file join $spec frames typ_far_1 frames_wave.txt] $wave
    put [file join $spec seq_flow typ command.log] "route_violations = 0\nlogic_uw = 0.0600"
    foreach corner {typ slow_cold fast_hot} {
        foreach far {0 1} {
            set scale [expr {$corner eq "slow_cold" && $far ? 1.0 : 0.5}]
            set energies {}
            foreach value {601.04 150.31 37.561 9.3912 -0.504} {
                lappend energies [expr {$value * $scale}]
            }
            put [file join $spec energy_steps ${corner}_far_$far run.log] [format \
                "e_fs_mv = %s\ne_m6_mv = %s\ne_m12_mv = %s\ne_m18_mv = %s\ne_zero_mv = %s" {*}$energies]
            set model [file join $spec model ${corner}_far_$far]
            put [file join $model pga_response.txt] "# frequency, gain\n100 6.0\n1000 12.0\n10000 9.0"
            put [file join $model squarer_law.txt] "# vd, measured, law\n0.0 1e-12 1e-12\n0.04 2e-10 2.1e-10"
            put [file join $model beta.txt] "# array, code, 1 - beta\n1 0.950 0.047\n2 0.995 0.0051"
        }
    }
    foreach sample {1 2 10} value {0.51 0.47 0.55} {
        put [file join $spec threshold slow_cold_sample_$sample command.log] "r_eff = $value\nin_band = 1"
    }
    foreach range {far near} {
        put [file join $build model sweep_$range.txt] [join [list \
            "# flag rate of the model, $range-field, seed 1, 500 frames, B1 0.995, B2 0.95, TH 8" \
            "# speech level (dB re full-scale peak) at SNR 15 dB, speech rate, silence rate" \
            "-12 0.0 0.0" "0 0.3 0.01" "" "" \
            "# SNR (dB) at a speech level of 0 dB, speech rate, silence rate" \
            "0 0.2 0.0" "20 0.35 0.0"] "\n"]
    }
}

proc run_datasheet {build out} {
    global script
    file delete -force $out
    file mkdir $out
    list [catch {exec tclsh $script -build $build -out $out -revision abc1234 2>@1} output] $output
}

proc document {out} {
    set stream [open [file join $out datasheet.md]]
    set text [read $stream]
    close $stream
    return $text
}

set build [file join $work build]
set out [file join $work doc]

# a whole run
make_run $build
lassign [run_datasheet $build $out] code output
check "whole run is written" [expr {$code == 0}] $output
if {$code == 0} {
    set text [document $out]
    check "run and verdict named" [expr {[string match "*revision abc1234 (SIGNOFF OPEN)*" $text]}]
    check "signoff's table copied" [expr {[string match "*| e_zero | at most 2 |*" $text]}]
    check "far-field power is analog plus logic" [expr {[string match "*| far-field | 0.850 | 0.060 | 0.910 | uW |*" $text]}]
    check "near-field power is its own" [expr {[string match "*| near-field | 0.700 | 0.060 | 0.760 | uW |*" $text]}]
    check "slow_cold far-field E row" [expr {[string match "*| slow_cold | far-field | 601.0 | 150.3 | 37.56 | 9.39 | -0.50 | mV |*" $text]}]
    check "threshold samples counted" [expr {[string match "*each of 3 mismatch samples*" $text] && [string match "*3 samples are in band and 0 outside.*" $text]}]
    check "fixed SNR of the sweep named" [expr {[string match "*at an SNR of 15 dB*" $text]}]
    check "no placeholder left" [expr {![regexp {@[A-Z_]+@} $text]}]
    foreach name {pga squarer energy beta frames level snr} {
        check "plot $name written" [expr {[file size [file join $out datasheet_$name.png]] > 0}]
    }
}

# a missing table fails
make_run $build
file delete [file join $build signoff rolvad spec table.md]
lassign [run_datasheet $build $out] code output
check "missing table fails" [expr {$code != 0 && [string match "*table.md*" $output]}] $output
check "nothing written without the table" [expr {![file exists [file join $out datasheet.md]]}]

# a garbled response line fails
make_run $build
put [file join $build signoff rolvad spec model fast_hot_far_0 pga_response.txt] "100 6.0\n1000 twelve"
lassign [run_datasheet $build $out] code output
check "garbled response fails" [expr {$code != 0 && [string match "*not a number*" $output]}] $output

# a failed measure in an energy log fails
make_run $build
put [file join $build signoff rolvad spec energy_steps typ_far_1 run.log] "e_fs_mv = 400\ne_m6_mv = 100\n.meas tran e_m12_mv find v(e) at=1m failed!\ne_m18_mv = 6\ne_zero_mv = 0.1"
lassign [run_datasheet $build $out] code output
check "failed measure fails" [expr {$code != 0 && [string match "*e_m12_mv*" $output]}] $output

# a sweep without its SNR block fails
make_run $build
put [file join $build model sweep_near.txt] "# title\n# speech level (dB re full-scale peak) at SNR 15 dB\n0 0.3 0.0"
lassign [run_datasheet $build $out] code output
check "sweep without SNR block fails" [expr {$code != 0 && [string match "*sweep_near.txt*" $output]}] $output

finish
