# the phase generator of the core benches, on a phase table written here

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches phases.tcl]
source $script
set work [file join $root build tests phases]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# a table of the sequencer's outputs: S closed to the fall of cycle 28, compare 1 and 2 in the
# high halves of cycles 29 and 31, the share in the high half of cycle 30 on array 1 at one unit,
# the hold of array 1 open from the fall of cycle 29 to the fall of cycle 31
set names {pga_rst far_q int_rst freeze swap samp nlinit cr2rst r2sh4 r2sh3 r2sh2 r2sh1 r2sh0
    sel1_9 sel1_8 sel1_7 sel1_6 sel1_5 sel1_4 sel1_3 sel1_2 sel1_1 sel1_0
    sel2_9 sel2_8 sel2_7 sel2_6 sel2_5 sel2_4 sel2_3 sel2_2 sel2_1 sel2_0
    sh1 sh2 hold1 hold2 lclk flen flag}

proc word {levels} {
    global names
    join [lmap name $names {expr {[dict exists $levels $name] ? [dict get $levels $name] : 0}}] ""
}

proc frame_rows {label init} {
    set rows {}
    for {set cycle 0} {$cycle < 32} {incr cycle} {
        foreach high {1 0} {
            set sampling [expr {$cycle < 28 || $cycle == 28 && $high}]
            set levels [dict create int_rst [expr {$cycle == 0 && $high}] samp $sampling \
                freeze [expr {!$sampling}] cr2rst [expr {$cycle < 29 || $cycle == 29 && $high}] hold2 1]
            if {$init} {
                dict set levels nlinit $sampling
                dict set levels hold1 1
            } else {
                set share [expr {$cycle == 30 && $high}]
                dict set levels sh1 $share
                dict set levels sel1_0 $share
                dict set levels lclk [expr {($cycle == 29 || $cycle == 31) && $high}]
                dict set levels flen [expr {$cycle == 30 && !$high || $cycle == 31}]
                dict set levels hold1 [expr {!($cycle == 29 && !$high || $cycle == 30 || $cycle == 31 && $high)}]
            }
            lappend rows "$label $cycle $high [word $levels]"
        }
    }
    return $rows
}

proc write_table {path {rows ""}} {
    global names
    if {$rows eq ""} {
        set reset [dict create int_rst 1 samp 1 nlinit 1 cr2rst 1 sh1 1 sh2 1]
        foreach name $names {
            if {[string match sel* $name]} {
                dict set reset $name 1
            }
        }
        set rows [concat [list "reset 0 0 0 0 1 [word $reset]"] [frame_rows "init 0 0 0" 1] [frame_rows "normal 1 1 0" 0]]
    }
    set stream [open $path w]
    puts $stream "# test table\nhalf_ns 250000\noutputs [join $names]"
    puts $stream [join $rows \n]
    close $stream
}

# the numbers of a pwl, without braces and units
proc points {text} {
    regexp {pwl\((.*)\)} $text -> body
    regsub -all {[{}m]} $body {} body
    lmap token $body {expr {[string is double -strict $token] && [string first . $token] >= 0 ? double($token) : $token}}
}

set table [file join $work seq_phases.txt]
write_table $table
phases::load $table

# a full frame after a reset of two half cycles: S opens 14.25 ms into the frame
set timeline [phases::timeline {{reset 2} {normal 1 1 0 0 31}}]
check "S opens at 14.75 ms" [expr {[points [phases::pwl $timeline samp]] eq {0 vdd 14.75 vdd 14.75001 0}}] [points [phases::pwl $timeline samp]]
check "compare 1 and 2 rise at 15.0 and 16.0 ms" [expr {[phases::edges $timeline 1 lclk rise] eq {15.0 16.0}}] [phases::edges $timeline 1 lclk rise]
check "compare 2 falls at 16.25 ms" [expr {[phases::edge $timeline 1 lclk fall last] == 16.25}]
check "the share rises at 15.5 ms" [expr {[phases::edge $timeline 1 sh1 rise] == 15.5}]
check "hold1 closes at the frame start, opens at 15.25 ms and closes at 16.25 ms" [expr {
    [phases::edge $timeline 1 hold1 fall] == 15.25 && [phases::edges $timeline 1 hold1 rise] eq {0.5 16.25}}]
check "the frame spans 0.5 to 16.5 ms" [expr {[phases::span $timeline 1] eq {0.5 16.5}}] [phases::span $timeline 1]
check "two edges where one is asked fail" [catch {phases::edge $timeline 1 lclk rise}]
check "no edge fails" [catch {phases::edge $timeline 1 sh2 rise}]

# E drops to vr with the integrator reset and ramps from its release to 0.5 ms before S opens
set energy [points [phases::energy $timeline {0 0.3}]]
check "E drops at the frame start and ramps from 0.75 ms to 14.25 ms" [expr {$energy eq {0 vr+0 0.5 vr+0 0.50001 vr 0.75 vr 14.25 vr+0.3}}] $energy

