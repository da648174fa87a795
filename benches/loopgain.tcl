# usage: tclsh benches/loopgain.tcl FIGURE=LOOP[,LOOP...] ... [-dir FOLDER]
# Tian's method: NAME.v holds v(x) and i(probe) with the voltage injected,
# NAME.i the same with the current injected.

proc fail {message} {
    puts stderr "loopgain: $message"
    exit 1
}

proc read_wrdata {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set stream [open $path]
    set rows {}
    foreach line [split [read $stream] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            fail "$path: a line has [llength $words] columns, not 6: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$path: not a number: $word"
            }
        }
        lassign $words f1 vre vim f2 ire iim
        if {$f1 != $f2} {
            fail "$path: the two vectors are on different frequencies"
        }
        lappend rows [list $f1 $vre $vim $ire $iim]
    }
    close $stream
    if {[llength $rows] < 3} {
        fail "$path: fewer than three frequencies"
    }
    return $rows
}

# complex arithmetic on {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} {
        fail "division by zero in the loop-gain formula"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cscale {k a} {
    list [expr {$k*[lindex $a 0]}] [expr {$k*[lindex $a 1]}]
}

# T = -1/(1 - 1/(2 (Iv Vi - Vv Ii) + Vv + Ii))
proc tian {vv iv vi ii} {
    set cross [csub [cmul $iv $vi] [cmul $vv $ii]]
    set inner [cadd [cadd [cscale 2 $cross] $vv] $ii]
    set outer [csub {1 0} [cdiv {1 0} $inner]]
    cscale -1 [cdiv {1 0} $outer]
}

# {frequency magnitude phase_deg}, phase unwrapped from the lowest frequency
proc loop_gain {folder name} {
    set voltage [read_wrdata [file join $folder $name.v]]
    set current [read_wrdata [file join $folder $name.i]]
    if {[llength $voltage] != [llength $current]} {
        fail "$name: the two runs have different frequency grids"
    }
    set pi [expr {acos(-1)}]
    set points {}
    set last {}
    foreach rowv $voltage rowi $current {
        lassign $rowv f vre vim ire iim
        lassign $rowi fi ivre ivim iire iiim
        if {$f != $fi} {
            fail "$name: the two runs have different frequency grids"
        }
        set t [tian [list $vre $vim] [list $ire $iim] [list $ivre $ivim] [list $iire $iiim]]
        lassign $t re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re)*180/$pi}]
        if {$last ne ""} {
            while {$phase - $last > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $last < -180} {set phase [expr {$phase + 360}]}
        }
        set last $phase
        lappend points [list $f $magnitude $phase]
    }
    return $points
}

# worst phase margin over every unity crossing
proc margin {name points} {
    lassign [lindex $points 0] f0 m0 p0
    if {$m0 <= 1} {
        fail "$name: |T| is [format %.3g $m0] at the lowest frequency, so the loop never crosses unity from above"
    }
    if {abs($p0) > 90} {
        fail "$name: T has a phase of [format %.1f $p0] deg at the lowest frequency: positive feedback or a reversed probe"
    }
    set worst {}
    set unity {}
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] fa ma pa
        lassign [lindex $points $k] fb mb pb
        if {($ma - 1)*($mb - 1) > 0 || $ma == $mb} {
            continue
        }
        set share [expr {log($ma)/(log($ma) - log($mb))}]
        set f [expr {exp(log($fa) + $share*(log($fb) - log($fa)))}]
        set pm [expr {180 + $pa + $share*($pb - $pa)}]
        if {$worst eq "" || $pm < $worst} {
            set worst $pm
            set unity $f
        }
    }
    if {$worst eq ""} {
        fail "$name: |T| never falls to 1 within the frequency sweep"
    }
    return [list $worst $unity]
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set figures {}
for {set k 0} {$k < $argc} {incr k} {
    set word [lindex $argv $k]
    if {$word eq "-dir"} {
        incr k
        set folder [lindex $argv $k]
    } elseif {[regexp {^(\w+)=([\w,]+)$} $word -> figure loops]} {
        lappend figures $figure [split $loops ,]
    } else {
        fail "usage: loopgain.tcl FIGURE=LOOP\[,LOOP...\] ... \[-dir FOLDER\]"
    }
}
if {![llength $figures]} {
    fail "no FIGURE=LOOP given"
}

set lines {}
foreach {figure loops} $figures {
    set worst {}
    foreach name $loops {
        lassign [margin $name [loop_gain $folder $name]] pm unity
        lappend lines [format "pm_%s = %.4g" $name $pm] [format "ugf_%s_hz = %.5g" $name $unity]
        if {$worst eq "" || $pm < $worst} {
            set worst $pm
        }
    }
    lappend lines [format "%s = %.4g" $figure $worst]
}
puts [join $lines "\n"]
