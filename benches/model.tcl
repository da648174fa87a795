source [file join [file dirname [file normalize [info script]]] model_params.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set tone_hz 1000.0
set model_fs 64000.0
set m12_scale [expr {pow(10.0, -12.0 / 20.0)}]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# the model's input: the bench tone from 0.5 ms at full scale, at -12 dBFS from the start of the
# second frame's integration, sampled at fs to the end of that frame
proc tone {peak scale fs seconds} {
    global tone_hz
    set pi 3.14159265358979
    set samples {}
    set count [expr {int(ceil($seconds * $fs))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n / $fs}]
        if {$t < 0.5e-3} {
            lappend samples 0.0
            continue
        }
        set amplitude [expr {$t >= 17.5e-3 ? $peak * $scale : $peak}]
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $tone_hz * ($t - 0.5e-3))}]
    }
    return $samples
}

# E of each frame from the runner's lines, frames 0 to count - 1 in order
proc model_energies {text count} {
    set energies {}
    foreach line [split $text \n] {
        if {![string match "frame *" $line]} {
            continue
        }
        if {![regexp {^frame (\d+) e=(\S+) nl=(\S+) flag=([01])$} $line -> index e nl flag]
                || ![string is double -strict $e] || ![string is double -strict $nl]} {
            error "the model printed '$line'"
        }
        if {$index != [llength $energies]} {
            error "the model printed frame $index out of order"
        }
        lappend energies $e
    }
    if {[llength $energies] != $count} {
        error "the model printed [llength $energies] frames, not $count"
    }
    return $energies
}

# largest |model - transistors| / transistors, in percent, over pairs of {transistors model}
proc error_pct {pairs} {
    if {![llength $pairs]} {
        error "no energies to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair transistors model
        if {![string is double -strict $transistors] || ![string is double -strict $model]} {
            error "not an energy: $pair"
        }
        if {$transistors <= 0} {
            error "the transistors give E = $transistors, no scale to compare with"
        }
        set worst [expr {max($worst, 100.0 * abs($model - $transistors) / $transistors)}]
    }
    return $worst
}

