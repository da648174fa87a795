# usage: tclsh tests/cases/gen_speech.tcl SEED FRAMES LEVEL_DB SNR_DB far|near SAMPLES_FILE [LABELS_FILE]
# seeded synthetic speech in stationary noise, one differential input voltage a line at 16 kHz,
# and the speech label of each 16 ms frame (LABELS_FILE defaults to SAMPLES_FILE with .labels)

namespace eval speech {
    variable rate 16000
    variable frame_samples 256
    variable full_scale {far 0.020 near 0.080}

    # a frame holding at least 4 ms of syllable is a speech frame
    variable label_samples 64

    # F1, F2, F3 in Hz of ten vowels, adult male averages (Peterson and Barney, "Control Methods
    # Used in a Study of the Vowels", Table II)
    variable vowels {
        {270 2290 3010} {390 1990 2550} {530 1840 2480} {660 1720 2410} {730 1090 2440}
        {570 840 2410} {440 1020 2240} {300 870 2240} {640 1190 2390} {490 1350 1690}
    }
    variable bandwidths {60 90 120}
    variable glide 0.05
}

proc speech::uniform {low high} {
    expr {$low + ($high - $low) * rand()}
}

proc speech::span {low high} {
    variable rate
    expr {round([uniform $low $high] * $rate)}
}

proc speech::gauss {} {
    expr {sqrt(-2.0 * log(rand())) * cos(6.283185307179586 * rand())}
}

# two-pole resonator with unity gain at dc: {a b c}
proc speech::resonator {frequency bandwidth} {
    variable rate
    set c [expr {-exp(-6.283185307179586 * $bandwidth / $rate)}]
    set b [expr {2.0 * exp(-3.141592653589793 * $bandwidth / $rate) * cos(6.283185307179586 * $frequency / $rate)}]
    list [expr {1.0 - $b - $c}] $b $c
}

# glottal flow of one period (Rosenberg), opening over 40 % and closing over 16 %
proc speech::glottal {phase} {
    if {$phase < 0.40} {
        return [expr {0.5 - 0.5 * cos(3.141592653589793 * $phase / 0.40)}]
    }
    if {$phase < 0.56} {
        return [expr {cos(3.141592653589793 * ($phase - 0.40) / 0.32)}]
    }
    return 0.0
}

# raised-cosine rise and fall at the ends of a segment
proc speech::envelope {k length rise fall} {
    if {$k < $rise} {
        return [expr {0.5 - 0.5 * cos(3.141592653589793 * $k / $rise)}]
    }
    set left [expr {$length - $k}]
    if {$left < $fall} {
        return [expr {0.5 - 0.5 * cos(3.141592653589793 * $left / $fall)}]
    }
    return 1.0
}

# phrases of two to five words, words of one to three syllables, each syllable a vowel with an
# optional fricative before or after it: {kind start length parameters}, in samples
proc speech::segments {total} {
    variable rate
    set segments {}
    set t [span 0.25 0.45]
    while {$t < $total} {
        set start $t
        set base [uniform 95 235]
        set words [expr {2 + int(4 * rand())}]
        for {set word 0} {$word < $words} {incr word} {
            set syllables [expr {1 + int(3 * rand())}]
            for {set syllable 0} {$syllable < $syllables} {incr syllable} {
                if {rand() < 0.35} {
                    set length [span 0.04 0.09]
                    lappend segments [list fricative $t $length [list [uniform 2500 5500] [uniform 600 1500] [uniform 0.15 0.35]]]
                    incr t $length
                }

                # pitch falls through the phrase and wanders from syllable to syllable
                set length [span 0.12 0.24]
                set decline [expr {1.0 - 0.05 * ($t - $start) / $rate}]
                set f0 [expr {min(250.0, max(90.0, $base * $decline * [uniform 0.92 1.08]))}]
                set f0_end [expr {min(250.0, max(90.0, $f0 * [uniform 0.90 1.02]))}]
                lappend segments [list voiced $t $length [list [expr {int(10 * rand())}] $f0 $f0_end [uniform 0.5 1.0]]]
                incr t $length

                if {rand() < 0.2} {
                    set length [span 0.04 0.08]
                    lappend segments [list fricative $t $length [list [uniform 2500 5500] [uniform 600 1500] [uniform 0.15 0.35]]]
                    incr t $length
                }
                incr t [span 0.02 0.06]
            }
            incr t [span 0.08 0.25]
        }
        incr t [span 0.3 1.0]
    }
    return $segments
}

