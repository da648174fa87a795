# parameters of the real-number model from short block runs at the corner of the run

source [file join [file dirname [file normalize [info script]]] phases.tcl]

namespace eval model_params {
    # squarer levels of the law (differential volts at its gates), and the level that drives the
    # integrator: about the mean current of a full-scale tone
    variable levels {0.04 0.08}
    variable vd_int 0.056
    # tracker frames: E - NL of the share pairs, NL about mid-range, compare steps around the floor
    variable delta 0.1
    variable nl_start 0.15
    variable steps {-0.004 -0.001 0.002 0.005 0.008 0.011 0.014 0.017}
    variable energy_path [file join [file dirname [file normalize [info script]]] energy_path.inc]
}

# name = number lines of a run; a name missing or not a number is an error
proc model_params::figures {text names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "the run printed no number for $name"
        }
        dict set result $name $value
    }
    return $result
}

# columns of a wrdata file: {x y} pairs of the first and last column
proc model_params::read_columns {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "$path: '$line' is not a row of numbers"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: '$line' is not a row of numbers"
            }
        }
        lappend rows [list [lindex $fields 0] [lindex $fields end]]
    }
    if {[llength $rows] < 3} {
        error "$path holds fewer than three rows"
    }
    return $rows
}

# x where y crosses level between two rows, linear in log x
proc model_params::cross_log {row1 row2 level} {
    lassign $row1 x1 y1
    lassign $row2 x2 y2
    set fraction [expr {($level - $y1) / ($y2 - $y1)}]
    expr {exp(log($x1) + $fraction * (log($x2) - log($x1)))}
}

# peak gain and the 3 dB edges below and above it, from rows of {frequency gain_db}
proc model_params::edges {rows} {
    set peak 0
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k 1] > [lindex $rows $peak 1]} {
            set peak $k
        }
    }
    set level [expr {[lindex $rows $peak 1] - 3.0}]
    set f_hp ""
    for {set k $peak} {$k > 0} {incr k -1} {
        if {[lindex $rows [expr {$k - 1}] 1] < $level} {
            set f_hp [cross_log [lindex $rows [expr {$k - 1}]] [lindex $rows $k] $level]
            break
        }
    }
    set f_lp ""
    for {set k $peak} {$k < [llength $rows] - 1} {incr k} {
        if {[lindex $rows [expr {$k + 1}] 1] < $level} {
            set f_lp [cross_log [lindex $rows $k] [lindex $rows [expr {$k + 1}]] $level]
            break
        }
    }
    if {$f_hp eq "" || $f_lp eq ""} {
        error "the response does not fall 3 dB below its peak on both sides"
    }
    list [lindex $rows $peak 1] $f_hp $f_lp
}

# response of the model's band-pass, gain 1: first-order high-pass and low-pass poles
proc model_params::band {f f_hp f_lp} {
    expr {1.0 / sqrt((1.0 + ($f_hp / $f)**2) * (1.0 + ($f / $f_lp)**2))}
}

# 3 dB edges of the model's band-pass below its peak, which lies at the geometric centre
proc model_params::band_edges {f_hp f_lp} {
    set centre [expr {sqrt($f_hp * $f_lp)}]
    set level [expr {[band $centre $f_hp $f_lp] / sqrt(2.0)}]
    set result {}
    foreach {low high} [list [expr {$f_hp / 100.0}] $centre $centre [expr {$f_lp * 100.0}]] {
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {sqrt($low * $high)}]
            if {([band $middle $f_hp $f_lp] < $level) == ($middle < $centre)} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend result [expr {sqrt($low * $high)}]
    }
    return $result
}

