proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc read_report {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# detailed router's report: a type, its sources and a box for each violation
proc route_violations {text} {
    set types 0
    set boxes 0
    set number {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*violation type: \S} $line]} {
            incr types
        } elseif {[regexp {^\s*srcs:} $line]} {
            continue
        } elseif {[regexp "^\\s*bbox = \\( $number, $number \\) - \\( $number, $number \\) on Layer \\S+\\s*$" $line]} {
            incr boxes
        } else {
            error "unread line in the router's report: $line"
        }
    }
    if {$boxes != $types} {
        error "router's report has $types violations and $boxes boxes"
    }
    return $types
}

# worst slack of an OpenSTA path report, in ns
proc worst_slack {text} {
    set worst ""
    foreach line [split $text \n] {
        if {![string match *slack* $line]} {
            continue
        }
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack state]} {
            error "unread slack line: $line"
        }
        if {($state eq "MET" && $slack < 0) || ($state eq "VIOLATED" && $slack > 0)} {
            error "slack $slack marked $state"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no timed path in the report"
    }
    return $worst
}

# total of an OpenSTA power report, in uW
proc total_power_uw {text} {
    if {![regexp -line {^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$} $text]} {
        error "power report has no header in watts"
    }
    set totals [regexp -all -inline -line {^Total\s.*$} $text]
    if {[llength $totals] != 1} {
        error "power report has [llength $totals] total lines"
    }
    set fields [lrange [lindex $totals 0] 1 4]
    if {[llength $fields] != 4} {
        error "unread total line: [lindex $totals 0]"
    }
    foreach field $fields {
        if {![string is double -strict $field] || $field < 0} {
            error "unread total line: [lindex $totals 0]"
        }
    }
    lassign $fields internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 0.01 * $total + 1e-15} {
        error "power parts do not add up to the total: [lindex $totals 0]"
    }
    return [expr {1e6 * $total}]
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

proc seq_flow {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [file join $root build flow]
    if {![info exists env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    set orfs [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

    # stock flow from a clean folder
    file delete -force $work
    file mkdir $work
    run [file join $work orfs.log] {*}$orfs finish
    set results [file join $work results ihp-sg13g2 seq base]
    set reports [file join $work reports ihp-sg13g2 seq base]
    set netlist [file join $results 6_final.v]
    set spef [file join $results 6_final.spef]
    foreach path [list $netlist $spef [file join $results 6_final.odb]] {
        if {![file isfile $path]} {
            fail "the flow wrote no [file tail $path]"
        }
    }
    if {[catch {route_violations [read_report [file join $reports 5_route_drc.rpt]]} violations]} {
        fail $violations
    }

    # one corner loaded at a time
    set env(STA_NETLIST) $netlist
    set env(STA_SPEF) $spef
    set env(STA_SDC) [file join $root flow seq.sdc]
    foreach corner {slow fast typ} {
        set name [string toupper $corner]_LIB_FILES
        if {[catch {exec {*}$orfs -s print-$name 2>@1} output] || ![regexp -line "^$name: (\\S+)\\s*$" $output -> liberty($corner)]} {
            fail "no single Liberty file in $name"
        }
    }
    foreach corner {slow fast} {
        set env(STA_LIBERTY) $liberty($corner)
        set env(STA_PREFIX) [file join $work $corner]
        run [file join $work sta_$corner.log] sta -no_init -no_splash -exit [file join $root flow seq_sta.tcl]
        foreach check {setup hold} {
            if {[catch {worst_slack [read_report [file join $work ${corner}_$check.rpt]]} slack($check,$corner)]} {
                fail "$corner $check: $slack($check,$corner)"
            }
        }
    }

    # power at typical over one frame of gate-level activity
    set vcd [file join $work seq_frame.vcd]
    run [file join $work iverilog.log] iverilog -g2012 -o [file join $work seq_frame.vvp] -s seq_frame_tb \
        [file join $env(FLOW_HOME) platforms ihp-sg13g2 verilog sg13g2_stdcell.v] $netlist \
        [file join $root tb seq_frame_tb.sv]
    run [file join $work vvp.log] vvp -n [file join $work seq_frame.vvp] +vcd=$vcd
    if {![file isfile $vcd]} {
        fail "the frame run wrote no activity"
    }
    set env(STA_LIBERTY) $liberty(typ)
    set env(STA_PREFIX) [file join $work typ]
    set env(STA_VCD) $vcd
    set env(STA_SCOPE) seq_frame_tb/dut
    run [file join $work sta_typ.log] sta -no_init -no_splash -exit [file join $root flow seq_sta.tcl]
    if {[catch {total_power_uw [read_report [file join $work typ_power.rpt]]} power]} {
        fail $power
    }

    puts "route_violations = $violations"
    foreach corner {slow fast} {
        foreach check {setup hold} {
            puts "${check}_slack_${corner}_ns = $slack($check,$corner)"
        }
    }
    puts "logic_uw = [format %.4f $power]"
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    seq_flow
}