# speech, noise of unit rms, the mean square of the speech over its syllables, and the labels
proc speech::synthesize {seed frames} {
    variable rate
    variable frame_samples
    variable label_samples
    variable vowels
    variable bandwidths
    variable glide
    if {![string is integer -strict $seed]} {
        error "seed $seed is not an integer"
    }
    if {![string is integer -strict $frames] || $frames < 1} {
        error "frame count $frames is not a positive integer"
    }
    expr {srand($seed)}
    set total [expr {$frames * $frame_samples}]
    set segments [segments $total]

    # gaps between syllables become rest segments, so the resonators ring out through them
    set plan {}
    set cursor 0
    foreach segment $segments {
        lassign $segment kind start length
        if {$start >= $total} {
            break
        }
        if {$start > $cursor} {
            lappend plan [list rest $cursor [expr {$start - $cursor}] {}]
        }
        set length [expr {min($length, $total - $start)}]
        lappend plan [list $kind $start $length [lindex $segment 3]]
        set cursor [expr {$start + $length}]
    }
    if {$cursor < $total} {
        lappend plan [list rest $cursor [expr {$total - $cursor}] {}]
    }

    set voice {}
    set hiss {}
    set active [lrepeat $frames 0]
    set voice_square 0.0
    set voice_count 0
    set hiss_square 0.0
    set hiss_count 0

    set formants [lindex $vowels 4]
    set coefficients {}
    foreach frequency $formants bandwidth $bandwidths {
        lappend coefficients [resonator $frequency $bandwidth]
    }
    lassign {0.0 0.0 0.0 0.0 0.0 0.0} y1 y1_last y2 y2_last y3 y3_last
    lassign {0.0 0.0 0.0} h h_last white_last
    lassign {0.0 0.0 0.0} h_a h_b h_c
    set phase 0.0
    set flow_last 0.0

    foreach step $plan {
        lassign $step kind start length parameters
        lassign {0 0} rise fall
        if {$kind eq "voiced"} {
            lassign $parameters vowel f0 f0_end gain
            set from $formants
            set formants [lindex $vowels $vowel]
            set rise [expr {round(0.02 * $rate)}]
            set fall [expr {round(0.04 * $rate)}]
            set glide_samples [expr {round($glide * $rate)}]
            set flow_last [glottal $phase]
        } elseif {$kind eq "fricative"} {
            lassign $parameters centre width gain
            lassign [resonator $centre $width] h_a h_b h_c
            set rise [expr {round(0.01 * $rate)}]
            set fall [expr {round(0.015 * $rate)}]
        }
        set end [expr {$start + $length}]
        for {set n $start} {$n < $end} {incr n} {
            set k [expr {$n - $start}]
            set drive 0.0
            set noise 0.0
            if {$kind eq "voiced"} {
                if {$k < $glide_samples && $k % 16 == 0} {
                    set weight [expr {double($k) / $glide_samples}]
                    set coefficients {}
                    foreach old $from new $formants bandwidth $bandwidths {
                        lappend coefficients [resonator [expr {$old + ($new - $old) * $weight}] $bandwidth]
                    }
                } elseif {$k == $glide_samples} {
                    set coefficients {}
                    foreach frequency $formants bandwidth $bandwidths {
                        lappend coefficients [resonator $frequency $bandwidth]
                    }
                }
                set phase [expr {$phase + ($f0 + ($f0_end - $f0) * $k / $length) / $rate}]
                if {$phase >= 1.0} {
                    set phase [expr {$phase - 1.0}]
                }
                set flow [glottal $phase]
                set drive [expr {$gain * [envelope $k $length $rise $fall] * ($flow - $flow_last)}]
                set flow_last $flow
            } elseif {$kind eq "fricative"} {
                set white [gauss]
                set noise [expr {$gain * [envelope $k $length $rise $fall] * ($white - $white_last)}]
                set white_last $white
            }

            # vocal tract: three formants in cascade
            lassign $coefficients first second third
            set y [expr {[lindex $first 0] * $drive + [lindex $first 1] * $y1 + [lindex $first 2] * $y1_last}]
            set y1_last $y1
            set y1 $y
            set y [expr {[lindex $second 0] * $y1 + [lindex $second 1] * $y2 + [lindex $second 2] * $y2_last}]
            set y2_last $y2
            set y2 $y
            set y [expr {[lindex $third 0] * $y2 + [lindex $third 1] * $y3 + [lindex $third 2] * $y3_last}]
            set y3_last $y3
            set y3 $y
            lappend voice $y3

            # frication: differentiated noise through one resonance
            set y [expr {$h_a * $noise + $h_b * $h + $h_c * $h_last}]
            set h_last $h
            set h $y
            lappend hiss $h

            if {$kind eq "voiced"} {
                set voice_square [expr {$voice_square + $y3 * $y3}]
                incr voice_count
            } elseif {$kind eq "fricative"} {
                set hiss_square [expr {$hiss_square + $h * $h}]
                incr hiss_count
            }
        }

        # a syllable counts from half way up its rise to half way down its fall
        if {$kind ne "rest"} {
            set onset [expr {$start + $rise / 2}]
            set offset [expr {$end - $fall / 2}]
            for {set frame [expr {$onset / $frame_samples}]} {$frame * $frame_samples < $offset} {incr frame} {
                set overlap [expr {min($offset, ($frame + 1) * $frame_samples) - max($onset, $frame * $frame_samples)}]
                lset active $frame [expr {[lindex $active $frame] + $overlap}]
            }
        }
    }

    # fricatives sit 9 to 16 dB below the mean voiced level
    set hiss_scale 0.0
    if {$voice_count && $hiss_count && $hiss_square > 0} {
        set hiss_scale [expr {0.25 * sqrt(($voice_square / $voice_count) / ($hiss_square / $hiss_count))}]
    }
    set speech [lmap v $voice f $hiss {expr {$v + $hiss_scale * $f}}]

    set square 0.0
    set count 0
    foreach step $plan {
        lassign $step kind start length
        if {$kind eq "rest"} {
            continue
        }
        foreach v [lrange $speech $start [expr {$start + $length - 1}]] {
            set square [expr {$square + $v * $v}]
        }
        incr count $length
    }
    if {!$count} {
        error "no syllable starts within $frames frames"
    }

    # background: white noise and a share of noise below about 150 Hz
    set pole [expr {exp(-6.283185307179586 * 150.0 / $rate)}]
    set tilt_scale [expr {sqrt((1.0 + $pole) / (1.0 - $pole))}]
    set low 0.0
    set noise {}
    set noise_square 0.0
    for {set n 0} {$n < $total} {incr n} {
        set low [expr {$pole * $low + (1.0 - $pole) * [gauss]}]
        set v [expr {[gauss] + 0.7 * $tilt_scale * $low}]
        lappend noise $v
        set noise_square [expr {$noise_square + $v * $v}]
    }
    set noise_rms [expr {sqrt($noise_square / $total)}]
    set noise [lmap v $noise {expr {$v / $noise_rms}}]

    set labels [lmap samples $active {expr {$samples >= $label_samples}}]
    dict create speech $speech noise $noise power [expr {$square / $count}] labels $labels segments $plan
}