# poles whose 3 dB edges fall on the measured ones: {f_hp f_lp}
proc model_params::band_poles {edge_hp edge_lp} {
    if {$edge_hp <= 0 || $edge_lp <= 4.0 * $edge_hp} {
        error "edges of $edge_hp and $edge_lp Hz leave no band"
    }
    set f_hp $edge_hp
    set f_lp $edge_lp
    for {set k 0} {$k < 30} {incr k} {
        lassign [band_edges $f_hp $f_lp] model_hp model_lp
        set f_hp [expr {$f_hp * $edge_hp / $model_hp}]
        set f_lp [expr {$f_lp * $edge_lp / $model_lp}]
    }
    list $f_hp $f_lp
}

# mid-band gain of the model's band-pass that meets the response at the geometric centre
proc model_params::midband_gain {rows f_hp f_lp} {
    set centre [expr {sqrt($f_hp * $f_lp)}]
    set gain_db ""
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] f1 g1
        lassign [lindex $rows $k] f2 g2
        if {$f1 <= $centre && $f2 >= $centre} {
            set fraction [expr {(log($centre) - log($f1)) / (log($f2) - log($f1))}]
            set gain_db [expr {$g1 + $fraction * ($g2 - $g1)}]
            break
        }
    }
    if {$gain_db eq ""} {
        error "the response does not reach the centre of the band"
    }
    expr {pow(10.0, $gain_db / 20.0) / [band $centre $f_hp $f_lp]}
}

# i = 2 I0 (cosh(vd / (2 n U_T)) - 1) + residue through the residue and two levels, each the
# mean of both signs: {I0 nU_T residue}
proc model_params::squarer_fit {residue v1 i1 v2 i2} {
    set a [expr {$i1 - $residue}]
    set b [expr {$i2 - $residue}]
    if {$a <= 0 || $b <= $a || $v2 <= $v1 || $v1 <= 0} {
        error "the squarer current does not grow with the input: $residue, $i1, $i2 A"
    }
    # (cosh(v2 k) - 1) / (cosh(v1 k) - 1) rises from (v2/v1)^2 with k = 1 / (2 n U_T)
    set target [expr {$b / $a}]
    if {$target <= ($v2 / $v1)**2} {
        error "the squarer grows no faster than a square law ($target)"
    }
    set low 0.0
    set high [expr {60.0 / $v2}]
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle == 0} {
            set ratio [expr {($v2 / $v1)**2}]
        } else {
            set ratio [expr {(cosh($v2 * $middle) - 1.0) / (cosh($v1 * $middle) - 1.0)}]
        }
        if {$ratio < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set k [expr {($low + $high) / 2.0}]
    if {$k >= 0.999 * 60.0 / $v2} {
        error "the squarer law does not fit ($target)"
    }
    list [expr {$a / (2.0 * (cosh($v1 * $k) - 1.0))}] [expr {1.0 / (2.0 * $k)}] $residue
}

proc model_params::squarer_law {i0 n_ut residue vd} {
    expr {2.0 * $i0 * (cosh($vd / (2.0 * $n_ut)) - 1.0) + $residue}
}

# C_int, the leakage into the summing node and the reset step, from a frame at zero input and
# one at a steady input: E at t1 and t2 after the release, Q the charge the squarer drew from the
# release to t1 and from t1 to t2. Leakage that raises E counts positive.
proc model_params::integrator_fit {t1 t2 zero signal} {
    lassign $zero e1 e2 qa qb
    lassign $signal es1 es2 qsa qsb
    set rise [expr {($es2 - $es1) - ($e2 - $e1)}]
    if {$rise <= 0} {
        error "E rises no faster with input than without"
    }
    set c [expr {($qsb - $qb) / $rise}]
    if {$c <= 0} {
        error "the squarer drew less charge with input than without"
    }
    set leak [expr {($c * ($e2 - $e1) - $qb) / ($t2 - $t1)}]
    set step [expr {$e1 - ($qa + $leak * $t1) / $c}]
    list $c $leak $step
}

# leakage beyond the squarer's residue and the reset step, from the zero-input E of the whole
# path at t1 and t2 after the release: {leakage step}
proc model_params::offset_fit {t1 t2 e1 e2 c residue} {
    if {$t2 <= $t1 || $c <= 0} {
        error "no offset fit from t1 = $t1, t2 = $t2, C = $c"
    }
    set current [expr {$c * ($e2 - $e1) / ($t2 - $t1)}]
    list [expr {$current - $residue}] [expr {$e1 - ($e2 - $e1) * $t1 / ($t2 - $t1)}]
}

