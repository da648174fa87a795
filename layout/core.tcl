# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/core.mag, core.gds and drc.txt

set out build/layout
file mkdir $out/cells
drc off
snap internal

# floorplan, um
set px 12.0
set py 9.6
set ncols 72
set track 0.5
set shield_pitch 1.0

# drawing primitives
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# one cut with its landing on the metal below and above
proc via {cut cut_half lower lower_size upper upper_size x y} {
    centred $lower $x $y {*}$lower_size
    centred $upper $x $y {*}$upper_size
    centred $cut $x $y $cut_half $cut_half
}

interp alias {} via1 {} via via1 0.1 m1 {0.15 0.105} m2 {0.1 0.15}
interp alias {} via2 {} via via2 0.1 m2 {0.1 0.15} m3 {0.15 0.1}
interp alias {} via3 {} via via3 0.1 m3 {0.15 0.1} m4 {0.1 0.15}
interp alias {} via4 {} via via4 0.1 m4 {0.1 0.15} m5 {0.2 0.2}

# TopVia1 from a metal5 island up to TopMetal1
interp alias {} via5 {} via via5 0.31 m5 {0.31 0.31} m6 {0.82 0.82}

# kit generator cells, read back for their terminals
proc read_cell {name} {
    set scale 0.005
    set fd [open $::out/cells/$name.mag]
    set layer ""
    set info [dict create]
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            foreach key [list $layer all] {
                set box [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
                if {[dict exists $info box_$key]} {
                    lassign [dict get $info box_$key] a b c d
                    set box [list [expr {min($a, [lindex $box 0])}] [expr {min($b, [lindex $box 1])}] \
                        [expr {max($c, [lindex $box 2])}] [expr {max($d, [lindex $box 3])}]]
                }
                dict set info box_$key $box
            }
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y text]} {
            dict set info pin_$text [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    close $fd
    return $info
}

proc make_cell {device args} {
    set key "$device $args"
    if {[info exists ::cells($key)]} {
        return $::cells($key)
    }
    set name [magic::gencell_makecell sg13g2::$device {*}$args]
    load $name
    set here [pwd]
    cd $::out/cells
    save $name
    cd $here
    load core
    set ::cells($key) [list $name [read_cell $name]]
    return $::cells($key)
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# netlist of the core as drawn; std cells are drawn as their kit transistors
set devices {}
proc mos {type name d g s b w l} {
    lappend ::devices [list $type $name $d $g $s $b $w $l]
}
proc nmos {name d g s w l} { mos n $name $d $g $s VSS $w $l }
proc pmos {name d g s b w l} { mos p $name $d $g $s $b $w $l }
proc inv {name a y} {
    nmos ${name}_n $y $a VSS 0.74 0.13
    pmos ${name}_p $y $a VDD VDD 1.12 0.13
}
proc nor2 {name a b y} {
    nmos ${name}_n0 $y $a VSS 0.74 0.13
    nmos ${name}_n1 $y $b VSS 0.74 0.13
    pmos ${name}_p0 ${name}_net1 $a VDD VDD 1.12 0.13
    pmos ${name}_p1 $y $b ${name}_net1 VDD 1.12 0.13
}
proc nand2 {name a b y} {
    pmos ${name}_p1 $y $b VDD VDD 1.12 0.13
    pmos ${name}_p0 $y $a VDD VDD 1.12 0.13
    nmos ${name}_n1 ${name}_net1 $b VSS 0.74 0.13
    nmos ${name}_n0 $y $a ${name}_net1 0.74 0.13
}
proc pass {name d g s} { nmos $name $d $g $s 0.15 0.13 }

# other kit cells, drawn from the kit's own transistor netlist
proc kit_cell {cell name args} {
    if {![info exists ::kit_ports]} {
        set fh [open $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl]
        foreach line [split [read $fh] \n] {
            if {[string match {.SUBCKT *} $line]} {
                set current [lindex $line 1]
                dict set ::kit_ports $current [lrange $line 2 end]
            } elseif {[string match {M*} $line]} {
                dict lappend ::kit_devices $current $line
            }
        }
        close $fh
    }
    set ports [dict get $::kit_ports sg13g2_$cell]
    set body [dict get $::kit_devices sg13g2_$cell]
    set map {VDD VDD VSS VSS}
    foreach port [lrange $ports 0 end-2] net $args { lappend map $port $net }
    foreach line $body {
        if {![regexp {^M(\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(n|p)mos .* w=([0-9.]+)(u|n) l=([0-9.]+)(u|n)} $line \
                -> device d g s b type w wu l lu]} continue
        set nets {}
        foreach net [list $d $g $s $b] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "${name}_[string tolower $net]"}]
        }
        set w [expr {$wu eq "n" ? $w / 1000.0 : $w}]
        set l [expr {$lu eq "n" ? $l / 1000.0 : $l}]
        mos $type ${name}_[string tolower $device] {*}$nets $w $l
    }
}
# share-path gate driver: on falls only once release is high
proc share_driver {name in on} {
    inv xinv_$name $in ${name}b
    pmos xdrv_${name}_p $on ${name}b nlhi nlhi 0.15 0.13
    nmos xdrv_${name}_n $on ${name}b ${name}_low 0.15 0.13
    nmos xdrv_${name}_r ${name}_low release VSS 0.15 0.13
}
proc driver {name out in rail} {
    pmos ${name}_p $out $in $rail $rail 0.15 0.13
    nmos ${name}_n $out $in VSS 0.15 0.13
}
proc section {name} { lappend ::devices [list section $name] }