# input volts: the speech peak LEVEL dB re the range's full-scale input peak, noise SNR dB
# below the speech's mean square over its syllables
proc speech::mix {synthesis level snr range} {
    variable full_scale
    if {![dict exists $full_scale $range]} {
        error "range $range is neither far nor near"
    }
    foreach {name value} [list level $level snr $snr] {
        if {![string is double -strict $value]} {
            error "$name $value is not a number"
        }
    }
    set peak 0.0
    foreach v [dict get $synthesis speech] {
        set peak [expr {max($peak, abs($v))}]
    }
    set gain [expr {[dict get $full_scale $range] * pow(10, $level / 20.0) / $peak}]
    set noise_rms [expr {$gain * sqrt([dict get $synthesis power]) * pow(10, -$snr / 20.0)}]
    lmap v [dict get $synthesis speech] n [dict get $synthesis noise] {
        expr {$gain * $v + $noise_rms * $n}
    }
}

proc speech::write_samples {path volts} {
    set stream [open $path w]
    foreach v $volts {
        puts $stream [format %.6e $v]
    }
    close $stream
}

proc speech::write_labels {path labels} {
    set stream [open $path w]
    set k 0
    foreach label $labels {
        puts $stream "$k $label"
        incr k
    }
    close $stream
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    if {$argc < 6 || $argc > 7} {
        puts stderr "usage: gen_speech.tcl SEED FRAMES LEVEL_DB SNR_DB far|near SAMPLES_FILE \[LABELS_FILE\]"
        exit 2
    }
    lassign $argv seed frames level snr range output labels
    if {$labels eq ""} {
        set labels [file rootname $output].labels
    }
    if {[catch {
        set synthesis [speech::synthesize $seed $frames]
        set volts [speech::mix $synthesis $level $snr $range]
    } message]} {
        puts stderr "gen_speech: $message"
        exit 1
    }
    speech::write_samples $output $volts
    speech::write_labels $labels [dict get $synthesis labels]
}