# realized 1 - beta and the frame's own error from two shares: NL moves by (1 - beta) (E - NL)
# plus the error
proc model_params::share_fit {over1 move1 over2 move2} {
    if {abs($over1 - $over2) < 1e-3} {
        error "the two shares have the same E - NL"
    }
    set share [expr {($move1 - $move2) / ($over1 - $over2)}]
    list $share [expr {$move1 - $share * $over1}]
}

# unit ratio c and offset from 1 - beta at 1 and 10 units, as n c / (1 + n c) + offset
proc model_params::unit_fit {one ten} {
    set target [expr {$ten - $one}]
    if {$target <= 0 || $target >= 0.9} {
        error "1 - beta does not grow from 1 to 10 units ($one, $ten)"
    }
    set low 0.0
    set high 1.0
    for {set k 0} {$k < 100} {incr k} {
        set c [expr {($low + $high) / 2.0}]
        if {10.0 * $c / (1.0 + 10.0 * $c) - $c / (1.0 + $c) < $target} {
            set low $c
        } else {
            set high $c
        }
    }
    list $c [expr {$one - $c / (1.0 + $c)}]
}

# midpoint of the single 0 to 1 step of flags over rising levels
proc model_params::flip {levels flags} {
    set pairs {}
    foreach level $levels flag $flags {
        if {$level eq "" || $flag eq ""} {
            error "levels and flags differ in number"
        }
        lappend pairs [list $level $flag]
    }
    set pairs [lsort -real -index 0 $pairs]
    set changes 0
    set at ""
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        if {[lindex $pairs $k 1] != [lindex $pairs [expr {$k - 1}] 1]} {
            incr changes
            set at $k
        }
    }
    if {$changes != 1 || [lindex $pairs 0 1] != 0} {
        error "the flags do not step once from 0 to 1 ($changes changes)"
    }
    expr {([lindex $pairs [expr {$at - 1}] 0] + [lindex $pairs $at 0]) / 2.0}
}

# ngspice in the folder; its output is returned, and a failed run is an error
proc model_params::simulate {folder name deck} {
    set stream [open [file join $folder $name.sp] w]
    puts $stream $deck
    close $stream
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set stream [open [file join $folder $name.log]]
    set text [read $stream]
    close $stream
    if {$failed} {
        error "ngspice failed in $name: $message"
    }
    return $text
}