# unit switches under the array row of the field, one column each
section field
set pattern {1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1}
set next(1) 0
set next(2) 0
set unit_of {}
foreach array $pattern {
    set k $next($array)
    incr next($array)
    lappend unit_of "$array $k"
    set u u${array}_$k
    nmos xsa${array}_${k}_n $u samp_on e 0.15 0.13
    pmos xsa${array}_${k}_p $u sampoff e e 0.15 0.13
    nmos xse${array}_$k $u sel${array}_${k}_on c$array 0.2 0.13
}

# select drivers, array 1 left of the field and array 2 right of it
foreach array {1 2} {
    section [expr {$array == 1 ? "left" : "right"}]
    for {set k 0} {$k < 10} {incr k} {
        share_driver sel${array}_$k sel${array}_$k sel${array}_${k}_on
    }
}

# share switches in row B beside the arrays, so that c1, c2 and nlbus stay off row A
section left
pass xhold1 c1 hold1_on nlh
nmos xbranch1_dummy c1 sh1_off c1 0.3 0.13
nmos xbranch1 c1 sh1_on nlbus 0.3 0.13
pass xlink nl link_on nlbus
pass xlink_init nl nlinit_on nlbus
pass xbus_hold nlbus bus_on nlh
pass xbranch_init imid nlinit_on nlbus
nmos xbranch2 c2 sh2_on nlbus 0.3 0.13
nmos xbranch2_dummy c2 sh2_off c2 0.3 0.13
pass xhold2 c2 hold2_on nlh

# nl buffer, next to the share switches so that nl stays a short net
set b xbuf
pmos ${b}_m1 ib ib VDD VDD 1 4
pmos ${b}_m2 ${b}_tail ib VDD VDD 1 4
pmos ${b}_m3 ${b}_tail ib VDD VDD 1 4
pmos ${b}_m4 ${b}_mirror nl ${b}_tail ${b}_tail 0.3 1
pmos ${b}_m5 nlh nlh ${b}_tail ${b}_tail 0.3 1
nmos ${b}_m6 ${b}_mirror ${b}_mirror VSS 0.5 16
nmos ${b}_m7 nlh ${b}_mirror VSS 0.5 16

# row A from the left: levels, sampling, share drivers, C_r2 groups, latch
section bottom

# gate levels
foreach {name level_in level_out} {xlevel_e1 e emid xlevel_e2 emid ehi xlevel_nl nlh nlon xlevel_nl2 nlon nlhi} {
    pmos ${name}_m1 $level_out ib VDD VDD 0.3 4
    pmos ${name}_m2 VSS $level_in $level_out VDD 0.15 4
}

# sampling drivers and S
inv xinv_samp samp sampb
driver xdrv_samp sampoff samp ehi
driver xdrv_sampon samp_on sampb ehi
pass xs_n e samp_on sbus
pmos xs_p e sampoff sbus e 0.15 0.13

# share drivers
nor2 xnor_share sh1 sh2 nshare
kit_cell dlygate4sd3_1 xdly_release release nshare
foreach array {1 2} {
    kit_cell a21oi_1 xaoi_hold$array hold${array}b nshare release hold$array
    driver xdrv_hold$array hold${array}_on hold${array}b nlon
    share_driver sh$array sh$array sh${array}_on
    driver xdrv_shd$array sh${array}_off sh${array}_on nlhi
}
kit_cell or2_1 xor_link linkb nshare release
driver xdrv_link link_on linkb nlhi
inv xinv_nlinit nlinit nlinitb
driver xdrv_nlinit nlinit_on nlinitb ehi
kit_cell nand3_1 xnand_bus busb nshare release nlinitb
driver xdrv_bus bus_on busb nlon
pass xbranch_init_b sbus nlinit_on imid
pass xinit_mid imid nlinitb e

# C_r2 groups
for {set group 0} {$group < 5} {incr group} {
    inv xinv_r2sh$group r2sh$group r2sh${group}b
    driver xdrv_r2sh$group r2sh${group}_on r2sh${group}b ehi
    pass xr2rst$group r2_$group cr2rst vref
    pass xr2sh${group}_a r2_$group r2sh${group}_on r2mid$group
    pass xr2sh${group}_b r2mid$group r2sh${group}_on sbus
    pass xr2mid$group r2mid$group r2sh${group}b e
}

