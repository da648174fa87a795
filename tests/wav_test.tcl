# recordings through model/wav_input.tcl: scaling, sample count and the files it refuses

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model wav_input.tcl]
source $script
source [file join $root tests check.tcl]
set work [file join $root build tests wav]
file delete -force $work
file mkdir $work

proc chunk {id body} {
    set size [string length $body]
    set padding [expr {$size & 1 ? "\x00" : ""}]
    string cat $id [binary format iu $size] $body $padding
}

proc wav_bytes {samples {rate 16000} {channels 1} {bits 16} {format 1} {extra ""}} {
    set align [expr {$channels * $bits / 8}]
    set fmt [chunk "fmt " [binary format susuiuiususu $format $channels $rate [expr {$rate * $align}] $align $bits]]
    set body [string cat WAVE $fmt $extra [chunk data [binary format s* $samples]]]
    string cat RIFF [binary format iu [string length $body]] $body
}

proc write_file {name bytes} {
    global work
    set path [file join $work $name]
    set stream [open $path wb]
    puts -nonewline $stream $bytes
    close $stream
    return $path
}

proc convert {path level range} {
    global script work
    set output [file join $work [file rootname [file tail $path]].txt]
    file delete -force $output
    set status [catch {exec tclsh $script $path $level $range $output 2>@1} message]
    set lines {}
    if {[file exists $output]} {
        set stream [open $output]
        set lines [split [string trim [read $stream]] "\n"]
        close $stream
    }
    list $status $message $lines [file exists $output]
}

# peak -8000 goes to -6 dB re 20 mV far-field: -10.02 mV, and 1000 to +1.253 mV
set samples {0 1000 -2000 4000 -8000 3}
set good [write_file good.wav [wav_bytes $samples]]
lassign [convert $good -6 far] status message lines
check "converts a 16 kHz mono recording" [expr {$status == 0 && [llength $lines] == 6}] "$status $message"
check "peak at -6 dB far-field" [expr {abs([lindex $lines 4] + 0.0100237) < 1e-7}] [lindex $lines 4]
check "positive sample keeps its sign and scale" [expr {abs([lindex $lines 1] - 0.00125297) < 1e-8}] [lindex $lines 1]
check "zero stays zero" [expr {[lindex $lines 0] == 0}]
lassign [convert $good 0 near] status message lines
check "peak at 0 dB near-field is 80 mV" [expr {$status == 0 && abs([lindex $lines 4] + 0.080) < 1e-9}] "$status $message"

lassign [wav::load $good] rate channels bits read_back
check "reads rate, channels, bits and samples" [expr {$rate == 16000 && $channels == 1 && $bits == 16 && $read_back eq $samples}]

# an odd-sized chunk before the data is padded; an extensible header naming PCM is PCM
set padded [write_file padded.wav [wav_bytes $samples 16000 1 16 1 [chunk LIST abc]]]
check "skips a padded chunk" [expr {[lindex [wav::load $padded] 3] eq $samples}]
set fmt [binary format susuiuiususususuiusu 0xFFFE 1 16000 32000 2 16 22 16 4 1]
append fmt [string repeat "\x00" 14]
set body [string cat WAVE [chunk "fmt " $fmt] [chunk data [binary format s* $samples]]]
set extensible [write_file extensible.wav [string cat RIFF [binary format iu [string length $body]] $body]]
check "reads an extensible PCM header" [expr {[lindex [wav::load $extensible] 3] eq $samples}]

# files it refuses, with no output left
set whole [wav_bytes $samples]
foreach {name bytes clue} [list \
    rate.wav [wav_bytes $samples 8000] "8000 Hz" \
    stereo.wav [wav_bytes {1 2 3 4} 16000 2] "2 channels" \
    float.wav [wav_bytes $samples 16000 1 16 3] "not PCM" \
    byte.wav [wav_bytes $samples 16000 1 8] "8-bit" \
    header.wav [string range $whole 0 29] "cut short" \
    stub.wav [string range $whole 0 7] "too short" \
    data.wav [string range $whole 0 end-4] "data chunk is cut short" \
    text.wav "not a recording at all\n" "not a RIFF WAVE" \
    silent.wav [wav_bytes {0 0 0 0}] "silent"] {
    lassign [convert [write_file $name $bytes] -6 far] status message lines exists
    check "refuses $name" [expr {$status != 0 && !$exists && [string match "*$clue*" $message]}] "$status $message"
}
lassign [convert [file join $work missing.wav] -6 far] status message lines exists
check "refuses a missing file" [expr {$status != 0 && !$exists && [string match "*no such file*" $message]}] "$status $message"
lassign [convert $good -6 mid] status message lines exists
check "refuses an unknown range" [expr {$status != 0 && !$exists}] "$status $message"
lassign [convert $good loud far] status message lines exists
check "refuses a garbled level" [expr {$status != 0 && !$exists}] "$status $message"

# a failed conversion removes an earlier output of the same name
set output [file join $work stale.txt]
set stream [open $output w]
puts $stream 0.001
close $stream
catch {exec tclsh $script [file join $work missing.wav] -6 far $output 2>@1}
check "no stale output after a failure" [expr {![file exists $output]}]

finish
