# usage: tclsh model/sweep.tcl MODEL.vvp PARAMS far|near OUTPUT [FRAMES]
# flag rate of the real-number model on synthetic speech against speech level and against SNR,
# on the frames labelled speech and on those labelled silence

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model runner.tcl]
source [file join $root tests cases gen_speech.tcl]

set seed 20261223
set levels {-36 -33 -30 -27 -24 -21 -18 -15 -12 -9 -6 -3 0}
set snrs {-5 0 5 10 15 20 25}
set fixed_snr 15
set fixed_level 0
set codes {9 0 8}

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# {speech rate, silence rate} over frames 1 to the end
proc rates {rows labels} {
    set counts {0 0 0 0}
    foreach row [lrange $rows 1 end] label [lrange $labels 1 [expr {[llength $rows] - 1}]] {
        set at [expr {$label ? 0 : 2}]
        lset counts $at [expr {[lindex $counts $at] + [lindex $row 2]}]
        lset counts [expr {$at + 1}] [expr {[lindex $counts [expr {$at + 1}]] + 1}]
    }
    lassign $counts speech_flags speech_frames silence_flags silence_frames
    if {!$speech_frames || !$silence_frames} {
        error "the record has no speech or no silence frame"
    }
    list [expr {double($speech_flags) / $speech_frames}] [expr {double($silence_flags) / $silence_frames}]
}

if {$argc < 4 || $argc > 5} {
    puts stderr "usage: sweep.tcl MODEL.vvp PARAMS far|near OUTPUT \[FRAMES\]"
    exit 2
}
lassign $argv vvp params range output frames
if {$frames eq ""} {
    set frames 1000
}
if {$range ni {far near}} {
    fail "range $range is neither far nor near"
}
set far [expr {$range eq "far"}]
set work [file rootname $output]
file mkdir $work

if {[catch {set synthesis [speech::synthesize $seed [expr {$frames + 2}]]} message]} {
    fail $message
}
set labels [dict get $synthesis labels]

# one point of a sweep: the formatted level or SNR with its speech and silence rates
proc point {name label value level snr} {
    global synthesis work vvp params far codes frames range labels
    set input [file join $work ${name}_$value.txt]
    if {[catch {
        speech::write_samples $input [speech::mix $synthesis $level $snr $range]
        set rows [runner::simulate $vvp $params $input $far $codes $frames [file join $work ${name}_$value.log]]
        lassign [rates $rows $labels] speech silence
    } message]} {
        fail "$label $value dB: $message"
    }
    file delete $input
    format "%6.1f %7.4f %7.4f" $value $speech $silence
}

set lines [list "# flag rate of the model, $range-field, seed $seed, $frames frames, B1 0.995, B2 0.95, TH 8" \
    "# speech level (dB re full-scale peak) at SNR $fixed_snr dB, speech rate, silence rate"]
foreach level $levels {
    lappend lines [point level level $level $level $fixed_snr]
}

lappend lines "" "" "# SNR (dB) at a speech level of $fixed_level dB, speech rate, silence rate"
foreach snr $snrs {
    lappend lines [point snr SNR $snr $fixed_level $snr]
}

set stream [open $output w]
puts $stream [join $lines "\n"]
close $stream
puts [join $lines "\n"]
