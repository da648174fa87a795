# usage: tclsh benches/settle.tcl [-file startup.txt] [-band 0.010]
# settle_ms: the time after which every column stays within the band of zero;
# the last sample must be inside it, or the block never settled

proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

set path [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) startup.txt] : "startup.txt"}]
set band 0.010
foreach {option value} $argv {
    switch -- $option {
        -file   {set path $value}
        -band   {set band $value}
        default {fail "unknown option $option"}
    }
}
if {![file readable $path]} {
    fail "no file $path"
}

set stream [open $path]
set rows {}
foreach line [split [read $stream] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} {
        continue
    }
    if {[llength $words] % 2 || [llength $words] < 2} {
        fail "a line has [llength $words] columns: $line"
    }
    foreach word $words {
        if {![string is double -strict $word]} {
            fail "not a number: $word"
        }
    }
    lappend rows $words
}
close $stream
if {[llength $rows] < 2} {
    fail "fewer than two samples in $path"
}

set columns [expr {[llength [lindex $rows 0]] / 2}]
set names {pga integrator buffer}
set settle 0.0
set lines {}
for {set c 0} {$c < $columns} {incr c} {
    set last_out 0.0
    foreach row $rows {
        lassign [lrange $row [expr {2*$c}] [expr {2*$c + 1}]] t value
        if {abs($value) > $band} {
            set last_out $t
        }
    }
    set final [lindex [lindex $rows end] [expr {2*$c + 1}]]
    set name [expr {$c < [llength $names] ? [lindex $names $c] : "column$c"}]
    if {abs($final) > $band} {
        fail "$name ends [format %.1f [expr {$final*1e3}]] mV from its intended level"
    }
    lappend lines [format "settle_%s_ms = %.4g" $name [expr {$last_out*1e3}]]
    set settle [expr {max($settle, $last_out)}]
}
lappend lines [format "settle_ms = %.4g" [expr {$settle*1e3}]]
puts [join $lines "\n"]
