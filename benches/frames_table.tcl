# usage: tclsh benches/frames_table.tcl SIM_FOLDER
# prints E, NL, the reference NL and FLAG of each frame of every frames run under the folder

if {$argc != 1} {
    puts stderr "usage: frames_table.tcl SIM_FOLDER"
    exit 2
}

proc values {path} {
    set found [dict create]
    if {![file readable $path]} {
        return $found
    }
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    close $stream
    return $found
}

set runs [lsort [glob -nocomplain -directory [lindex $argv 0] spec/frames/*/run.log]]
if {![llength $runs]} {
    puts stderr "no frames run under [lindex $argv 0]"
    exit 1
}
set status 0
foreach run $runs {
    set measured [dict merge [values $run] [values [file join [file dirname $run] post.log]]]
    puts "\n[file tail [file dirname $run]]"
    puts [format "%-6s %10s %10s %10s %5s %5s" frame "E (mV)" "NL (mV)" "ref (mV)" FLAG ref]
    for {set k 0} {$k <= 4} {incr k} {
        set cells {}
        foreach name [list e$k nl$k ref_nl${k}_mv flag$k ref_flag$k] {
            lappend cells [expr {[dict exists $measured $name] ? [dict get $measured $name] : "-"}]
        }
        lassign $cells e nl ref_nl flag ref
        if {![string is double -strict $e] || ![string is double -strict $nl]} {
            set status 1
        }
        set e [expr {[string is double -strict $e] ? [format %.2f [expr {$e*1e3}]] : $e}]
        set nl [expr {[string is double -strict $nl] ? [format %.2f [expr {$nl*1e3}]] : $nl}]
        puts [format "%-6s %10s %10s %10s %5s %5s" [expr {$k ? $k : "INIT"}] $e $nl $ref_nl $flag $ref]
    }
    foreach name {flag_errors pattern_errors nl_err_mv p_uw} {
        if {[dict exists $measured $name]} {
            puts "$name = [dict get $measured $name]"
        } else {
            set status 1
        }
    }
}
exit $status