# latch, its two halves mirrored about the tail source m1
section latch
set x xlatch
inv ${x}_x2 flen ${x}_flenb
pmos ${x}_m1 ${x}_source ib VDD VDD 10 4
pmos ${x}_m16 ${x}_tail ${x}_reset ${x}_source VDD 1 0.13
pmos ${x}_m2 ${x}_pa sbus ${x}_tail ${x}_tail 1.4 1.4
pmos ${x}_m3 ${x}_qa nlh ${x}_tail ${x}_tail 1.4 1.4
pmos ${x}_m4 ${x}_outm ${x}_outp ${x}_p VDD 1 0.5
pmos ${x}_m5 ${x}_outp ${x}_outm ${x}_q VDD 1 0.5
nmos ${x}_m6 ${x}_outm ${x}_outp VSS 2 0.13
nmos ${x}_m7 ${x}_outp ${x}_outm VSS 2 0.13
nmos ${x}_m17 ${x}_tail ${x}_reset vref 0.3 0.13
nmos ${x}_m8 ${x}_p ${x}_reset VSS 0.3 0.13
nmos ${x}_m9 ${x}_q ${x}_reset VSS 0.3 0.13
nmos ${x}_m10 ${x}_outm ${x}_reset VSS 0.3 0.13
nmos ${x}_m11 ${x}_outp ${x}_reset VSS 0.3 0.13
pmos ${x}_m12 ${x}_floor ${x}_flenb ${x}_tail VDD 0.5 0.13
pmos ${x}_m13 ${x}_p nlh ${x}_floor ${x}_tail 0.22 1.4
pmos ${x}_m14 ${x}_dummy VDD ${x}_tail VDD 0.5 0.13
pmos ${x}_m15 ${x}_q nlh ${x}_dummy ${x}_tail 0.22 1.4
nor2 ${x}_x3 ${x}_outm ${x}_cmpb cmp
nor2 ${x}_x4 ${x}_outp cmp ${x}_cmpb
pmos ${x}_m22 ${x}_pending lclk VDD VDD 0.15 1
nmos ${x}_m23 ${x}_pending ${x}_outp ${x}_agreep 0.3 0.13
nmos ${x}_m24 ${x}_agreep cmp VSS 0.3 0.13
nmos ${x}_m25 ${x}_pending ${x}_outm ${x}_agreem 0.3 0.13
nmos ${x}_m26 ${x}_agreem ${x}_cmpb VSS 0.3 0.13
nand2 ${x}_x5 lclk ${x}_pending ${x}_runb
inv ${x}_x6 ${x}_runb ${x}_run
pmos ${x}_m18 ${x}_reset VSS ${x}_pullup VDD 0.15 10
pmos ${x}_m19 ${x}_pullup ${x}_run VDD VDD 0.15 0.13
nmos ${x}_m20 ${x}_pulldown ${x}_run VSS 0.15 0.13
nmos ${x}_m21 ${x}_reset VDD ${x}_pulldown 0.15 10
pmos ${x}_m27 ${x}_p ${x}_reset ${x}_pa ${x}_tail 2 0.13
pmos ${x}_m28 ${x}_q ${x}_reset ${x}_qa ${x}_tail 2 0.13

# leaf capacitors beside the field: name, top plate net, size
set extra_caps [list \
    [list xbuf_c1 nlh 16.3] \
    [list xlevel_e1_c1 emid 8.2] \
    [list xlevel_e2_c1 ehi 8.2] \
    [list xlevel_nl_c1 nlon 8.2] \
    [list xlevel_nl2_c1 nlhi 8.2] \
    [list xlatch_c1 xlatch_pending 5] \
    [list xcnlon_0 nlon 57.7] \
    [list xcnlon_1 nlon 57.7] \
    [list xcnlhi_0 nlhi 57.7] \
    [list xcnlhi_1 nlhi 57.7] \
    [list xcehi_0 ehi 57.7]]

