set quiet 0.010
set codes {0.995 0.95 0.995}

proc fail {message} {
    puts stderr "silence: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] phases.tcl]

# reset to 1.25 ms, then full frames of {kind array units} as the sequencer drives them, TH = 8
proc timeline {frames} {
    set segments [list {reset 5}]
    foreach frame $frames {
        lassign $frame kind array units
        if {$kind eq "init"} {
            lappend segments {init 0 0 0 0 31}
        } else {
            lappend segments [list $kind $array $units 8 0 31]
        }
    }
    phases::timeline $segments
}

proc deck {frames levels {step 250u}} {
    global env
    set timeline [timeline $frames]
    set stop [lindex [phases::span $timeline end] 1]
    set measures {}
    set index 0
    foreach frame $frames {
        set segment [expr {$index + 1}]
        set sample [expr {[phases::edge $timeline $segment samp fall] - 0.05}]
        append measures "meas tran e$index find v(e) at=[phases::ms $sample]\n"
        if {[lindex $frame 0] eq "init"} {
            set settled [phases::edge $timeline $segment nlinit fall]
        } else {
            set settled [phases::edge $timeline $segment sh[lindex $frame 1] fall]
        }
        append measures "meas tran nl$index find v(xdut.nl) at=[phases::ms [expr {$settled + 0.2}]]\n"
        append measures "echo \"frame_${index}_e = \$&e$index\"\n"
        append measures "echo \"frame_${index}_nl = \$&nl$index\"\n"
        if {[lindex $frame 0] ne "init"} {
            set decided [expr {[lindex [phases::span $timeline $segment] 1] - 0.01}]
            append measures "meas tran flag$index find v(cmp) at=[phases::ms $decided]\n"
            append measures "echo \"frame_${index}_flag = \$&flag$index\"\n"
        }
        incr index
    }
    set buffers "[phases::buffers]xb_low low low_s VDD 0 sg13g2_buf_1\n"

    # E holds through compare 2 and resets with the next frame
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @STDCELLS@ [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        @ENERGY@ [phases::energy $timeline [concat 0 $levels]] @PHASES@ [phases::sources $timeline] \
        @BUFFERS@ $buffers @STOP@ [phases::ms $stop] @STEP@ $step @MEASURES@ $measures] {silence trial
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param vr=0.2

vdd VDD 0 {vdd}

* E from a source, through an output resistance like the integrator's, with the integrator
* output's own capacitance on e. Without it e is a node of device capacitance only, and the
* fast_hot run stops with 'timestep too small' on e at compare 1.
ve esrc 0 @ENERGY@
re esrc e 100k
ce e 0 1p
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* sequencer phases, TH = 8
@PHASES@vlow low_s 0 0

* kit buffers give the phases real edges
@BUFFERS@
xdut e vref ib samp nlinit cr2rst low low low r2sh3 low
+ sel1_0 sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n
+ sel2_0 sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD 0 core

.save v(e) v(xdut.nl) v(cmp) v(VDD)

.control
set num_threads=1
tran 2u @STOP@ 0 @STEP@
meas tran supply find v(VDD) at=1m
echo "supply = $&supply"
@MEASURES@.endc
.end
}]
}

# E, NL and flag of every frame from what one run printed; a missing or mid-rail value is an error
proc parse_run {text frames} {
    if {![regexp -line {^supply = (\S+)\s*$} $text -> supply] || ![string is double -strict $supply]} {
        error "the run printed no supply"
    }
    set result {}
    set index 0
    foreach frame $frames {
        set row {}
        foreach name {e nl flag} {
            if {$name eq "flag" && [lindex $frame 0] eq "init"} {
                continue
            }
            if {![regexp -line "^frame_${index}_$name = (\\S+)\\s*$" $text -> value]
                    || ![string is double -strict $value]} {
                error "frame $index printed no number for $name"
            }
            if {$name eq "flag"} {
                set level [expr {$value / $supply}]
                if {$level > 0.2 && $level < 0.8} {
                    error "frame $index: cmp at [format %.3f $value] V is neither 0 nor 1"
                }
                set value [expr {$level >= 0.8}]
            }
            dict set row $name $value
        }
        lappend result $row
        incr index
    }
    return $result
}