proc model_params::includes {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    return [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @STDCELLS@ [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        @ENERGY_PATH@ $model_params::energy_path]
}

# PGA: closed-loop gain with the squarer load, at the operating point of a power-up
proc model_params::pga_deck {far} {
    string map [concat [includes] [list @FAR@ $far]] {model_params pga: closed-loop response with the squarer load
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param far=@FAR@

* supply and inputs ramp from 0 V in the start-up transient; their dc values serve the ac run
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})

* controls through kit buffers
vfar far_in 0 dc {far*vdd} pwl(0 0 100u {far*vdd})
xfar far far_in vdd 0 sg13g2_buf_1
vrst rst_in 0 0
xrst rst rst_in vdd 0 sg13g2_buf_1
vswap swap_in 0 0
xswap swap swap_in vdd 0 sg13g2_buf_1

* bias, outputs for other blocks tied off
iref vdd ibias 10n
xbias ibias ib_pga vdd ib_sq vdd vdd 0 bias

* differential source at mid-supply
vinp src_p 0 dc {vdd/2} pwl(0 0 100u {vdd/2}) ac 0.5
vinn src_n 0 dc {vdd/2} pwl(0 0 100u {vdd/2}) ac 0.5 180
rinp src_p inp 10k
rinn src_n inn 10k

xpga inp inn vop von vcm vcm_sense ib_pga rst far vdd 0 pga

* squarer load, its summing node held at vref as the integrator holds it
vref vref 0 0.2
xsq vop von vcm vcm_sense vref vref ib_sq swap far vdd 0 squarer

.param ns_vop=0 ns_von=0 ns_vcm=0 ns_vcm_sense=0 ns_sump=0 ns_sumn=0
.nodeset v(vop)={ns_vop} v(von)={ns_von} v(vcm)={ns_vcm} v(vcm_sense)={ns_vcm_sense}
+ v(xpga.xloop.sump)={ns_sump} v(xpga.xloop.sumn)={ns_sumn}

.control
* the common-mode loop has a second dc solution, so the ac run starts from the power-up state
save v(vop) v(von) v(vcm) v(vcm_sense) v(xpga.xloop.sump) v(xpga.xloop.sumn)
option abstol=1e-14
tran 2u 10m
meas tran end_vop find v(vop) at=10m
meas tran end_von find v(von) at=10m
meas tran end_vcm find v(vcm) at=10m
meas tran end_vcm_sense find v(vcm_sense) at=10m
meas tran end_sump find v(xpga.xloop.sump) at=10m
meas tran end_sumn find v(xpga.xloop.sumn) at=10m
set powerup_vop = $&end_vop
set powerup_vcm = $&end_vcm
set powerup_cm = $&end_vcm_sense
alterparam ns_vop = $&end_vop
alterparam ns_von = $&end_von
alterparam ns_vcm = $&end_vcm
alterparam ns_vcm_sense = $&end_vcm_sense
alterparam ns_sump = $&end_sump
alterparam ns_sumn = $&end_sumn
reset
option abstol=1e-12
save v(vop) v(von) v(vcm)
op
let op_shift_mv = 1e3*max(abs(v(vop) - $powerup_vop), abs(v(vcm) - $powerup_vcm))
echo "op_shift_mv = $&op_shift_mv"
echo "pga_cm = $powerup_cm"
ac dec 20 10 200k
let gain_db = db(v(vop) - v(von))
wrdata pga_gain.txt gain_db
echo "pga_done = 1"
.endc
.end
}
}