# generator cells and pin offsets of every device
# row A lies below the channel with its pins on top, row B above it with its pins below.
# row A pins sit on whole microns and row B pins on half microns, so the metal2 stubs of the
# two rows never meet.
proc device_cell {type w l row} {
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    if {$row eq "A"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    return [make_cell $device w $w l $l {*}$contacts viasrc 0 viadrn 0 viagate 0]
}

proc slot {type w l row} {
    lassign [device_cell $type $w $l $row] name info
    set xc [lindex [dict get $info pin_S] 0]
    set reach [expr {int(ceil($xc + 0.55))}]
    if {$type eq "n"} {
        return [list $name $info $reach [expr {-$reach - 0.5}] [expr {$reach + 0.5}]]
    }
    return [list $name $info $reach [expr {-$reach - 0.5}] [expr {$reach + 2.5}]]
}

load core
cellname create core
load core
box values 0 0 0 0

set pins {}
set taps {A {} B {}}
set edges {A {} B {}}

# one device: instance, jogs from source and drain to their pins, body tie, pins
proc draw_device {device row x y {side 1}} {
    lassign $device type name d g s b w l
    lassign [slot $type $w $l $row] cell info reach
    set dir [expr {$row eq "A" ? 1 : -1}]
    place $cell $x $y
    lassign [dict get $info box_all] bx1 by1 bx2 by2
    set diff [dict get $info box_[expr {$type eq "n" ? "ndiff" : "pdiff"}]]
    set jog [expr {$dir > 0 ? $y + [lindex $diff 1] - 0.45 : $y + [lindex $diff 3] + 0.45}]
    dict lappend ::edges $row [expr {$jog - $dir * 0.6}]
    foreach {term net sign} [list D $d -1 S $s 1] {
        lassign [dict get $info pin_$term] px py
        set cx [expr {$x + $px}]
        set cy [expr {$y + $py}]
        set pin [expr {$x + $sign * $reach}]
        rect m1 [expr {$cx - 0.1}] [expr {min($cy, $jog) - 0.1}] [expr {$cx + 0.1}] [expr {max($cy, $jog) + 0.1}]
        rect m1 [expr {min($cx, $pin) - 0.1}] [expr {$jog - 0.1}] [expr {max($cx, $pin) + 0.1}] [expr {$jog + 0.1}]
        via1 $pin $jog
        lappend ::pins [list $net $pin $jog $row]
    }
    lassign [dict get $info pin_G] px py
    set gy [expr {$y + $py + $dir * 0.15}]
    rect m1 [expr {$x + $px - 0.15}] [expr {min($y + $py - 0.08, $gy - 0.105)}] [expr {$x + $px + 0.15}] [expr {max($y + $py + 0.08, $gy + 0.105)}]
    via1 [expr {$x + $px}] $gy
    lappend ::pins [list $g [expr {$x + $px}] $gy $row]
    set yc [expr {$y + [lindex [dict get $info pin_D] 1]}]
    if {$type eq "n"} {
        set ty [expr {$jog - $dir * 0.55}]
        rect psd [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
        rect psc [expr {$x - 0.08}] [expr {$ty - 0.08}] [expr {$x + 0.08}] [expr {$ty + 0.08}]
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        dict lappend ::taps $row [list $x $ty]
    } else {
        set tx [expr {$x + $side * ($reach + 1)}]
        lassign [dict get $info box_nwell] nx1 ny1 nx2 ny2
        rect nwell [expr {min($x + $nx1, $tx - 0.5)}] [expr {min($y + $ny1, $yc - 0.5)}] [expr {max($x + $nx2, $tx + 0.5)}] [expr {max($y + $ny2, $yc + 0.5)}]
        rect nsd [expr {$tx - 0.25}] [expr {$yc - 0.25}] [expr {$tx + 0.25}] [expr {$yc + 0.25}]
        rect nsc [expr {$tx - 0.08}] [expr {$yc - 0.08}] [expr {$tx + 0.08}] [expr {$yc + 0.08}]
        rect m1 [expr {$tx - 0.2}] [expr {$yc - 0.15}] [expr {$tx + 0.2}] [expr {$yc + 0.15}]
        via1 $tx $yc
        lappend ::pins [list $b $tx $yc $row]
    }
}

# field: columns 0 and 71 and row 5 are dummies, C_NL takes rows 1 to 4 of columns 1 to 25
# and 46 to 70, the arrays take row 1 of the middle twenty columns and C_r1 and C_r2 rows 2
# and 3 in pairs about the centre
proc column_x {j} { return [expr {$j * $::px + $::px / 2.0}] }
set middle 26
set ratio_pairs {r2_4 sbus r2_4 r2_3 r2_4 r2_2 r2_4 r2_3 sbus r2_0 r2_1 sbus r2_3 r2_4 r2_2 r2_4 r2_3 r2_4 sbus r2_4}
proc unit_net {j i} {
    set c [expr {$j - $::middle}]
    if {$j == 0 || $j == $::ncols - 1 || $i == 5} { return "" }
    if {$c < 0 || $c >= 20} { return nl }
    switch $i {
        1 { lassign [lindex $::unit_of $c] array k; return u${array}_$k }
        2 { return [lindex $::ratio_pairs $c] }
        3 {
            set net [lindex $::ratio_pairs [expr {19 - $c}]]
            return [expr {$net eq "r2_0" ? "" : $net}]
        }
        default { return "" }
    }
}
# each row of a column drops to the channel on its own metal4 line
set drop_offset {0 -1.0 1.5 -2.5 1.5 0}
set nl_drops {25}

# placement along the rows
foreach part {field left right bottom latch} { set parts($part) {} }
set part ""
foreach device $devices {
    if {[lindex $device 0] eq "section"} {
        set part [lindex $device 1]
        continue
    }
    lappend parts($part) $device
}

set placed {}
set c 0
foreach {d0 d1 d2} $parts(field) {
    set xcol [column_x [expr {$middle + $c}]]
    lappend placed [list $d0 B [expr {$xcol - 4.5}]] [list $d1 B [expr {$xcol - 1.5}]] [list $d2 B [expr {$xcol + 3.5}]]
    incr c
}

set field_right [expr {$ncols * $px}]
set caps_right [expr {$field_right + 2.0}]
foreach cap $extra_caps {
    set caps_right [expr {$caps_right + [lindex $cap 2] + 1.2 + 2.0}]
}
set regions(bottom) [list A 1.5 $caps_right]
set regions(left) [list B 3.0 [expr {[column_x $middle] - 6.0}]]
set regions(right) [list B [expr {[column_x [expr {$middle + 19}]] + 6.0}] $caps_right]
foreach part {left right bottom} {
    lassign $regions($part) row cursor limit
    foreach device $parts($part) {
        lassign $device type name d g s b w l
        lassign [slot $type $w $l $row] cell info reach left right
        set x [expr {$cursor - $left}]
        if {$x + $right > $limit} { error "row $part is full at $name" }
        lappend placed [list $device $row $x]
        set cursor [expr {$x + $right}]
    }
}

# the latch sits where row B is empty, so no stub of row B runs half a micron from its nodes.
set cursor [expr {max($cursor, ceil([lindex $regions(right) 1] + 161.0) + 0.5)}]
set sides {}
set mirrored {{x3_p1 x4_p1} {x3_p0 x4_p0} {x3_n1 x4_n1} {x3_n0 x4_n0} {m24 m26} {m23 m25}
    {m12 m14} {m13 m15} {m8 m9} {m10 m11} {m6 m7} {m4 m5} {m27 m28} {m2 m3}}
foreach device $parts(latch) { set latch([string range [lindex $device 1] 7 end]) $device }
foreach pair $mirrored {
    lassign [set latch([lindex $pair 0])] type name d g s b w l
    lassign [slot $type $w $l A] cell info reach left right
    set half [expr {max(-$left, $right)}]
    set x [expr {$cursor + $half}]
    lappend placed [list $latch([lindex $pair 0]) A $x]
    lappend sides $x
    set cursor [expr {$x + $half}]
}
set axis [expr {$cursor + 5.5}]
lappend placed [list $latch(m1) A $axis]
foreach pair $mirrored x $sides {
    lassign $latch([lindex $pair 1]) type name d g s b w l
    lappend placed [list [list $type $name $s $g $d $b $w $l] A [expr {2 * $axis - $x}] -1]
}
set cursor [expr {2 * $axis - [lindex $sides 0] + 5.5}]
foreach device $parts(latch) {
    set key [string range [lindex $device 1] 7 end]
    if {$key eq "m1" || $key in [concat {*}$mirrored]} continue
    lassign $device type name d g s b w l
    lassign [slot $type $w $l A] cell info reach left right
    set x [expr {$cursor - $left}]
    lappend placed [list $device A $x]
    set cursor [expr {$x + $right}]
}

# channel tracks: every net runs on one metal3 track between its outermost pins, and a net
# with pins in one row only takes the tracks next to that row
set xpins {}
foreach item $placed {
    lassign $item device row x tapside
    if {$tapside eq ""} { set tapside 1 }
    lassign $device type name d g s b w l
    lassign [slot $type $w $l $row] cell info reach
    lappend xpins [list $d [expr {$x - $reach}] $row] [list $s [expr {$x + $reach}] $row] \
        [list $g [expr {$x + [lindex [dict get $info pin_G] 0]}] $row]
    if {$type eq "p"} { lappend xpins [list $b [expr {$x + $tapside * ($reach + 1)}] $row] }
}
set drops {}
for {set j 0} {$j < $ncols} {incr j} {
    for {set i 1} {$i <= 4} {incr i} {
        set net [unit_net $j $i]
        if {$net eq "" || ($net eq "nl" && !($i == 1 && $j in $nl_drops))} continue
        lappend drops [list $net [expr {[column_x $j] + [lindex $drop_offset $i]}] $i $j]
    }
}
set capx [expr {$field_right + 2.0}]
set capdrops {}
foreach cap $extra_caps {
    lassign $cap name net size
    set half [expr {$size / 2.0 + 0.6}]
    set xc [expr {$capx + $half}]
    lappend capdrops [list $net $xc $size $name] [list VSS [expr {$xc - $half + 0.3}] $size $name]
    set capx [expr {$capx + 2 * $half + 2.0}]
}
set ties [list [list VSS 1.0 A] [list VSS 0.5 B] [list VSS [expr {[column_x 0] - 2.96}] B]]
foreach item [concat $drops $capdrops] {
    if {[regexp {^u[12]_} [lindex $item 0]]} continue
    lappend xpins [list {*}[lrange $item 0 1] B]
}
lappend xpins {*}$ties

foreach item $xpins {
    lassign $item net x row
    if {[regexp {^u[12]_} $net]} continue
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
        set side($net) $row
    } else {
        lassign $span($net) a z
        set span($net) [list [expr {min($a, $x)}] [expr {max($z, $x)}]]
        if {$side($net) ne $row} { set side($net) M }
    }
}
# held and shared nodes run in a block of their own next to row A, where most of their pins
# are, each track between two metal3 shields on VSS: unshielded, sbus and samp_on coupled by
# some 50 fF over the channel.
set held {sbus imid}
set t_order {xbuf_mirror xbuf_tail nl nlh nlbus c2 c1}
foreach net [array names span] {
    if {$net in $held || [regexp {^(r2_|r2mid|xlatch_(p|q|pa|qa|outp|outm|tail|floor|dummy|source)$)} $net]} { set side($net) S }
    if {$net in $t_order} { set side($net) T }
}
set order [lsort -command {apply {{a b} {
    expr {[lindex $::span($a) 0] < [lindex $::span($b) 0] ? -1 : 1}}}} [array names span]]
# the two halves of the latch share their lanes, one net each side of the axis, and outp and
# outm take neighbouring lanes, so that both sides see the same shields and crossings; the
# stubs of outp run on past their track to outm's, as far as those of outm.
set lanes {{xlatch_outp} {xlatch_outm} {xlatch_p xlatch_q} {xlatch_pa xlatch_qa} {xlatch_floor xlatch_dummy}}
# the common nodes take the tracks next to row B: every gate stub of a row B device passes the
# tracks below its own, and a branch dummy's gate stub runs between its two c1 stubs
foreach class {A M B S T} {
    if {$class eq "T"} {
        set t 0
        foreach net $t_order { set tracknum($net) $t; incr t }
        set count(T) [llength $t_order]
        continue
    }
    set ends {}
    if {$class eq "S"} {
        foreach lane $lanes {
            foreach net $lane { set tracknum($net) [llength $ends] }
            lappend ends 1e9
        }
    }
    foreach net $order {
        if {$side($net) ne $class || [lsearch [concat {*}$lanes] $net] >= 0} continue
        lassign $span($net) a z
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $a - 1.0} { incr t }
        if {$t == [llength $ends]} { lappend ends $z } else { lset ends $t $z }
        set tracknum($net) $t
    }
    set count($class) [llength $ends]
}
# a second shielded block, next to row B, holds the nets of the share switches and the buffer
set shield_top [expr {2 * $count(S)}]
set upper [expr {$shield_top + 1 + $count(A) + $count(M) + $count(B)}]
foreach net [array names span] {
    switch $side($net) {
        A { incr tracknum($net) [expr {$shield_top + 1}] }
        M { incr tracknum($net) [expr {$shield_top + 1 + $count(A)}] }
        B { incr tracknum($net) [expr {$shield_top + 1 + $count(A) + $count(M)}] }
        S { set tracknum($net) [expr {2 * $tracknum($net) + 1}] }
        T { set tracknum($net) [expr {$upper + 2 * $tracknum($net) + 1}] }
    }
}
set ntracks [expr {$upper + 2 * $count(T) + 1}]
foreach block {S T} {
    set shield_span($block) {}
    foreach net [array names span] {
        if {$side($net) ne $block} continue
        lassign $span($net) a z
        if {$shield_span($block) eq ""} { set shield_span($block) [list $a $z] }
        lassign $shield_span($block) sa sz
        set shield_span($block) [list [expr {min($a, $sa)}] [expr {max($z, $sz)}]]
    }
}
puts "[llength $placed] devices, [array size span] nets, $ntracks tracks"