# per-frame NL error against beta NL(i-1) + (1 - beta) E(i), and the flags, of the normal frames
proc frame_errors {frames rows} {
    set errors {}
    set flags 0
    set previous {}
    foreach frame $frames row $rows {
        lassign $frame kind array units
        if {$kind ne "init"} {
            if {$previous eq ""} {
                error "a normal frame has no frame before it"
            }
            set beta [expr {1.0 - 0.005 * $units}]
            lappend errors [expr {[dict get $row nl] - $beta * $previous - (1.0 - $beta) * [dict get $row e]}]
            incr flags [dict get $row flag]
        }
        set previous [dict get $row nl]
    }
    list $errors $flags
}

# the value of largest magnitude, keeping its sign
proc worst {values} {
    if {![llength $values]} {
        error "no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# NL - E at which the frame error is returned by the share: an NL pushed up sits above E,
# where code b2 acts, and one pushed down sits below, where b1 acts
proc equilibrium {error_b1 error_b2 b1 b2} {
    if {$error_b2 > 0} {
        return [expr {$error_b2 / (1.0 - $b2)}]
    }
    if {$error_b1 < 0} {
        return [expr {$error_b1 / (1.0 - $b1)}]
    }
    return 0.0
}

proc units {code} {
    expr {int(round((1.0 - $code) / 0.005))}
}

# one run: a deck of its own in the run folder. The held nodes move slowly between the phase
# edges, which set their own steps, so the step limit is long; a run that stops with 'timestep
# too small' at a latch edge is repeated with a shorter one, which some mismatch samples need.
proc simulate {name frames levels} {
    global env retried
    cd $env(SIGNOFF_DIR)
    foreach step {250u 20u 5u} {
        set stream [open $name.sp w]
        puts $stream [deck $frames $levels $step]
        close $stream
        set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
        set stream [open $name.log]
        set text [read $stream]
        close $stream
        if {!$failed} {
            break
        }
        if {![string match "*imestep too small*" $text] || $step eq "5u"} {
            error "ngspice failed in $name: $message"
        }
        file rename -force $name.log $name.$step.log
        incr retried
    }
    parse_run $text $frames
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    lassign $codes b1 b2 b2_alt
    set retried 0

    # the frame error of each code with E = NL, array 1 at b1 and array 2 at b2
    set frames [list {init 0 0} [list normal 1 [units $b1]] [list normal 2 [units $b2]]]
    if {[catch {
        set rows [simulate steady $frames [list $quiet $quiet $quiet]]
        lassign [frame_errors $frames $rows] errors flags
    } message]} {
        fail $message
    }
    lassign $errors error_b1 error_b2

    # start each pair of codes at its equilibrium NL and run two frames on the array that acts there
    set frames {}
    set levels {}
    set offsets {}
    foreach second [list $b2 $b2_alt] {
        set error_second [expr {$second == $b2 ? $error_b2 : $error_b1}]
        set offset [equilibrium $error_b1 $error_second $b1 $second]
        lappend offsets $offset
        if {$offset > 0} {
            set frame [list normal 2 [units $second]]
        } else {
            set frame [list normal 1 [units $b1]]
        }
        lappend frames {init 0 0} $frame $frame
        lappend levels [expr {$quiet + $offset}] $quiet $quiet
    }
    if {[catch {
        set rows [simulate equilibrium $frames $levels]
        lassign [frame_errors $frames $rows] errors_eq flags_eq
    } message]} {
        fail $message
    }

    puts "nl_error_uv = [format %.2f [expr {1e6 * [worst $errors]}]]"
    puts "nl_error_b1_uv = [format %.2f [expr {1e6 * $error_b1}]]"
    puts "nl_error_b2_uv = [format %.2f [expr {1e6 * $error_b2}]]"
    puts "nl_offset_mv = [format %.3f [expr {1e3 * [worst $offsets]}]]"
    puts "nl_error_eq_uv = [format %.2f [expr {1e6 * [worst $errors_eq]}]]"
    puts "false_flags = [expr {$flags + $flags_eq}]"
    puts "retried_runs = $retried"
}
