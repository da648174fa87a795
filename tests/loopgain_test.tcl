# known two-pole loops through ngspice, read back by benches/loopgain.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set reader [file join $root benches loopgain.tcl]
set work [file join $root build tests loopgain]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]
source [file join $root tests check.tcl]

# inverting gain a0, poles f1 and f2, output resistance ro into rl at the break
proc write_loop {folder name a0 f1 f2 ro rl {probe "x y"}} {
    set deck [open [file join $folder $name.sp] w]
    puts $deck "two-pole loop $name
e1 n1 0 0 x $a0
r1 n1 n2 1k
c1 n2 0 [expr {1/(2*acos(-1)*1e3*$f1)}]
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 [expr {1/(2*acos(-1)*1e3*$f2)}]
e3 n5 0 n4 0 1
ro n5 y $ro
vtian_$name $probe dc 0 ac 0
itian_$name 0 x dc 0 ac 0
rl x 0 $rl
.control
op
alter @vtian_$name\[acmag\] = 1
alter @itian_$name\[acmag\] = 0
ac dec 40 1 10meg
wrdata $name.v v(x) i(vtian_$name)
alter @vtian_$name\[acmag\] = 0
alter @itian_$name\[acmag\] = 1
ac dec 40 1 10meg
wrdata $name.i v(x) i(vtian_$name)
.endc
.end"
    close $deck
    exec ngspice -b $name.sp >& [file join $folder $name.log] << ""
}

proc analytic_pm {gain f1 f2} {
    set low 1.0
    set high 1e8
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low*$high)}]
        set magnitude [expr {$gain/sqrt((1 + ($f/$f1)**2)*(1 + ($f/$f2)**2))}]
        if {$magnitude > 1} {set low $f} else {set high $f}
    }
    expr {180 - (atan($f/$f1) + atan($f/$f2))*180/acos(-1)}
}

proc run_reader {args} {
    global reader work
    set code [catch {exec tclsh $reader {*}$args -dir $work 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

cd $work
write_loop $work wide 1000 100 30e3 1e3 3e3
write_loop $work narrow 1000 100 10e3 1e3 3e3
write_loop $work reversed 1000 100 30e3 1e3 3e3 "y x"

set gain [expr {1000*3e3/4e3}]
set wide_pm [analytic_pm $gain 100 30e3]
set narrow_pm [analytic_pm $gain 100 10e3]

# known answers
lassign [run_reader pm=wide] code output
set got [figure $output pm]
check "wide loop runs" [expr {$code == 0 && $got ne ""}] $output
check "wide loop margin [format %.2f $wide_pm] deg" [expr {$got ne "" && abs($got - $wide_pm) < 0.5}] "got $got"
lassign [run_reader pm=narrow] code output
set got [figure $output pm]
check "narrow loop margin [format %.2f $narrow_pm] deg" [expr {$got ne "" && abs($got - $narrow_pm) < 0.5}] "got $got"

# the tolerance must catch a loop gain off by 2
set doubled [analytic_pm [expr {2*$gain}] 100 30e3]
check "tolerance tighter than a factor of 2" [expr {abs($doubled - $wide_pm) > 2.0}] "[format %.2f $doubled]"

# worst of two, in both orders
foreach order {wide,narrow narrow,wide} {
    lassign [run_reader pm=$order] code output
    set got [figure $output pm]
    check "worst of $order" [expr {$got ne "" && abs($got - $narrow_pm) < 0.5}] "got $got"
}

# a reversed probe, a missing file and a garbled file must fail with no figure
lassign [run_reader pm=reversed] code output
check "reversed probe fails" [expr {$code != 0 && [figure $output pm] eq ""}] $output
lassign [run_reader pm=absent] code output
check "missing file fails" [expr {$code != 0 && [figure $output pm] eq ""}] $output
file copy -force narrow.v garbled.v
file copy -force narrow.i garbled.i
set stream [open garbled.i a]
puts $stream " 1.0e7 0.5 nan-ish 1.0e7 0.1 0.2"
close $stream
lassign [run_reader pm=garbled] code output
check "garbled file fails" [expr {$code != 0 && [figure $output pm] eq ""}] $output
lassign [run_reader pm=wide cm=absent] code output
check "one bad loop voids every figure" [expr {$code != 0 && [figure $output pm] eq ""}] $output

finish