# integration cut: frames of cycles 28 to 31 after an INIT frame of cycles 25 to 28
set timeline [phases::timeline {{reset 1} {init 0 0 0 25 28} {normal 1 1 0 28 31} {normal 1 1 0 28 31}}]
check "cut frames start at 2.25 and 4.25 ms" [expr {
    [lindex [phases::span $timeline 2] 0] == 2.25 && [lindex [phases::span $timeline 3] 0] == 4.25}]
check "S closes at each cut frame's start and opens 250 us later" [expr {
    [points [phases::pwl $timeline samp]] eq {0 vdd 2.0 vdd 2.00001 0 2.25 0 2.25001 vdd 2.5 vdd 2.50001 0 4.25 0 4.25001 vdd 4.5 vdd 4.50001 0}}] \
    [points [phases::pwl $timeline samp]]
check "nlinit opens at the fall of cycle 28 of the INIT frame" [expr {[points [phases::pwl $timeline nlinit]] eq {0 vdd 2.0 vdd 2.00001 0}}]
set energy [points [phases::energy $timeline {0.02 0.02 0.022 0.024}]]
check "E steps at the cut frames' starts" [expr {$energy eq {0 vr+0.02 2.25 vr+0.02 2.25001 vr+0.022 4.25 vr+0.022 4.25001 vr+0.024}}] $energy
check "levels and segments of unequal number fail" [catch {phases::energy $timeline {0.02 0.02}}]

# bench nets
check "units 1 to 9 closed in reset only" [expr {[points [phases::pwl $timeline sel1_n]] eq {0 vdd 0.25 vdd 0.25001 0}}]
check "r2sh3 never closes at TH = 0" [expr {[points [phases::pwl $timeline r2sh3]] eq {0 0}}]
set dropped [phases::drop_pulse $timeline 2 lclk]
check "compare 1 taken out of one frame" [expr {[phases::edges $dropped 2 lclk rise] eq {3.75} && [phases::edges $dropped 3 lclk rise] eq {4.75 5.75}}] \
    [phases::edges $dropped 2 lclk rise]
set marked [points [phases::pwl $timeline sh1 {2.8 3.1}]]
check "marks keep the level before the share" [expr {
    $marked eq {0 vdd 0.25 vdd 0.25001 0 2.8 0 3.1 0 3.25 0 3.25001 vdd 3.5 vdd 3.50001 0 5.25 0 5.25001 vdd 5.5 vdd 5.50001 0}}] $marked
check "marks keep the points in order" [apply {{values} {
    set times [lmap {at level} $values {set at}]
    expr {$times eq [lsort -real $times]}}} $marked] $marked
check "buffers name their nets" [string match "xb_lclk lclk lclk_s VDD 0 sg13g2_buf_1*" [phases::buffers {lclk hold1}]]

# a frame or cycle the table does not hold, or nets the bench ties together that differ
check "a frame not in the table fails" [catch {phases::timeline {{normal 2 1 0 28 31}}}]
check "cycles beyond the frame fail" [catch {phases::timeline {{normal 1 1 0 28 32}}}]
check "cycles in the wrong order fail" [catch {phases::timeline {{normal 1 1 0 30 28}}}]
check "a reset of no length fails" [catch {phases::timeline {{reset 0}}}]
check "an unknown output fails" [catch {phases::pwl $timeline freeze_2}]

# missing and garbled tables
check "a missing table fails" [catch {phases::load [file join $work none.txt]}]
set garbled [file join $work garbled.txt]
write_table $garbled [list "reset 0 0 0 0 1 [string repeat 0 39]2"]
check "a row with a digit other than 0 and 1 fails" [catch {phases::load $garbled}]
write_table $garbled [lrange [concat [list "reset 0 0 0 0 1 [string repeat 0 40]"] [frame_rows "normal 1 1 0" 0]] 0 end-1]
check "a frame short of a half cycle fails" [catch {phases::load $garbled}]
write_table $garbled [frame_rows "normal 1 1 0" 0]
check "a table without a reset state fails" [catch {phases::load $garbled}]
set stream [open $garbled w]
puts $stream "outputs [join $names]\nreset 0 0 0 0 1 [string repeat 0 40]"
close $stream
check "a table without its half cycle fails" [catch {phases::load $garbled}]

# the command line: the first line names the generator, and a table without the bench's frames fails
set output [file join $work core.inc]
set status [catch {exec tclsh $script beta $table $output} message]
check "beta phases need frames the test table lacks" [expr {$status != 0 && [string match "*no frame*" $message]}] $message
set status [catch {exec tclsh $script core [file join $work none.txt] $output} message]
check "a missing table stops the command" [expr {$status != 0}] $message
set status [catch {exec tclsh $script floor $table $output} message]
check "an unknown include stops the command" [expr {$status != 0}] $message
set real [file join $root build rtl seq_phases.txt]
if {[file readable $real]} {
    set status [catch {exec tclsh $script core $real $output} message]
    set stream [open $output]
    set first [gets $stream]
    set text [read $stream]
    close $stream
    check "the include names its generator" [expr {$status == 0 && $first eq "* written by benches/phases.tcl from $real"}] "$status $first"
    check "the include gives the frame times" [expr {[regexp -line {^\.csparam compare_at = } $text] && [regexp -line {^\.csparam sample_at = } $text]}]
} else {
    check "the sequencer's phase table exists (make rtl)" 0 $real
}

finish