# squarer into the integrator: the law over vd with the integrator in reset, both SWAP states,
# then a frame at zero input and one at vd_int. The gates sit at the PGA's output common mode,
# which lies 5 mV above the squarer's own vcm at slow_cold, enough to move E by 15 %.
proc model_params::energy_deck {far common} {
    variable vd_int
    string map [concat [includes] [list @FAR@ $far @VD@ $vd_int @MID@ $common]] {model_params energy: squarer law and integrator
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param far=@FAR@ vmid=@MID@ swapdc=0

vdd vdd 0 {vdd}
ibias vdd ibias 10n
cibias ibias 0 1p
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* vd across two equal resistors around the PGA output common mode, which sets vcm_sense
vmid mid 0 {vmid}
vd dp dn dc 0 pwl(0 0 16m 0 16.00001m @VD@)
rdp dp mid 10k
rdn dn mid 10k

* integrator reset for 250 us at 0 and 16 ms, SWAP from the fall of cycle 14. SWAP falls with
* the reset, because its fall alone at 15.5 ms stops the slow_cold near-field run with
* 'timestep too small' on ibias.
vrst rstx 0 dc {vdd} pwl(0 {vdd} 0.25m {vdd} 0.25001m 0 16m 0 16.00001m {vdd} 16.25m {vdd} 16.25001m 0)
vswap swapx 0 dc {swapdc*vdd} pwl(0 0 7.25m 0 7.25001m {vdd} 16m {vdd} 16.00001m 0 23.25m 0 23.25001m {vdd})
vfar farx 0 {far*vdd}
xbrst rst rstx vdd 0 sg13g2_buf_1
xbswap swap swapx vdd 0 sg13g2_buf_1
xbfar farc farx vdd 0 sg13g2_buf_1

xbias ibias ib_pga ib_int ib_sq ib_nl vdd 0 bias
xsq dp dn vcm mid isq_sq vref ib_sq swap farc vdd 0 squarer
vam isq isq_sq 0
xint isq e vref ib_int rst 0 farc vdd 0 integrator

* loads: pga and nl buffer bias, and the core sampling bus (c_r1 and 20 unit plates, 1.4 pF)
xpgaload ib_pga ib_pga vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xnlload ib_nl ib_nl vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xbus e 0 cap_cmim w=30.5u l=30.5u m=1

.control
option abstol=1e-15
save i(vam)
dc vd -0.1 0.1 0.01
wrdata law_swap0.txt i(vam)
alterparam swapdc = 1
reset
save i(vam)
dc vd -0.1 0.1 0.01
wrdata law_swap1.txt i(vam)
alterparam swapdc = 0
reset
option abstol=1e-12
save v(e) v(vref) i(vam)
tran 2u 30.3m 0 20u
let ev = v(e) - v(vref)
meas tran zero_e1 find ev at=0.75m
meas tran zero_e2 find ev at=14.25m
meas tran zero_qa integ i(vam) from=0.25m to=0.75m
meas tran zero_qb integ i(vam) from=0.75m to=14.25m
meas tran signal_e1 find ev at=16.75m
meas tran signal_e2 find ev at=30.25m
meas tran signal_qa integ i(vam) from=16.25m to=16.75m
meas tran signal_qb integ i(vam) from=16.75m to=30.25m
echo "zero_e1 = $&zero_e1"
echo "zero_e2 = $&zero_e2"
echo "zero_qa = $&zero_qa"
echo "zero_qb = $&zero_qb"
echo "signal_e1 = $&signal_e1"
echo "signal_e2 = $&signal_e2"
echo "signal_qa = $&signal_qa"
echo "signal_qb = $&signal_qb"
.endc
.end
}
}

# the energy path at zero input, PGA included, in the sequencer's timing: the PGA and the
# integrator leave reset at 1.5 ms and S opens at 15.5 ms
proc model_params::zero_deck {far} {
    string map [concat [includes] [list @FAR@ $far]] {model_params zero: energy path at zero input
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param far=@FAR@

vdd vdd 0 {vdd}
ibias vdd ibias 10n
cibias ibias 0 1p
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* both inputs at one level through the source resistance
vin src 0 0.6
rinp src inp 1k
rinn src inn 1k

vpgarst pgarstx 0 pwl(0 {vdd} 1.5m {vdd} 1.50001m 0)
vrst rstx 0 pwl(0 {vdd} 1.5m {vdd} 1.50001m 0)
vswap swapx 0 pwl(0 0 8.5m 0 8.50001m {vdd})
vfar farx 0 {far*vdd}
xbpgarst pgarst pgarstx vdd 0 sg13g2_buf_1
xbrst rst rstx vdd 0 sg13g2_buf_1
xbswap swap swapx vdd 0 sg13g2_buf_1
xbfar farc farx vdd 0 sg13g2_buf_1

.include @ENERGY_PATH@

.save v(e) v(vref)
.control
tran 5u 15.55m
let ev = v(e) - v(vref)
meas tran zero_e1 find ev at=2.0m
meas tran zero_e2 find ev at=15.5m
echo "path_e1 = $&zero_e1"
echo "path_e2 = $&zero_e2"
.endc
.end
}
}

# tracker frames of 2 ms that keep cycles 28 to 31 of a full frame: {array units over th}, with
# E - NL = over; the INIT frame presets NL to nl_start, and a last integration of cycles 1 to 28
# with no share shows how NL drifts over the rest of a full frame's hold. Each edge of the latch
# costs seconds of the extracted core, so only the frames at TH = 0 clock it.
proc model_params::core_frames {} {
    variable delta
    variable steps
    set frames {}
    foreach units {10 1} {
        foreach array {1 2} {
            lappend frames [list $array $units $delta 8] [list $array $units [expr {-$delta}] 8]
        }
    }
    foreach step $steps {
        lappend frames [list 1 1 $step 0]
    }
    return $frames
}

