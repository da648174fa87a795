# usage: tclsh model/wav_input.tcl RECORDING.wav LEVEL_DB far|near OUTPUT
# a 16 kHz mono 16-bit PCM recording as the model runner's input, one differential input voltage
# a line, scaled so its peak sits LEVEL_DB re the range's full-scale input peak

namespace eval wav {
    variable full_scale {far 0.020 near 0.080}
    variable rate 16000
}

# {rate channels bits samples} of a WAV file, the samples as signed integers
proc wav::load {path} {
    variable rate
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path rb} stream]} {
        error "$path: cannot be read: $stream"
    }
    set data [read $stream]
    close $stream
    set length [string length $data]
    if {$length < 12} {
        error "$path: $length bytes is too short for a WAV header"
    }
    if {[string range $data 0 3] ne "RIFF" || [string range $data 8 11] ne "WAVE"} {
        error "$path is not a RIFF WAVE file"
    }

    # chunks are padded to an even length
    set at 12
    while {$at + 8 <= $length} {
        binary scan $data @${at}a4iu id size
        set body [expr {$at + 8}]
        if {$id eq "fmt "} {
            if {$size < 16 || $body + 16 > $length} {
                error "$path: the format chunk is cut short"
            }
            binary scan $data @${body}susuiuiususu format channels file_rate byte_rate align bits
            if {$format == 0xFFFE} {
                if {$size < 40 || $body + 26 > $length} {
                    error "$path: the extensible format chunk is cut short"
                }
                binary scan $data @[expr {$body + 24}]su format
            }
        } elseif {$id eq "data"} {
            set data_at $body
            set data_size $size
        }
        set at [expr {$body + $size + ($size & 1)}]
    }
    if {![info exists format]} {
        error "$path has no format chunk (header cut short?)"
    }
    if {$format != 1} {
        error "$path is not PCM (format code $format)"
    }
    if {$channels != 1} {
        error "$path has $channels channels, not one"
    }
    if {$file_rate != $rate} {
        error "$path is sampled at $file_rate Hz, not $rate Hz"
    }
    if {$bits != 16} {
        error "$path has $bits-bit samples, not 16-bit"
    }
    if {![info exists data_at]} {
        error "$path has no data chunk"
    }
    if {$data_at + $data_size > $length} {
        error "$path: the data chunk is cut short, [expr {$length - $data_at}] of $data_size bytes"
    }
    set count [expr {$data_size / 2}]
    if {!$count} {
        error "$path holds no samples"
    }
    binary scan $data @${data_at}s$count samples
    list $file_rate $channels $bits $samples
}

# input volts of a recording; its peak goes to LEVEL dB re the full-scale input peak
proc wav::volts {path level range} {
    variable full_scale
    if {![dict exists $full_scale $range]} {
        error "range $range is neither far nor near"
    }
    if {![string is double -strict $level]} {
        error "level $level is not a number"
    }
    set samples [lindex [load $path] 3]
    set peak 0
    foreach sample $samples {
        set peak [expr {max($peak, abs($sample))}]
    }
    if {!$peak} {
        error "$path is silent"
    }
    set gain [expr {[dict get $full_scale $range] * pow(10, $level / 20.0) / $peak}]
    lmap sample $samples {expr {$gain * $sample}}
}

# the file appears only once it is complete
proc wav::convert {path level range output} {
    set volts [volts $path $level $range]
    set partial $output.partial
    set stream [open $partial w]
    foreach v $volts {
        puts $stream [format %.6e $v]
    }
    close $stream
    file rename -force $partial $output
    llength $volts
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    if {$argc != 4} {
        puts stderr "usage: wav_input.tcl RECORDING.wav LEVEL_DB far|near OUTPUT"
        exit 2
    }
    lassign $argv path level range output
    file delete -force $output
    if {[catch {wav::convert $path $level $range $output} message]} {
        file delete -force $output.partial
        puts stderr "wav_input: $message"
        exit 1
    }
}
