set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model vad_ref.tcl]
source [file join $root model runner.tcl]
source [file join $root tests cases gen_speech.tcl]

set seed 20261222
set frames 500
# speech peaks at full scale: at -6 dB only about 3 % of the speech frames clear the 10 mV floor
# at TH = 8, and nearly every decision would be an easy 0
set level_db 0
set snr_db 15
set codes {9 0 8}

proc fail {message} {
    puts stderr "model_frames: $message"
    exit 1
}

# model flags against the reference fed with the model's own NL(0) and E(k), and the flag rates
# on the frames labelled speech and silence
proc score {rows labels codes} {
    lassign $codes b1 b2 th
    set energies [lmap row [lrange $rows 1 end] {lindex $row 0}]
    set reference [vad_ref::run [lindex $rows 0 1] $energies $b1 $b2 $th]
    set result [dict create frames [llength $energies] agreed 0 model_flags 0 reference_flags 0 \
        speech_frames 0 speech_flags 0 silence_frames 0 silence_flags 0]
    foreach row [lrange $rows 1 end] pair $reference label [lrange $labels 1 [llength $energies]] {
        if {$label ni {0 1}} {
            error "no speech label for every frame"
        }
        set flag [lindex $row 2]
        set want [lindex $pair 1]
        dict incr result agreed [expr {$flag == $want}]
        dict incr result model_flags $flag
        dict incr result reference_flags $want
        set kind [expr {$label ? "speech" : "silence"}]
        dict incr result ${kind}_frames
        dict incr result ${kind}_flags $flag
    }
    dict set result agree_pct [expr {100.0 * [dict get $result agreed] / [dict get $result frames]}]
    return $result
}

proc rate {flags count} {
    expr {$count ? double($flags) / $count : 0.0}
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    foreach name {SIGNOFF_DIR SIGNOFF_FAR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set far $env(SIGNOFF_FAR)
    if {![string is double -strict $far] || ($far != 0 && $far != 1)} {
        fail "far is $far, not 0 or 1"
    }
    set far [expr {round($far)}]
    set range [expr {$far ? "far" : "near"}]
    cd $env(SIGNOFF_DIR)

    # parameters from the block benches at this corner, kept beside the run for make model
    if {[catch {
        source [file join $root benches model_params.tcl]
        set folder [file join $env(SIGNOFF_DIR) params]
        model_params::extract $folder $far
        cd $env(SIGNOFF_DIR)
        file copy -force [file join $folder rolvad.params] model.params
    } message]} {
        fail "parameter extraction: $message"
    }

    # INIT frame, the scored frames and one spare frame of input
    if {[catch {
        set synthesis [speech::synthesize $seed [expr {$frames + 2}]]
        speech::write_samples speech.txt [speech::mix $synthesis $level_db $snr_db $range]
        speech::write_labels speech.labels [dict get $synthesis labels]
        set vvp [file join $root build model rolvad_run.vvp]
        set rows [runner::simulate $vvp model.params speech.txt $far $codes $frames model.log]
        set result [score $rows [dict get $synthesis labels] $codes]
    } message]} {
        fail $message
    }

    puts [format "agree_pct = %.2f" [dict get $result agree_pct]]
    foreach name {frames agreed model_flags reference_flags speech_frames} {
        puts "$name = [dict get $result $name]"
    }
    puts [format "speech_flag_rate = %.3f" [rate [dict get $result speech_flags] [dict get $result speech_frames]]]
    puts [format "silence_flag_rate = %.3f" [rate [dict get $result silence_flags] [dict get $result silence_frames]]]
}
