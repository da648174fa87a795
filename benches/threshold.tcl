set bracket_low 0.45
set bracket_high 0.80
set steps 7

proc fail {message} {
    puts stderr "threshold: $message"
    exit 1
}

# halves the bracket around the flip of a trial that returns {flag nl}; an end
# of the bracket is simulated only if no trial moved it, to save two runs
proc bisect {trial low high steps} {
    set at_low {}
    set at_high {}
    for {set k 0} {$k < $steps} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        set result [{*}$trial $middle]
        if {[lindex $result 0]} {
            set high $middle
            set at_high $result
        } else {
            set low $middle
            set at_low $result
        }
    }

    if {$at_low eq ""} {
        set at_low [{*}$trial $low]
        if {[lindex $at_low 0] != 0} {
            error "the flag is already set at E = $low V, the bottom of the bracket"
        }
    }
    if {$at_high eq ""} {
        set at_high [{*}$trial $high]
        if {[lindex $at_high 0] != 1} {
            error "the flag is still clear at E = $high V, the top of the bracket"
        }
    }
    return [list $low $high [lindex $at_low 1] [lindex $at_high 1]]
}

# flag and NL(i) from what one trial printed; a missing or mid-rail value is an error
proc parse_trial {text} {
    foreach name {cmp nl vref supply} {
        if {![regexp -line "^trial_$name = (\\S+)\\s*$" $text -> value($name)]
                || ![string is double -strict $value($name)]} {
            error "trial printed no number for $name"
        }
    }
    set level [expr {$value(cmp) / $value(supply)}]
    if {$level > 0.2 && $level < 0.8} {
        error "cmp at [format %.3f $value(cmp)] V is neither 0 nor 1"
    }
    list [expr {$level >= 0.8}] [expr {$value(nl) - $value(vref)}]
}

# the figures from a finished bisection
proc figures {low high nl_low nl_high} {
    set flip [expr {($low + $high) / 2.0}]
    set nl [expr {($nl_low + $nl_high) / 2.0}]
    if {$flip <= 0} {
        error "flip at a non-positive E"
    }
    set ratio [expr {$nl / $flip}]
    list $ratio [expr {$ratio >= 0.4 && $ratio <= 0.6 ? 1 : 0}] $flip $nl
}

# frame timings in us: a compressed frame (INIT in 100 us, integration in 60 us) and a full one
set timings(short) {
    init 100 frame 120 rise 130 top 150 sample 180 cycle29 430 tran 1950
}
set timings(full) {
    init 15250 frame 17000 rise 17250 top 30750 sample 31250 cycle29 31500 tran 33050
}