proc model_params::core_deck {frames} {
    variable nl_start
    set segments [list {reset 1} {init 0 0 0 25 28}]
    foreach frame $frames {
        lassign $frame array units over th
        lappend segments [list normal $array $units $th 28 31]
    }
    lappend segments {normal 1 1 0 1 28}
    set timeline [phases::timeline $segments]

    # E: the INIT level, then each frame's level from the ideal NL
    set nl $nl_start
    set levels [list $nl $nl]
    set measures {}
    set clocked $timeline
    set index 0
    foreach frame $frames {
        lassign $frame array units over th
        set segment [expr {$index + 2}]
        lappend levels [expr {$nl + $over}]
        set nl [expr {$nl + $units * 0.005 / (1.0 + $units * 0.005) * $over}]
        lassign [phases::span $timeline $segment] start stop
        set at [dict create \
            e [expr {[phases::edge $timeline $segment samp fall] - 0.01}] \
            c1 [expr {[phases::edge $timeline $segment lclk fall first] - 0.01}] \
            nl [expr {[phases::edge $timeline $segment sh$array fall] + 0.2}] \
            vf [expr {[phases::edge $timeline $segment lclk rise last] - 0.05}] \
            c2 [expr {$stop - 0.01}]]
        foreach {name node} {e e c1 cmp nl xdut.nl vf xdut.sbus c2 cmp} {
            append measures "meas tran ${name}_$index find v($node) at=[phases::ms [dict get $at $name]]\n"
            append measures "echo \"${name}_$index = \$&${name}_$index\"\n"
        }
        if {$th != 0} {
            foreach name {lclk lclk flen} {
                set clocked [phases::drop_pulse $clocked $segment $name]
            }
        }
        incr index
    }
    lappend levels [lindex $levels end]

    # the last integration: E at the last level, S closed, no share
    set segment [expr {$index + 2}]
    lassign [phases::span $timeline $segment] start stop
    append measures "meas tran hold_a find v(xdut.nl) at=[phases::ms [expr {$start + 0.01}]]\n"
    append measures "meas tran hold_b find v(xdut.nl) at=[phases::ms [expr {[phases::edge $timeline $segment samp fall] - 0.01}]]\n"
    append measures "echo \"hold_a = \$&hold_a\"\necho \"hold_b = \$&hold_b\"\n"
    append measures "meas tran nl_init find v(xdut.nl) at=[phases::ms [expr {[phases::edge $timeline 1 nlinit fall] + 0.2}]]\n"
    append measures "echo \"nl_init = \$&nl_init\"\n"
    set energy [phases::energy $timeline $levels]
    set phases [phases::sources $clocked]
    set buffers "[phases::buffers]xb_low low low_s VDD 0 sg13g2_buf_1\n"

    string map [concat [includes] [list @ENERGY@ $energy @PHASES@ $phases \
        @BUFFERS@ $buffers @STOP@ [phases::ms $stop] @MEASURES@ $measures]] {model_params core: shares, ratio and latch
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param vr=0.2

vdd VDD 0 {vdd}

* E from a source, through an output resistance like the integrator's
ve esrc 0 @ENERGY@
re esrc e 100k
ce e 0 1p
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* sequencer phases
@PHASES@vlow low_s 0 0

* kit buffers give the phases real edges
@BUFFERS@
xdut e vref ib samp nlinit cr2rst low low low r2sh3 low
+ sel1_0 sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n
+ sel2_0 sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD 0 core

.save v(e) v(vref) v(xdut.nl) v(xdut.sbus) v(cmp) v(VDD)

.control
tran 1u @STOP@ 0 20u
meas tran supply find v(VDD) at=1m
meas tran vref find v(vref) at=1m
echo "supply = $&supply"
echo "vref = $&vref"
@MEASURES@.endc
.end
}
}