# rows and channel
set channel 1.0
proc level_y {t} {
    set top $::shield_top
    set upper $::upper
    if {$t <= $top} { return [expr {$::channel + 0.3 + $t * $::shield_pitch}] }
    set y [expr {$::channel + 0.3 + $top * $::shield_pitch}]
    if {$t <= $upper} { return [expr {$y + ($t - $top) * $::track}] }
    return [expr {$y + ($upper - $top) * $::track + ($t - $upper) * $::shield_pitch}]
}
proc track_y {net} { return [level_y $::tracknum($net)] }
set rowb [expr {[level_y [expr {$ntracks - 1}]] + 0.9}]
set top_b $rowb
foreach item $placed {
    lassign $item device row x tapside
    lassign $device type name d g s b w l
    lassign [slot $type $w $l $row] cell info
    lassign [dict get $info box_all] bx1 by1 bx2 by2
    if {$row eq "A"} {
        draw_device $device A $x [expr {-$by2}] [expr {$tapside eq "" ? 1 : $tapside}]
    } else {
        set y [expr {$rowb - $by1}]
        draw_device $device B $x $y
        set top_b [expr {max($top_b, $y + $by2)}]
    }
}

# substrate rails under row A and over row B
foreach row {A B} {
    set ys [concat [lmap tap [dict get $taps $row] {lindex $tap 1}] [dict get $edges $row]]
    if {$row eq "A"} {
        set rail [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    } else {
        set rail [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
        set top_b [expr {max($top_b, $rail + 0.2)}]
    }
    set rail_y($row) $rail
    rect m1 0 [expr {$rail - 0.2}] $caps_right [expr {$rail + 0.2}]
    foreach tap [dict get $taps $row] {
        lassign $tap tx ty
        rect m1 [expr {$tx - 0.13}] [expr {min($ty, $rail)}] [expr {$tx + 0.13}] [expr {max($ty, $rail)}]
    }
}
via1 1.0 $rail_y(A)
lappend pins [list VSS 1.0 $rail_y(A) A]
via1 0.5 $rail_y(B)
lappend pins [list VSS 0.5 $rail_y(B) B]

# unit field
lassign [make_cell cap_cmim w 5.72 l 5.72] unit
# C_NL: ten plates, each of twenty units' capacitance (25.77 um square: the same area and
# sidewall sum as twenty 5.72 um units at the kit's CJ and CJSW), five in each half, each
# over rows 1 to 3 of five columns. Two hundred units in parallel, each with the kit's
# 55 mOhm plate resistor, lose charge to ngspice's round-off at about 1 mV/ms on the held
# NL; ten plates hold it to a few uV per frame (doc/failures/layout-nl-hold-drift.md).
set plate 25.77
lassign [make_cell cap_cmim w $plate l $plate] plate_cell
set row1 [expr {$top_b + 6.0}]
proc row_y {i} { return [expr {$::row1 + ($i - 1) * $::py}] }
for {set i 1} {$i <= 5} {incr i} {
    set y [row_y $i]
    rect m5 [expr {[column_x 0] - 3.46}] [expr {$y - 3.46}] [expr {[column_x [expr {$ncols - 1}]] + 3.46}] [expr {$y + 3.46}]
}
foreach j [list 0 [expr {$ncols - 1}]] {
    set x [column_x $j]
    set edge [expr {$j == 0 ? $x - 3.46 : $x + 2.46}]
    rect m5 $edge [expr {[row_y 1] - 3.46}] [expr {$edge + 1.0}] [expr {[row_y 5] + 3.46}]
}
for {set j 0} {$j < $ncols} {incr j} {
    set x [column_x $j]
    for {set i 1} {$i <= 5} {incr i} {
        set y [row_y $i]
        set net [unit_net $j $i]
        set island_x [expr {$x + [lindex $drop_offset $i]}]
        set island_y [expr {$y - 4.37}]
        if {$net eq "nl"} {
            # C_NL is drawn as plates below; its drop reaches the nearest plate over row 1
            if {!($i == 1 && $j in $nl_drops)} continue
            set plate_edge [expr {[column_x [expr {$j - 2}]] + $plate / 2.0 - 1.0}]
            rect m6 $plate_edge [expr {$y - 0.82}] [expr {$island_x + 0.82}] [expr {$y + 0.82}]
            rect m6 [expr {$island_x - 0.82}] [expr {$y - 2.0}] [expr {$island_x + 0.82}] [expr {$y + 0.82}]
        } else {
            place $unit $x $y
        }
        set tab_x [expr {max($x - 1.84, min($x + 1.84, $island_x))}]
        rect m6 [expr {$tab_x - 0.82}] [expr {$island_y - 0.82}] [expr {$tab_x + 0.82}] [expr {$y - 2.0}]
        via5 $tab_x $island_y
        if {$net eq ""} {
            rect m5 [expr {$tab_x - 0.31}] $island_y [expr {$tab_x + 0.31}] [expr {$y - 3.0}]
        } else {
            rect m5 [expr {min($tab_x, $island_x) - 0.31}] [expr {$island_y - 0.31}] [expr {max($tab_x, $island_x) + 0.31}] [expr {$island_y + 0.31}]
            via4 $island_x $island_y
        }
    }
}
set plate_y [expr {[row_y 1] - 2.86 + $plate / 2.0}]
set plate_first {1 6 11 16 21 46 51 56 61 66}
foreach first $plate_first {
    set x [column_x [expr {$first + 2}]]
    place $plate_cell $x $plate_y
    if {$first + 5 in $plate_first} {
        rect m6 [expr {$x + $plate / 2.0 - 1.0}] [expr {$plate_y - 0.82}] [expr {[column_x [expr {$first + 7}]] - $plate / 2.0 + 1.0}] [expr {$plate_y + 0.82}]
    }
}
# the right half of C_NL joins the left on TopMetal2 over the dummy row, so nl drops to the
# channel once, beside the share switches.
set bridge [list [column_x [expr {$middle - 3}]] [column_x [expr {$middle + 22}]]]
foreach x $bridge {
    set y [row_y 4]
    rect m6 [expr {$x - 0.82}] $plate_y [expr {$x + 0.82}] $y
    rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {[row_y 5] + 1.0}]
}
rect m7 [expr {[lindex $bridge 0] - 1.0}] [expr {[row_y 5] - 1.0}] [expr {[lindex $bridge 1] + 1.0}] [expr {[row_y 5] + 1.0}]

set field_vss_x [expr {[column_x 0] - 2.96}]
set field_vss_y [expr {[row_y 1] - 4.06}]
rect m5 [expr {$field_vss_x - 0.5}] [expr {$field_vss_y - 0.3}] [expr {$field_vss_x + 0.5}] [expr {[row_y 1] - 3.0}]
via4 $field_vss_x $field_vss_y

# capacitors of the buffer, the gate levels and the latch, beside the field
set bottom [expr {[row_y 1] - 3.46}]
foreach item $capdrops {
    lassign $item net x size name
    if {$net eq "VSS"} continue
    lassign [make_cell cap_cmim w $size l $size] cell
    set y [expr {$bottom + $size / 2.0 + 0.6}]
    place $cell $x $y
    set cap_y($name) $y
    set island_y [expr {$bottom - 0.91}]
    rect m6 [expr {$x - 0.82}] [expr {$island_y - 0.82}] [expr {$x + 0.82}] [expr {$y}]
    via5 $x $island_y
    via4 $x $island_y
    set cap_island($name) $island_y
}

# metal4 drops from the field to the channel
set vertical {}
foreach item $drops {
    lassign $item net x i
    lappend vertical [list $net $x [expr {[row_y $i] - 4.37}]]
}
foreach item $capdrops {
    lassign $item net x size name
    if {$net eq "VSS"} {
        set y [expr {$bottom - 0.6}]
        rect m5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$bottom + 0.3}]
        via4 $x $y
        lappend vertical [list VSS $x $y]
    } else {
        lappend vertical [list $net $x $cap_island($name)]
    }
}
lappend vertical [list VSS $field_vss_x $field_vss_y]
# a unit node never enters the channel: its three switch pins and its drop meet on a metal3
# strap just over row B.
set strap_y [expr {$top_b - 0.3}]
foreach item $vertical {
    lassign $item net x y
    if {[regexp {^u[12]_} $net]} {
        set ty $strap_y
    } else {
        set ty [track_y $net]
    }
    rect m4 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
    via3 $x $ty
}

