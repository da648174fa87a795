# usage: tclsh model/recording.tcl MODEL.vvp PARAMS INPUT far|near LOG
# runs the real-number model on an input file at B1 = 0.995, B2 = 0.95, TH = 8 and prints E, NL
# and FLAG of every frame

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model runner.tcl]

if {$argc != 5} {
    puts stderr "usage: recording.tcl MODEL.vvp PARAMS INPUT far|near LOG"
    exit 2
}
lassign $argv vvp params input range log
if {$range ni {far near}} {
    puts stderr "recording: range $range is neither far nor near"
    exit 1
}
if {[catch {
    set frames [runner::frames_in $input]
    if {$frames < 1} {
        error "$input is shorter than two frames"
    }
    set rows [runner::simulate $vvp $params $input [expr {$range eq "far"}] {9 0 8} $frames $log]
} message]} {
    puts stderr "recording: $message"
    exit 1
}

puts [format "%-6s %10s %10s %5s" frame "E (mV)" "NL (mV)" FLAG]
set k 0
set flags 0
foreach row $rows {
    lassign $row e nl flag
    puts [format "%-6s %10.3f %10.3f %5s" [expr {$k ? $k : "INIT"}] [expr {$e * 1e3}] [expr {$nl * 1e3}] [expr {$k ? $flag : "-"}]]
    if {$k} {
        incr flags $flag
    }
    incr k
}
puts "flagged frames = $flags of $frames"