proc deck {energy step {mode short}} {
    global env timings
    set times $timings($mode)
    set t [dict get $times cycle29]
    set values [list \
        @INIT@ [dict get $times init] @RISE@ [dict get $times rise] @TOP@ [dict get $times top] \
        @SAMPLE@ [dict get $times sample] @FRAME@ [dict get $times frame] \
        @C29@ $t @F29@ [expr {$t + 250}] @C30@ [expr {$t + 500}] @F30@ [expr {$t + 750}] \
        @C31@ [expr {$t + 1000}] @F31@ [expr {$t + 1250}] @END@ [expr {$t + 1500}] \
        @NLAT@ [expr {$t + 970}] @CMPAT@ [expr {$t + 1490}] @TRAN@ [dict get $times tran]]
    return [string map [list @STEP@ $step @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ENERGY@ $energy @STDCELLS@ [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] {*}$values] {threshold trial
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param vr=0.2
.param ecand=@ENERGY@

vdd VDD 0 {vdd}

* E from a source, through an output resistance like the integrator's
ve esrc 0 pwl(0 {vr} 20u {vr} 40u {vr+0.3} @INIT@u {vr+0.3} @INIT@.01u {vr} @RISE@u {vr} @TOP@u {vr+ecand})
re esrc e 100k
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* INIT to NL = 300 mV, integration, then cycles 29 to 31 of the frame at 2 kHz: compare 1,
* share on array 1 at code 0.995 with C_r2 = 8 units, compare 2 with the floor in the low
* half of cycle 31
vsamp samp_s 0 pwl(0 {vdd} @INIT@u {vdd} @INIT@.01u {0} @FRAME@u {0} @FRAME@.01u {vdd} @SAMPLE@u {vdd} @SAMPLE@.01u {0})
vnlinit nlinit_s 0 pwl(0 {vdd} @INIT@u {vdd} @INIT@.01u {0})
vcr2rst cr2rst_s 0 pwl(0 {vdd} @F29@u {vdd} @F29@.01u {0})
vsel1_0 sel1_0_s 0 pwl(0 {vdd} 20u {vdd} 20.01u {0} @C30@u {0} @C30@.01u {vdd} @F30@u {vdd} @F30@.01u {0})
vsel_off sel_off_s 0 pwl(0 {vdd} 20u {vdd} 20.01u {0})
vsh1 sh1_s 0 pwl(0 {vdd} 20u {vdd} 20.01u {0} @C30@u {0} @C30@.01u {vdd} @F30@u {vdd} @F30@.01u {0})
vhold1 hold1_s 0 pwl(0 {0} 30u {0} 30.01u {vdd} @F29@u {vdd} @F29@.01u {0} @C31@u {0} @C31@.01u {vdd})
vhold2 hold2_s 0 pwl(0 {0} 30u {0} 30.01u {vdd})
vlclk lclk_s 0 pwl(0 {0} @C29@u {0} @C29@.01u {vdd} @F29@u {vdd} @F29@.01u {0} @F31@u {0} @F31@.01u {vdd} @END@u {vdd} @END@.01u {0})
vflen flen_s 0 pwl(0 {0} @C31@u {0} @C31@.01u {vdd} @END@u {vdd} @END@.01u {0})
vr2sh3 r2sh3_s 0 pwl(0 {0} @C30@u {0} @C30@.01u {vdd} @F30@u {vdd} @F30@.01u {0})
vlow low_s 0 0

* kit buffers give the phases real edges
xb_samp samp samp_s VDD 0 sg13g2_buf_1
xb_nlinit nlinit nlinit_s VDD 0 sg13g2_buf_1
xb_cr2rst cr2rst cr2rst_s VDD 0 sg13g2_buf_1
xb_sel1_0 sel1_0 sel1_0_s VDD 0 sg13g2_buf_1
xb_sel_off sel_off sel_off_s VDD 0 sg13g2_buf_1
xb_sh1 sh1 sh1_s VDD 0 sg13g2_buf_1
xb_hold1 hold1 hold1_s VDD 0 sg13g2_buf_1
xb_hold2 hold2 hold2_s VDD 0 sg13g2_buf_1
xb_lclk lclk lclk_s VDD 0 sg13g2_buf_1
xb_flen flen flen_s VDD 0 sg13g2_buf_1
xb_r2sh3 r2sh3 r2sh3_s VDD 0 sg13g2_buf_1
xb_low low low_s VDD 0 sg13g2_buf_1

xdut e vref ib samp nlinit cr2rst low low low r2sh3 low
+ sel1_0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sh1 sel_off hold1 hold2 lclk flen cmp VDD 0 core

.save v(cmp) v(xdut.nl) v(vref) v(VDD)

.control
set num_threads=1
tran 0.2u @TRAN@u 0 @STEP@
meas tran cmp_end find v(cmp) at=@CMPAT@u
meas tran nl_end find v(xdut.nl) at=@NLAT@u
meas tran vref_end find v(vref) at=@NLAT@u
meas tran supply_end find v(VDD) at=@NLAT@u
echo "trial_cmp = $&cmp_end"
echo "trial_nl = $&nl_end"
echo "trial_vref = $&vref_end"
echo "trial_supply = $&supply_end"
.endc
.end
}]
}

# one trial: a deck of its own in the run folder, one ngspice run. A run that
# stops with 'timestep too small' at a latch edge is repeated with a finer step
# limit, which some slow_cold samples need.
proc simulate {energy} {
    global env trial_count retried mode
    incr trial_count
    cd $env(SIGNOFF_DIR)
    set name trial$trial_count
    foreach step {5u 1u 0.5u} {
        set stream [open $name.sp w]
        puts $stream [deck $energy $step $mode]
        close $stream
        set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
        set stream [open $name.log]
        set text [read $stream]
        close $stream
        if {!$failed} {
            break
        }
        if {![string match "*Timestep too small*" $text] || $step eq "0.5u"} {
            error "ngspice failed in trial $trial_count: $message"
        }
        incr retried
    }
    parse_trial $text
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set mode short
    if {[llength $argv] > 0} {
        set mode [lindex $argv 0]
    }
    if {![info exists timings($mode)]} {
        fail "unknown frame mode $mode"
    }
    set trial_count 0
    set retried 0
    if {[catch {bisect simulate $bracket_low $bracket_high $steps} result]} {
        fail $result
    }
    if {[catch {figures {*}$result} values]} {
        fail $values
    }
    lassign $values ratio in_band flip nl
    puts "e_flip_mv = [format %.2f [expr {1000 * $flip}]]"
    puts "nl_mv = [format %.2f [expr {1000 * $nl}]]"
    puts "r_eff = [format %.4f $ratio]"
    puts "in_band = $in_band"
    puts "retried_trials = $retried"
}