# metal2 stubs from the rows and the metal3 tracks
foreach item $pins {
    lassign $item net x y
    if {[regexp {^u[12]_} $net]} {
        lappend strap($net) $x
        set ty $strap_y
    } else {
        set ty [track_y $net]
    }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    via2 $x $ty
    if {$net eq "xlatch_outp"} {
        rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] [expr {[track_y xlatch_outm] + 0.15}]
    }
}
foreach item $drops {
    lassign $item net x
    if {![regexp {^u[12]_} $net]} continue
    set xs [concat $strap($net) $x]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$strap_y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$strap_y + 0.1}]
    box values ${x}um ${strap_y}um ${x}um ${strap_y}um
    label $net c m3
}
set ports {e vref ib samp nlinit cr2rst r2sh0 r2sh1 r2sh2 r2sh3 r2sh4
    sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9
    sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9
    sh1 sh2 hold1 hold2 lclk flen cmp VDD VSS}
foreach net [array names span] {
    lassign $span($net) a z
    set ty [track_y $net]
    rect m3 [expr {$a - 0.15}] [expr {$ty - 0.1}] [expr {$z + 0.15}] [expr {$ty + 0.1}]
    if {[string match x* $net]} continue
    box values ${a}um ${ty}um ${a}um ${ty}um
    label $net c m3
    if {$net in $ports} {
        select area label
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# shields, tied at both ends by metal4 to the VSS track
set used [lmap item $vertical {lindex $item 1}]
proc clearance {x used} {
    set gap 1e9
    foreach u $used { set gap [expr {min($gap, abs($u - $x))}] }
    return $gap
}
foreach {block base} [list S 0 T $upper] {
    lassign $shield_span($block) a z
    set a [expr {$a - 1.5}]
    set z [expr {$z + 1.5}]
    set levels {}
    for {set k 0} {$k <= $count($block)} {incr k} { lappend levels [level_y [expr {$base + 2 * $k}]] }
    set straps {}
    foreach x [list $a $z] {
        while {[clearance $x $used] < 0.6} { set x [expr {$x + 1.0}] }
        lappend straps $x
    }
    foreach ty $levels {
        rect m3 [expr {min($a, [lindex $straps 0]) - 0.6}] [expr {$ty - 0.1}] [expr {max($z, [lindex $straps 1]) + 0.6}] [expr {$ty + 0.1}]
    }
    foreach x $straps {
        set ys [concat $levels [track_y VSS]]
        rect m4 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
        foreach ty $ys { via3 $x $ty }
    }
}

# outputs
select top cell
puts "core bbox [box values]"
set here [pwd]
cd $out
save core
gds write core.gds
cd $here
drc on
drc check
drc catchup
set errors [drc list count total]
set fd [open $out/drc.txt w]
puts $fd "magic drc errors: $errors"
foreach {why boxes} [drc listall why] {
    puts $fd "$why: [llength $boxes]"
    foreach b [lrange $boxes 0 4] { puts $fd "    $b" }
}
close $fd
puts "magic drc errors: $errors"
quit -noprompt