# least-squares slope of {x y} pairs
proc model_params::slope {pairs} {
    set count [llength $pairs]
    if {$count < 2} {
        error "a slope needs two points"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach pair $pairs {
        lassign $pair x y
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxx [expr {$sxx + ($x - $mean_x)**2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "a slope needs two distinct x"
    }
    expr {$sxy / $sxx}
}

# the tracker's figures from a core run: {name value ...} and the rows of beta.txt
proc model_params::core_fit {frames run} {
    set vref [dict get $run vref]
    set supply [dict get $run supply]
    set nl_last [expr {[dict get $run nl_init] - $vref}]
    set ratios {}
    set offsets {}
    set compare1 {}
    set floors {}
    set compare2 {}
    set index 0
    foreach frame $frames {
        lassign $frame array units over th
        foreach name {e nl vf c1 c2} {
            set $name [dict get $run ${name}_$index]
        }
        set e [expr {$e - $vref}]
        set nl [expr {$nl - $vref}]
        set vf [expr {$vf - $vref}]
        foreach level [list $c1 $c2] {
            if {$level > 0.2 * $supply && $level < 0.8 * $supply} {
                error "frame $index: cmp at [format %.3f $level] V is neither 0 nor 1"
            }
        }
        if {$th == 8} {
            lappend shares($array,$units) [list [expr {$e - $nl_last}] [expr {$nl - $nl_last}]]
            lappend ratios [list $e $vf]
        } else {
            lappend offsets [expr {$e - $nl_last}]
            lappend compare1 [expr {$c1 > 0.5 * $supply}]
            lappend floors [expr {$vf - $nl}]
            lappend compare2 [expr {$c2 > 0.5 * $supply}]
        }
        set nl_last $nl
        incr index
    }
    set drift [expr {[dict get $run hold_b] - [dict get $run hold_a]}]

    set result {}
    set table {}
    foreach array {1 2} {
        set errors {}
        foreach units {1 10} {
            if {![info exists shares($array,$units)] || [llength $shares($array,$units)] != 2} {
                error "array $array has no pair of shares at $units units"
            }
            lassign [share_fit {*}[join $shares($array,$units)]] share($units) error
            lappend errors $error
            lappend table [list $array [expr {1.0 - 0.005 * $units}] $share($units)]
        }
        lassign [unit_fit $share(1) $share(10)] unit offset
        dict set result share${array}_unit $unit
        dict set result share${array}_offset $offset
        dict set result nl_error$array [expr {([lindex $errors 0] + [lindex $errors 1]) / 2.0 + $drift}]
    }
    dict set result ratio_unit [expr {(1.0 / [slope $ratios] - 1.0) / 8.0}]
    dict set result latch_offset [flip $offsets $compare1]
    dict set result latch_floor [flip $floors $compare2]
    list $result $table
}

# every block at the corner of the run; writes rolvad.params and the datasheet's data files
# into folder, and returns the parameters as a dict
proc model_params::extract {folder far} {
    variable levels
    variable vd_int
    variable measured
    if {![string is double -strict $far] || ($far != 0 && $far != 1)} {
        error "far must be 0 or 1, not '$far'"
    }
    set far [expr {int($far)}]
    file mkdir $folder
    set params [dict create far $far]

    # PGA
    set text [simulate $folder pga [pga_deck $far]]
    figures $text pga_done
    set shift [dict get [figures $text op_shift_mv] op_shift_mv]
    set common [dict get [figures $text pga_cm] pga_cm]
    if {abs($shift) > 5} {
        error "the PGA operating point lies $shift mV from the power-up state"
    }
    set response {}
    foreach row [read_columns [file join $folder pga_gain.txt]] {
        lappend response $row
    }
    lassign [edges $response] peak edge_hp edge_lp
    lassign [band_poles $edge_hp $edge_lp] f_hp f_lp
    dict set params pga_gain [midband_gain $response $f_hp $f_lp]
    dict set params pga_f_hp $f_hp
    dict set params pga_f_lp $f_lp
    set measured [dict create pga_edge_hp $edge_hp pga_edge_lp $edge_lp pga_peak_db $peak]

    # squarer and integrator
    set text [simulate $folder energy [energy_deck $far $common]]
    set run [figures $text {zero_e1 zero_e2 zero_qa zero_qb signal_e1 signal_e2 signal_qa signal_qb}]
    set law0 [read_columns [file join $folder law_swap0.txt]]
    set law1 [read_columns [file join $folder law_swap1.txt]]
    if {[llength $law0] != [llength $law1]} {
        error "the two SWAP sweeps differ in length"
    }
    set law {}
    foreach row0 $law0 row1 $law1 {
        lappend law [list [lindex $row0 0] [expr {([lindex $row0 1] + [lindex $row1 1]) / 2.0}]]
    }
    set at {}
    foreach level [concat 0.0 $levels] {
        set sum 0.0
        set found 0
        foreach row $law {
            if {abs(abs([lindex $row 0]) - $level) < 1e-6} {
                set sum [expr {$sum + [lindex $row 1]}]
                incr found
            }
        }
        if {$found != ($level == 0 ? 1 : 2)} {
            error "the squarer sweep has no point at +-$level V"
        }
        lappend at [expr {$sum / $found}]
    }
    lassign [squarer_fit [lindex $at 0] [lindex $levels 0] [lindex $at 1] [lindex $levels 1] [lindex $at 2]] i0 n_ut residue
    dict set params sq_i0 $i0
    dict set params sq_n_ut $n_ut
    dict set params sq_residue $residue
    lassign [integrator_fit 0.5e-3 14.0e-3 \
        [list [dict get $run zero_e1] [dict get $run zero_e2] [dict get $run zero_qa] [dict get $run zero_qb]] \
        [list [dict get $run signal_e1] [dict get $run signal_e2] [dict get $run signal_qa] [dict get $run signal_qb]]] \
        c leak_block step_block
    dict set params int_c $c

    # summing-node leakage and reset step of the whole path, PGA included, at zero input
    set text [simulate $folder zero [zero_deck $far]]
    set path [figures $text {path_e1 path_e2}]
    lassign [offset_fit 0.5e-3 14.0e-3 [dict get $path path_e1] [dict get $path path_e2] $c $residue] leak step
    dict set params int_leak $leak
    dict set params int_reset_step $step
    dict set measured int_leak_block $leak_block

    # tracker, ratio and latch
    set frames [core_frames]
    set text [simulate $folder core [core_deck $frames]]
    set names {supply vref nl_init hold_a hold_b}
    for {set k 0} {$k < [llength $frames]} {incr k} {
        lappend names e_$k nl_$k vf_$k c1_$k c2_$k
    }
    lassign [core_fit $frames [figures $text $names]] core table
    set params [dict merge $params $core]

    # files
    write_table [file join $folder rolvad.params] ", far = $far" "%s %.6e" [lmap {name value} $params {list $name $value}]
    write_table [file join $folder pga_response.txt] ", far = $far: frequency (Hz), closed-loop gain (dB)" "%.6g %.4f" $response
    set rows {}
    foreach row $law {
        lassign $row vd current
        lappend rows [list $vd $current [squarer_law $i0 $n_ut $residue $vd]]
    }
    write_table [file join $folder squarer_law.txt] ", far = $far: vd (V), measured current (A), fitted law (A)" "%.4f %.6e %.6e" $rows
    write_table [file join $folder beta.txt] ": array, code, realized 1 - beta" "%d %.3f %.6f" $table
    return $params
}

# a data file under its own title line, one formatted row a line
proc model_params::write_table {path title format rows} {
    set stream [open $path w]
    puts $stream "# written by benches/model_params.tcl at corner [corner_name]$title"
    foreach row $rows {
        puts $stream [format $format {*}$row]
    }
    close $stream
}

proc model_params::corner_name {} {
    global env
    expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}
}