# transistor energy path in the runner's timing: frame 0 starts at 1.25 ms, the PGA and the
# integrator leave reset at 1.5 ms, S opens at 15.5 ms; frame 1 integrates from 17.5 ms at -12 dBFS.
# The PGA leaves reset at a zero crossing of the tone, so its high-pass edge starts with no
# offset of the tone's size and both frames are measured close to the steady state.
proc energy_deck {far} {
    global m12_scale
    string map [concat [model_params::includes] [list @FAR@ $far @DROP@ [expr {1.0 - $m12_scale}]]] {model energy path: 1 kHz at full scale and -12 dBFS
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param far=@FAR@

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10n
cibias ibias 0 1p
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* 1 kHz from 0.5 ms, full scale 80 mV peak differential at the pga output in both ranges;
* the -12 dBFS step comes at a zero crossing
vp0 p0 0 0.6
vp1 p1 p0 sin(0 {0.04/(1+3*far)} 1k 0.5m 0 0)
vp2 p2 p1 sin(0 {-@DROP@*0.04/(1+3*far)} 1k 17.5m 0 0)
vn0 n0 0 0.6
vn1 n1 n0 sin(0 {-0.04/(1+3*far)} 1k 0.5m 0 0)
vn2 n2 n1 sin(0 {@DROP@*0.04/(1+3*far)} 1k 17.5m 0 0)
rinp p2 inp 1k
rinn n2 inn 1k

* sequencer outputs through kit buffers
vpgarst pgarstx 0 pwl(0 {vdd} 1.5m {vdd} 1.50001m 0)
vrst rstx 0 pwl(0 {vdd} 1.5m {vdd} 1.50001m 0 17.25m 0 17.25001m {vdd} 17.5m {vdd} 17.50001m 0)
vswap swapx 0 pwl(0 0 8.5m 0 8.50001m {vdd} 17m {vdd} 17.00001m 0 24.5m 0 24.50001m {vdd})
vfar farx 0 {far*vdd}
xbpgarst pgarst pgarstx vdd 0 sg13g2_buf_1
xbrst rst rstx vdd 0 sg13g2_buf_1
xbswap swap swapx vdd 0 sg13g2_buf_1
xbfar farc farx vdd 0 sg13g2_buf_1

.include @ENERGY_PATH@

.save v(e) v(vref)
.control
tran 5u 31.55m
let ev = v(e) - v(vref)
meas tran e_fs find ev at=15.5m
meas tran e_m12 find ev at=31.5m
echo "e_fs = $&e_fs"
echo "e_m12 = $&e_m12"
.endc
.end
}
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    foreach name {SIGNOFF_DIR SIGNOFF_FAR} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set far $env(SIGNOFF_FAR)
    if {![string is double -strict $far] || ($far != 0 && $far != 1)} {
        fail "SIGNOFF_FAR is '$far', not 0 or 1"
    }
    set far [expr {int($far)}]
    if {[catch {
        set params [model_params::extract $folder $far]

        # transistors
        set text [model_params::simulate $folder energy_path [energy_deck $far]]
        set tran [model_params::figures $text {e_fs e_m12}]

        # model, built from this revision's sources
        set vvp [file join $folder rolvad_run.vvp]
        exec iverilog -g2012 -o $vvp {*}[lmap name {model/rolvad.sv model/rolvad_core.sv model/rolvad_run.sv rtl/seq.sv} {
            file join $root $name
        }] 2>@1
        set stream [open [file join $folder tone.txt] w]
        puts $stream "# written by benches/model.tcl: 1 kHz, full scale then -12 dBFS, at [expr {int($model_fs)}] Hz"
        puts $stream [join [tone [expr {0.08 / (1 + 3 * $far)}] $m12_scale $model_fs 33e-3] \n]
        close $stream
        set text [exec vvp -n $vvp +params=[file join $folder rolvad.params] +input=[file join $folder tone.txt] \
            +fs=$model_fs +far=$far +frames=2 2>@1]
        set stream [open [file join $folder model.log] w]
        puts $stream $text
        close $stream
        lassign [model_energies $text 2] model_fs_e model_m12_e
        set error [error_pct [list [list [dict get $tran e_fs] $model_fs_e] [list [dict get $tran e_m12] $model_m12_e]]]
    } message]} {
        fail $message
    }

    puts "e_tran_fs_mv = [format %.3f [expr {1e3 * [dict get $tran e_fs]}]]"
    puts "e_model_fs_mv = [format %.3f [expr {1e3 * $model_fs_e}]]"
    puts "e_tran_m12_mv = [format %.3f [expr {1e3 * [dict get $tran e_m12]}]]"
    puts "e_model_m12_mv = [format %.3f [expr {1e3 * $model_m12_e}]]"
    foreach {name scale figure} {
        pga_gain 1 pga_gain
        pga_f_hp 1 pga_pole_hp_hz
        pga_f_lp 1 pga_pole_lp_hz
        sq_i0 1e9 sq_i0_na
        sq_n_ut 1e3 sq_n_ut_mv
        sq_residue 1e12 sq_residue_pa
        int_c 1e12 int_c_pf
        int_leak 1e12 int_leak_pa
        int_reset_step 1e3 int_reset_step_mv
        share1_unit 1 share1_unit
        share1_offset 1 share1_offset
        share2_unit 1 share2_unit
        share2_offset 1 share2_offset
        nl_error1 1e6 nl_error1_uv
        nl_error2 1e6 nl_error2_uv
        latch_offset 1e3 latch_offset_mv
        latch_floor 1e3 latch_floor_mv
    } {
        puts "$figure = [format %.5g [expr {$scale * [dict get $params $name]}]]"
    }
    puts "pga_f_hp_hz = [format %.5g [dict get $model_params::measured pga_edge_hp]]"
    puts "pga_f_lp_hz = [format %.5g [dict get $model_params::measured pga_edge_lp]]"
    puts "int_leak_block_pa = [format %.5g [expr {1e12 * [dict get $model_params::measured int_leak_block]}]]"
    puts "ratio_th8 = [format %.5f [expr {1.0 / (1.0 + 8.0 * [dict get $params ratio_unit])}]]"
    puts "e_err_pct = [format %.3f $error]"
}
