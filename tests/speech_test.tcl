# synthetic speech of tests/cases/gen_speech.tcl: seeds, labels, level and SNR

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root tests cases gen_speech.tcl]
source $generator
source [file join $root tests check.tcl]
set work [file join $root build tests speech]
file delete -force $work
file mkdir $work

proc frame_power {volts frame} {
    set sum 0.0
    foreach v [lrange $volts [expr {$frame * 256}] [expr {$frame * 256 + 255}]] {
        set sum [expr {$sum + $v * $v}]
    }
    expr {$sum / 256}
}

proc median {values} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {[llength $sorted] / 2}]
}

# same seed, same record; another seed, another record
set first [speech::synthesize 7 60]
set again [speech::synthesize 7 60]
set other [speech::synthesize 8 60]
check "a seed repeats its speech" [expr {[dict get $first speech] eq [dict get $again speech]}]
check "a seed repeats its noise and labels" [expr {[dict get $first noise] eq [dict get $again noise] && [dict get $first labels] eq [dict get $again labels]}]
check "another seed gives other speech" [expr {[dict get $first speech] ne [dict get $other speech]}]
check "one sample a line for every frame" [expr {[llength [dict get $first speech]] == 60 * 256 && [llength [dict get $first labels]] == 60}]

# the record of the model_frames bench
set synthesis [speech::synthesize 20261222 502]
set labels [dict get $synthesis labels]
set plan [dict get $synthesis segments]
set share [expr {double([tcl::mathop::+ {*}$labels]) / [llength $labels]}]
check "a third to a half of the frames hold speech" [expr {$share >= 0.33 && $share <= 0.5}] $share
check "the record opens with silence" [expr {[lindex $labels 0] == 0}]

# syllables a second of articulation: syllable time and the short gaps inside words
set pitches {}
set vowels {}
set syllables 0
set spoken 0
set occupied [lrepeat 502 0]
foreach step $plan {
    lassign $step kind start length parameters
    if {$kind eq "voiced"} {
        lassign $parameters vowel f0 f0_end
        lappend pitches $f0 $f0_end
        lappend vowels $vowel
        incr syllables
    }
    if {$kind ne "rest" || $length < 0.07 * 16000} {
        incr spoken $length
    }
    if {$kind ne "rest"} {
        for {set n $start} {$n < $start + $length} {incr n 64} {
            lset occupied [expr {$n / 256}] 1
        }
        lset occupied [expr {($start + $length - 1) / 256}] 1
    }
}
check "pitch within 90 to 250 Hz" [expr {[tcl::mathfunc::min {*}$pitches] >= 90 && [tcl::mathfunc::max {*}$pitches] <= 250}]
check "pitch moves" [expr {[tcl::mathfunc::max {*}$pitches] - [tcl::mathfunc::min {*}$pitches] > 40}]
check "more than five vowels used" [expr {[llength [lsort -unique $vowels]] > 5}]
set rate [expr {$syllables / ($spoken / 16000.0)}]
check "three to six syllables a second of speech" [expr {$rate >= 3 && $rate <= 6}] $rate

# level: speech peak at -6 dB re 20 mV far-field and 80 mV near-field
set clean_far [speech::mix $synthesis -6 300 far]
set clean_near [speech::mix $synthesis -6 300 near]
set peak_far [tcl::mathfunc::max {*}[lmap v $clean_far {expr {abs($v)}}]]
set peak_near [tcl::mathfunc::max {*}[lmap v $clean_near {expr {abs($v)}}]]
check "far-field peak 10.02 mV" [expr {abs($peak_far - 0.0100237) < 1e-7}] $peak_far
check "near-field peak 40.09 mV" [expr {abs($peak_near - 0.0400950) < 1e-7}] $peak_near

# SNR against the speech's mean square over its syllables
set noisy [speech::mix $synthesis -6 10 far]
set speech_square 0.0
set speech_count 0
foreach step $plan {
    lassign $step kind start length
    if {$kind ne "rest"} {
        foreach v [lrange $clean_far $start [expr {$start + $length - 1}]] {
            set speech_square [expr {$speech_square + $v * $v}]
        }
        incr speech_count $length
    }
}
set noise_square 0.0
foreach v $noisy c $clean_far {
    set noise_square [expr {$noise_square + ($v - $c) ** 2}]
}
set snr [expr {10 * log10(($speech_square / $speech_count) / ($noise_square / [llength $noisy]))}]
check "noise 10 dB below the speech" [expr {abs($snr - 10) < 0.01}] $snr

# labels against the frame power at 40 dB SNR: speech frames sit well above the noise, and
# frames with no syllable in or beside them are silence and hold noise only
set volts [speech::mix $synthesis -6 40 far]
set noise_power [expr {($speech_square / $speech_count) * 1e-4}]
set weak 0
set quiet 0
set speech_powers {}
set silence_powers {}
for {set frame 1} {$frame < 501} {incr frame} {
    set power [frame_power $volts $frame]
    if {[lindex $labels $frame]} {
        lappend speech_powers $power
        incr weak [expr {$power < 10 * $noise_power}]
    } else {
        lappend silence_powers $power
    }
    if {![lindex $occupied [expr {$frame - 1}]] && ![lindex $occupied $frame] && ![lindex $occupied [expr {$frame + 1}]]} {
        incr quiet [expr {[lindex $labels $frame] || $power > 3 * $noise_power}]
    }
}
check "every speech frame 10 dB above the noise" [expr {$weak == 0}] $weak
check "frames away from syllables are silence and hold noise only" [expr {$quiet == 0}] $quiet
check "speech frames 30 dB above silence frames" [expr {[median $speech_powers] > 1000 * [median $silence_powers]}]

# bad arguments
check "range mid refused" [catch {speech::mix $first -6 15 mid}]
check "garbled level refused" [catch {speech::mix $first -6x 15 far}]
check "no frames refused" [catch {speech::synthesize 7 0}]
check "garbled seed refused" [catch {speech::synthesize 7a 10}]

# command line
set output [file join $work speech.txt]
set status [catch {exec tclsh $generator 7 60 -6 15 near $output 2>@1} message]
set stream [open $output]
set lines [split [string trim [read $stream]] "\n"]
close $stream
set stream [open [file rootname $output].labels]
set written [split [string trim [read $stream]] "\n"]
close $stream
set expected [speech::mix $first -6 15 near]
check "command writes every sample" [expr {$status == 0 && [llength $lines] == 60 * 256}] $message
check "command writes the mixed volts" [expr {abs([lindex $lines 1000] - [lindex $expected 1000]) <= 1e-6 * abs([lindex $expected 1000]) + 1e-12}]
check "command writes a label a frame" [expr {[llength $written] == 60 && [lindex $written 59] eq "59 [lindex [dict get $first labels] 59]"}]

set output [file join $work bad.txt]
set status [catch {exec tclsh $generator 7 60 -6 15 mid $output 2>@1} message]
check "command fails on a bad range and writes nothing" [expr {$status != 0 && ![file exists $output]}] $message

finish
