# biquad2 layout from the kit's device generators
# run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/biquad2.tcl

# devices of the flattened schematic: kind, size, nets
# mos: w and nf of the whole device, shared among its units; the generator takes w a finger
# res: strip width w (0.35 or 2.85) and length l, each unit a parallel strip; a is the bottom head
# mim: total area, in nx by ny units of width w; the top plate is the first terminal in lvs
# each 1: the size is that of every unit (dummies)
# idle 1: conducts only while biquad2 is off, so its rail resistance is not reported
set device {
    m1    {nfet w 320 l 0.5 nf 32 d f1 g bp s s1 b s1}
    m2    {nfet w 320 l 0.5 nf 32 d f2 g bn s s2 b s2}
    m3    {nfet w 720 l 0.5 nf 72 d t g nb s vss b vss}
    m5    {pfet w 520 l 0.5 nf 52 d f1 g pb s vdda b vdda}
    m6    {pfet w 520 l 0.5 nf 52 d f2 g pb s vdda b vdda}
    m7    {pfet w 600 l 0.15 nf 60 d gn g pc s f1 b vdda}
    m8    {pfet w 600 l 0.15 nf 60 d gp g pc s f2 b vdda}
    m9    {nfet w 900 l 0.5 nf 90 d gn g gn s ln b ln}
    m10   {nfet w 900 l 0.5 nf 90 d gp g gp s lp b lp}
    m1p   {nfet w 600 l 0.5 nf 60 d xp g gp s senp b senp}
    m1n   {nfet w 600 l 0.5 nf 60 d xn g gn s senn b senn}
    m3p   {pfet w 192 l 0.5 nf 24 d xp g pb s vdda b vdda}
    m3n   {pfet w 192 l 0.5 nf 24 d xn g pb s vdda b vdda}
    m2p   {nfet w 23 l 0.15 nf 4 d outp g hp s vss b vss}
    m2n   {nfet w 23 l 0.15 nf 4 d outn g hn s vss b vss}
    s1p   {nfet w 20 l 0.15 nf 8 d xp g en s hp b hp}
    s1n   {nfet w 20 l 0.15 nf 8 d xn g en s hn b hn}
    s3p   {nfet w 2 l 0.15 nf 1 d hp g en_b s vss b vss idle 1}
    s3n   {nfet w 2 l 0.15 nf 1 d hn g en_b s vss b vss idle 1}
    s4p   {pfet w 2 l 0.15 nf 1 d xp g en s vdda b vdda idle 1}
    s4n   {pfet w 2 l 0.15 nf 1 d xn g en s vdda b vdda idle 1}
    nd    {nfet w 10 l 0.5 nf 1 each 1 d vss g vss s vss b vss}
    dp    {nfet w 10 l 0.5 nf 1 each 1 d s1 g s1 s s1 b s1}
    dn    {nfet w 10 l 0.5 nf 1 each 1 d s2 g s2 s s2 b s2}
    rs1   {res w 2.85 l 29.5 a s1 b t}
    rs2   {res w 2.85 l 29.5 a s2 b t}
    rl1   {res w 2.85 l 29.5 a ln b vss}
    rl2   {res w 2.85 l 29.5 a lp b vss}
    rd    {res w 2.85 l 29.5 a vss b vss}
    r1p   {res w 0.35 l 10.52 a inp b ap}
    r1n   {res w 0.35 l 10.52 a inn b an}
    r2p   {res w 0.35 l 10.52 a bp b ap}
    r2n   {res w 0.35 l 10.52 a bn b an}
    c1p   {mim area 2650 w 26 nx 2 ny 2 top ap bottom outp}
    c1n   {mim area 2650 w 26 nx 2 ny 2 top an bottom outn}
    c2p   {mim area 400 w 20 nx 1 ny 1 top bp bottom vss}
    c2n   {mim area 400 w 20 nx 1 ny 1 top bn bottom vss}
    cxp   {mim area 4976 w 20 nx 5 ny 2 top xp bottom vss}
    cxn   {mim area 4976 w 20 nx 5 ny 2 top xn bottom vss}
}

# placement, bottom row first; a group is {kind units}, and a device has as many units as its name
# appears. kinds: mim (no ring), ptap (ring to vss), ntap (n-well and ring to vdda), iso (one p-well
# in deep n-well for the group, each unit's tap ring tied to its body)
set rows {
    {{mim {c1p c1n cxp cxn}}}
    {{ptap {r1p r2p r2p r1p r1p r2p r2p r1p r1p r2p r2p r1p}}
     {mim {c2p c2n}}
     {ptap {r1n r2n r2n r1n r1n r2n r2n r1n r1n r2n r2n r1n}}
     {iso {dp m1 dp}} {iso {dn m2 dn}} {iso {dn m2 dn}} {iso {dp m1 dp}}}
    {{ntap {m5 m6 m6 m5}}
     {ntap {m7 m8 m8 m7 s4p s4n}}
     {ntap {m3p m3n m3n m3p}}}
    {{ptap {rd rs1 rl1 rs2 rl2 rs1 rl1 rs2 rl2 rs1 rl1 rs2 rs1 rl2 rs2 rl1 rs1 rl2 rs2 rl1 rs1 rl2 rs2 rd}}
     {ptap {nd m3 m3 nd}}
     {ptap {m2p m2n s3p s3n}} {iso {s1p}} {iso {s1n}}}
    {{iso {m1p}} {iso {m10}} {iso {m9}} {iso {m1n}}}
}

set ports {inp inn outp outn senp senn nb pb pc en en_b vdda vss}

# drawing pitches in um
set unit_gap 1.5
set group_gap 3.0
set ring_margin 1.0
set stub_pitch 1.0
set stub_width 0.5
set trunk_pitch 1.2
set trunk_width 0.5
set channel_margin 2.0
set iso_margin 2.2
set iso_gap 7.0
set row_x 4.0
set sensitive {inp inn ap an bp bn f1 f2 gp gn xp xn outp outn}
set sensitive_pitch 3.0
set rails {vdda vss}

# sheet and via resistances from the kit's magic tech file (sky130A.tech, extract style ngspice):
# ohm per square, and ohm per cut with the cut's border, size and spacing of the gds output style
set sheet {m2 0.125 m4 0.047 m5 0.029}
set cut {via2 {3.41 0.04 0.2 0.2} via3 {3.41 0.06 0.2 0.2} via4 {0.38 0.19 0.8 0.8}}

proc i {um} { return [expr {int(round($um * 200.0))}] }
proc um {internal} { return [expr {$internal / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# centred on the grid, so that a via keeps its exact size
proc square {layer x y size} {
    set h [expr {[i $size] / 2}]
    box [expr {[i $x] - $h}] [expr {[i $y] - $h}] [expr {[i $x] + $h}] [expr {[i $y] + $h}]
    paint $layer
}

# cuts that magic writes into a via rectangle; one fewer a side, because the cuts sit on a grid
proc cuts {via along} {
    global cut
    lassign [dict get $cut $via] ohm border size gap
    set n [expr {int(floor(($along - 2 * $border + $gap) / ($size + $gap)))}]
    return [expr {max(min($n, 1), $n - 1)}]
}

# via stacks; a stub starts on metal3 above a point of the given layer
proc via_up {from x y} {
    set levels {li m1 m2 m3}
    set start [lsearch $levels $from]
    if {$start <= 0} {
        square viali $x $y 0.17
    }
    if {$start <= 1} {
        square m1 $x $y 0.5
        square via1 $x $y 0.26
        square m2 $x $y 0.5
    }
    if {$start <= 2} {
        square via2 $x $y 0.28
        square m3 $x $y 0.5
    }
}

# via1 on a vertical metal1 strip narrower than the via, widened for the enclosure rules
proc via_on_m1 {x y} {
    box [expr {[i $x] - 32}] [expr {[i $y] - 40}] [expr {[i $x] + 32}] [expr {[i $y] + 40}]
    paint m1
    square via1 $x $y 0.26
}

# device units
proc unit_params {name count} {
    global device
    set spec [dict get $device $name]
    set kind [lindex $spec 0]
    set p [lrange $spec 1 end]
    if {[dict exists $p each]} {set count 1}
    switch $kind {
        nfet - pfet {
            set nf [expr {[dict get $p nf] / $count}]
            set w [expr {[dict get $p w] / double([dict get $p nf])}]
            set iso [expr {[dict get $p b] ni {vss vdda}}]
            return [list w $w l [dict get $p l] nf $nf guard $iso botc 0]
        }
        res {
            return [list w [dict get $p w] l [dict get $p l] guard 0]
        }
        mim {
            set units [expr {[dict get $p nx] * [dict get $p ny]}]
            set l [expr {round(double([dict get $p area]) / $units / [dict get $p w] * 200.0) / 200.0}]
            return [list w [dict get $p w] l $l nx [dict get $p nx] ny [dict get $p ny]]
        }
    }
}

proc generator {name} {
    global device
    set spec [dict get $device $name]
    set kind [lindex $spec 0]
    if {$kind eq "res"} {
        return sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [dict get [lrange $spec 1 end] w]]]
    }
    return [dict get {nfet sky130::sky130_fd_pr__nfet_01v8 pfet sky130::sky130_fd_pr__pfet_01v8
        mim sky130::sky130_fd_pr__cap_mim_m3_1} $kind]
}

proc terminals {name} {
    global device
    set spec [dict get $device $name]
    set p [lrange $spec 1 end]
    switch [lindex $spec 0] {
        nfet - pfet {
            set nets [list s [dict get $p s] g [dict get $p g] d [dict get $p d]]
            if {[dict get $p b] ni {vss vdda}} {set nets [concat [list b [dict get $p b]] $nets]}
            return $nets
        }
        res {return [list a [dict get $p a] b [dict get $p b]]}
        mim {return [list top [dict get $p top] bottom [dict get $p bottom]]}
    }
}

# unit placement
load biquad2
snap internal
set count {}
foreach row $rows {
    foreach group $row {
        foreach name [lindex $group 1] {dict incr count $name}
    }
}

set serial 0
proc make_unit {name x y {slot 0}} {
    global count serial units row_index group_index
    set inst x${name}_[incr serial]
    box 0 0 0 0
    magic::gencell [generator $name] $inst {*}[unit_params $name [dict get $count $name]]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set w [um [expr {$x2 - $x1}]]
    set h [um [expr {$y2 - $y1}]]
    set shift [expr {$slot > $w ? ($slot - $w) / 2.0 : 0}]
    move to [i [expr {$x + $shift}]] [i $y]
    select clear
    lappend units [dict create row $row_index group $group_index name $name inst $inst cell [instance list celldef $inst] \
        x [expr {$x + $shift}] y $y w $w h $h slot_x $x slot_w [expr {max($slot, $w)}]]
    return [list [expr {max($slot, $w)}] $h]
}

proc slot_width {name} {
    global device stub_pitch
    switch [lindex [dict get $device $name] 0] {
        res {return 2.2}
        mim {return 0}
        default {
            # a narrow device on a rail gets a wider slot, so that via columns fit between its stubs
            set spec [lrange [dict get $device $name] 1 end]
            if {[dict get $spec s] in {vdda vss} && [dict get $spec w] < 60} {
                return [expr {6 * $stub_pitch}]
            }
            return [expr {3 * $stub_pitch}]
        }
    }
}

# tap ring on the centre line of a rectangle, with metal1 over it
proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        set horizontal [expr {$b == $d}]
        rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        if {$horizontal} {
            rect $contact [expr {$a + 0.2}] [expr {$b - 0.085}] [expr {$c - 0.2}] [expr {$d + 0.085}]
            rect viali [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        } else {
            rect $contact [expr {$a - 0.085}] [expr {$b + 0.2}] [expr {$c + 0.085}] [expr {$d - 0.2}]
            rect viali [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        }
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

set units {}
set stubs {}
set channels {}
set row_tops {}
set y 0.0
set row_index -1
set group_index -1
foreach row $rows {
    incr row_index
    set x $row_x
    set top $y
    set nets {}
    foreach group $row {
        incr group_index
        lassign $group kind names
        foreach name $names {
            foreach {terminal net} [terminals $name] {lappend nets $net}
        }
        switch $kind {
            mim {
                set first [llength $units]
                set height 0
                foreach name $names {
                    lassign [make_unit $name [expr {$x + 3.0}] $y] w h
                    set x [expr {$x + 3.0 + $w + 2.0}]
                    set height [expr {max($height, $h)}]
                }
                # arrays hang from the row's channel, so that short ones keep short stubs
                for {set k $first} {$k < [llength $units]} {incr k} {
                    set placed [lindex $units $k]
                    set lift [expr {$height - [dict get $placed h]}]
                    if {$lift > 0} {
                        select cell [dict get $placed inst]
                        move to [i [dict get $placed x]] [i [expr {$y + $lift}]]
                        select clear
                        lset units $k [dict replace $placed y [expr {$y + $lift}]]
                    }
                }
                set top [expr {max($top, $y + $height + 2.5)}]
            }
            ptap - ntap {
                set rx1 [expr {$x + 0.5}]
                set ry1 [expr {$y + 0.5}]
                set ux [expr {$rx1 + $ring_margin}]
                set height 0
                foreach name $names {
                    lassign [make_unit $name $ux [expr {$ry1 + $ring_margin}] [slot_width $name]] w h
                    set ux [expr {$ux + $w + $unit_gap}]
                    set height [expr {max($height, $h)}]
                }
                set rx2 [expr {$ux - $unit_gap + $ring_margin}]
                set ry2 [expr {$ry1 + $ring_margin + $height + $ring_margin}]
                tap_ring $kind $rx1 $ry1 $rx2 $ry2
                if {$kind eq "ntap"} {
                    rect nwell [expr {$rx1 - 0.5}] [expr {$ry1 - 0.5}] [expr {$rx2 + 0.5}] [expr {$ry2 + 0.5}]
                    lappend nets vdda
                    set net vdda
                } else {
                    lappend nets vss
                    set net vss
                }
                set tx [expr {$rx1}]
                set ty [expr {($ry1 + $ry2) / 2.0}]
                via_up m1 $tx $ty
                lappend stubs [list $row_index $net $tx $ty]
                set x [expr {$rx2 + 0.5 + $group_gap}]
                set top [expr {max($top, $ry2 + 0.5)}]
            }
            iso {
                set dx1 [expr {$x + 1.0}]
                set dy1 [expr {$y + 1.0}]
                set ux [expr {$dx1 + $iso_margin}]
                set height 0
                foreach name $names {
                    lassign [make_unit $name $ux [expr {$dy1 + $iso_margin}] [slot_width $name]] w h
                    set ux [expr {$ux + $w + $unit_gap}]
                    set height [expr {max($height, $h)}]
                }
                set dx2 [expr {$ux - $unit_gap + $iso_margin}]
                set dy2 [expr {$dy1 + $iso_margin + $height + $iso_margin}]
                box [i $dx1] [i $dy1] [i $dx2] [i $dy2]
                sky130::deep_nwell_draw
                # the deep n-well's tap ring is local interconnect only
                set tx [expr {$dx1 + 0.03}]
                set ty [expr {($dy1 + $dy2) / 2.0}]
                via_up li $tx $ty
                lappend stubs [list $row_index vdda $tx $ty]
                lappend nets vdda
                set x [expr {$dx2 + $iso_gap}]
                set top [expr {max($top, $dy2 + 1.0)}]
            }
        }
    }
    set nets [lsort -unique $nets]
    set base [expr {$top + $channel_margin}]
    set tracks {}
    set track [expr {$base - $trunk_pitch}]
    set quiet 1
    foreach net $nets {
        set step [expr {$quiet && $net ni $sensitive ? $trunk_pitch : 3 * $trunk_pitch}]
        set track [expr {$track + ([dict size $tracks] ? $step : $trunk_pitch)}]
        dict set tracks $net $track
        set quiet [expr {$net ni $sensitive}]
    }
    lappend channels $tracks
    set y [expr {$track + $trunk_pitch + $channel_margin}]
    # room above the vdda row's channel, so that its metal5 sheet is tall enough
    if {$row_index == 2} {set y [expr {$y + 8.0}]}
    lappend row_tops $y
    if {$row ne [lindex $rows end]} {
        # deep n-well keeps 4.5 um from other n-wells
        set kinds [lmap group [concat $row [lindex $rows [expr {$row_index + 1}]]] {lindex $group 0}]
        if {"iso" in $kinds && "ntap" in $kinds} {set y [expr {$y + 3.0}]}
    }
}

# generated cells, read back for their terminals
writeall force
proc read_cell {cell} {
    set file [open $cell.mag]
    set layer ""
    set shapes {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [um $x1] [um $y1] [um $x2] [um $y2]]
        }
    }
    close $file
    return $shapes
}

set offset {}
set file [open biquad2.mag]
while {[gets $file line] >= 0} {
    if {[regexp {^use \S+ +(\S+)} $line -> inst]} {
        gets $file line
        gets $file line
        regexp {^transform \S+ \S+ (-?\d+) \S+ \S+ (-?\d+)} $line -> tx ty
        dict set offset $inst [list [um $tx] [um $ty]]
    }
}
close $file

proc shapes_of {shapes layer} {
    if {[dict exists $shapes $layer]} {return [dict get $shapes $layer]}
    return {}
}

proc stub {net x y} {
    global stubs unit
    lappend stubs [list [dict get $unit row] $net $x $y]
}

# transistor: sources and drains on metal2 across the fingers, gates on metal1 across the contacts
proc draw_mos {nets} {
    global unit shapes ox oy stub_pitch rails
    set stripes {}
    foreach r [shapes_of $shapes viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 2 * ($x2 - $x1)} {lappend stripes [list [expr {($x1 + $x2) / 2.0 + $ox}] [expr {$y1 + $oy}] [expr {$y2 + $oy}]]}
    }
    set stripes [lsort -real -index 0 $stripes]
    set ys1 [lindex $stripes 0 1]
    set ys2 [lindex $stripes 0 2]
    set height [expr {$ys2 - $ys1}]
    set level(s) [expr {$ys1 + 0.25 * $height}]
    set level(d) [expr {$ys1 + 0.75 * $height}]

    global device
    set inner [expr {[dict exists $nets b] ? 1 : 0}]
    set dummy [dict exists [lrange [dict get $device [dict get $unit name]] 1 end] each]
    if {$inner && !$dummy} {
        set left [lindex $stripes 0 0]
        set right [lindex $stripes end 0]
    } else {
        set left [dict get $unit slot_x]
        set right [expr {$left + [dict get $unit slot_w]}]
    }
    set span [expr {($right - $left) / 3.0}]
    set k 0
    foreach terminal {s g d} {
        set at($terminal) [expr {$left + ($k + 0.5) * $span}]
        incr k
    }

    foreach terminal {s d} parity {0 1} {
        if {[dict get $nets $terminal] in $rails && !$inner && !$dummy} {
            rail_band $stripes $parity $ys1 $height $at($terminal) [list $at(g) $at(s) $at(d)]
        }
        set y $level($terminal)
        set xs {}
        set index 0
        foreach stripe $stripes {
            if {$index % 2 == $parity} {
                via_on_m1 [lindex $stripe 0] $y
                lappend xs [lindex $stripe 0]
            }
            incr index
        }
        lappend xs $at($terminal)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.2}]
        via_up m2 $at($terminal) $y
        stub [dict get $nets $terminal] $at($terminal) $y
    }

    set pads {}
    foreach r [shapes_of $shapes polycont] {
        lassign $r x1 y1 x2 y2
        lappend pads [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
    }
    set gate_y {}
    foreach side {top bottom} {
        set row {}
        foreach pad $pads {
            set above [expr {[lindex $pad 1] > ($ys1 + $ys2) / 2.0}]
            if {$above == ($side eq "top")} {lappend row $pad}
        }
        if {$row eq ""} continue
        set x1 [expr {min($at(g) - 0.25, [tcl::mathfunc::min {*}[lmap pad $row {lindex $pad 0}]] - 0.03)}]
        set x2 [expr {max($at(g) + 0.25, [tcl::mathfunc::max {*}[lmap pad $row {lindex $pad 2}]] + 0.03)}]
        set y1 [expr {[lindex $row 0 1] - 0.03}]
        set y2 [expr {[lindex $row 0 3] + 0.03}]
        rect m1 $x1 $y1 $x2 $y2
        set y [expr {$side eq "top" ? $y1 + 0.25 : $y2 - 0.25}]
        via_up m1 $at(g) $y
        lappend gate_y $y
    }
    set y [tcl::mathfunc::min {*}$gate_y]
    rect m3 [expr {$at(g) - 0.25}] $y [expr {$at(g) + 0.25}] [tcl::mathfunc::max {*}$gate_y]
    stub [dict get $nets g] $at(g) $y

    # body of a transistor in its own p-well: the generator's tap ring, reached on its left side
    if {$inner} {
        set ring {}
        foreach r [shapes_of $shapes psubdiffcont] {
            lassign $r x1 y1 x2 y2
            if {$y2 - $y1 > $x2 - $x1} {lappend ring [list [expr {($x1 + $x2) / 2.0 + $ox}] [expr {($y1 + $y2) / 2.0 + $oy}]]}
        }
        lassign [lindex [lsort -real -index 0 $ring] 0] x y
        via_up li $x $y
        stub [dict get $nets b] $x $y
    }
}

# rail terminal: a metal2 band over the lower part of the fingers, under 3 um so that the wide-metal
# spacing stays out, via1 along each finger, and
# via2 and via3 columns up to the row's metal4 sheet, on the terminal's own stub and on every
# finger clear of the unit's stubs
proc rail_band {stripes parity ys1 height own stubs} {
    global unit units rail_units
    set y1 [expr {$ys1 + 0.05}]
    set y2 [expr {$ys1 + max(min(0.6 * $height, 0.75 * $height - 0.4, 2.95), 0.8)}]
    set xs {}
    set index 0
    foreach stripe $stripes {
        if {$index % 2 == $parity} {lappend xs [lindex $stripe 0]}
        incr index
    }
    set fed [list $own]
    foreach x $xs {
        set clear 1
        foreach stub $stubs {
            if {abs($x - $stub) < 0.85} {set clear 0}
        }
        if {$clear} {lappend fed $x}
    }

    foreach x $xs {
        rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
    }
    set n2 0
    set n3 0
    foreach x $fed {
        rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.12}] [expr {$x + 0.14}] [expr {$y2 - 0.12}]
        rect m3 [expr {$x - 0.25}] [expr {$y1 + 0.04}] [expr {$x + 0.25}] [expr {$y2 - 0.04}]
        rect via3 [expr {$x - 0.16}] [expr {$y1 + 0.12}] [expr {$x + 0.16}] [expr {$y2 - 0.12}]
        incr n2 [expr {[cuts via2 0.28] * [cuts via2 [expr {$y2 - $y1 - 0.24}]]}]
        incr n3 [expr {[cuts via3 0.32] * [cuts via3 [expr {$y2 - $y1 - 0.24}]]}]
    }
    # the terminal's own stub meets the metal4 sheet along its length over the row
    set top 0
    foreach placed $units {
        if {[dict get $placed row] == [dict get $unit row]} {set top [expr {max($top, [dict get $placed y] + [dict get $placed h] - 0.3)}]}
    }
    if {$top - $y2 > 0.6} {
        rect via3 [expr {$own - 0.16}] $y2 [expr {$own + 0.16}] $top
        incr n3 [expr {[cuts via3 0.32] * [cuts via3 [expr {$top - $y2}]]}]
    }
    set reach [concat $xs [list $own]]
    rect m2 [expr {[tcl::mathfunc::min {*}$reach] - 0.3}] $y1 [expr {[tcl::mathfunc::max {*}$reach] + 0.3}] $y2
    # the longest metal2 run from a finger to the nearest column
    set run 0
    foreach x $xs {
        set nearest [tcl::mathfunc::min {*}[lmap f $fed {expr {abs($x - $f)}}]]
        set run [expr {max($run, $nearest)}]
    }
    lappend rail_units [list [dict get $unit row] [dict get $unit name] [dict get $unit inst] \
        [expr {[dict get $unit x] + [dict get $unit w]}] [dict get $unit w] $n2 $n3 $run [expr {$y2 - $y1}]]
}

# resistor heads, joined after every unit is read
proc draw_res {nets} {
    global unit shapes ox oy heads
    set contacts {}
    foreach r [shapes_of $shapes viali] {
        lassign $r x1 y1 x2 y2
        lappend contacts [list [expr {($x1 + $x2) / 2.0 + $ox}] [expr {($y1 + $y2) / 2.0 + $oy}]]
    }
    foreach terminal {a b} head [lsort -real -index 1 $contacts] side {bottom top} {
        lassign $head x y
        dict lappend heads "[dict get $unit group] $side" [list [dict get $nets $terminal] $x $y [dict get $unit row] [dict get $unit name]]
    }
}

# a head row with at most two nets gets a metal2 strap a net across the head and one stub a net;
# otherwise each head has its own stub beside the strip
proc join_heads {} {
    global heads stubs reach reached rails rail_units
    foreach key [dict keys $heads] {
        set list [dict get $heads $key]
        set nets [lsort -unique [lmap head $list {lindex $head 0}]]
        if {[llength $nets] > 2} {
            foreach head $list {
                lassign $head net x y row
                set to [expr {$x + ([lindex $key 1] eq "bottom" ? -0.6 : 0.6)}]
                via_on_m1 $x $y
                rect m2 [expr {min($x, $to) - 0.25}] [expr {$y - 0.2}] [expr {max($x, $to) + 0.25}] [expr {$y + 0.2}]
                via_up m2 $to $y
                lappend stubs [list $row $net $to $y]
            }
            continue
        }
        set k 0
        foreach net $nets {
            set offset [expr {[llength $nets] == 1 ? 0.0 : 1.2 * ($k - 0.5)}]
            incr k
            set xs {}
            foreach head $list {
                lassign $head name x y row
                if {$name ne $net} continue
                set track [expr {$y + $offset}]
                via_on_m1 $x $track
                lappend xs $x
                set strap_row $row
            }
            set y $track
            set row $strap_row
            # bottom stubs on the right, top stubs on the left, so that they never share a strip side
            set below ""
            if {[lindex $key 1] eq "bottom"} {
                set x [expr {[tcl::mathfunc::max {*}$xs] - 0.6}]
            } else {
                set x [expr {[tcl::mathfunc::min {*}$xs] + 0.6}]
                set below [lsearch -inline -index 1 [lsearch -all -inline -index 0 $reach [expr {$row - 1}]] $net]
                if {$below ne ""} {
                    set middle [expr {([lindex $below 2] + [lindex $below 3]) / 2.0}]
                    foreach strip $xs {
                        if {abs($strip + 0.6 - $middle) < abs($x - $middle)} {set x [expr {$strip + 0.6}]}
                    }
                }
            }
            rect m2 [expr {min($x, [tcl::mathfunc::min {*}$xs]) - 0.25}] [expr {$y - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
            via_up m2 $x $y
            lappend stubs [list $row $net $x $y]

            # rail heads: the strap grows upward, and each head gets via2 and via3 columns beside it,
            # clear of the bottom stubs, up to the row's metal4 sheet
            if {$net in $rails && [lindex $key 1] eq "top"} {
                rect m2 [expr {min($x, [tcl::mathfunc::min {*}$xs]) - 0.25}] [expr {$y - 0.25}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 2.65}] [expr {$y + 1.3}]
                foreach head $list {
                    lassign $head name hx hy hrow device
                    if {$name ne $net} continue
                    set x1 [expr {$hx + 0.4}]
                    set x2 [expr {$hx + 2.45}]
                    rect via2 $x1 [expr {$y - 0.12}] $x2 [expr {$y + 1.15}]
                    rect m3 [expr {$x1 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.1}] [expr {$y + 1.23}]
                    rect via3 $x1 [expr {$y - 0.12}] $x2 [expr {$y + 1.15}]
                    set n2 [expr {[cuts via2 [expr {$x2 - $x1}]] * [cuts via2 1.27]}]
                    set n3 [expr {[cuts via3 [expr {$x2 - $x1}]] * [cuts via3 1.27]}]
                    lappend rail_units [list $hrow $device head $x2 [expr {$x2 - $x1}] $n2 $n3 1.5 1.55]
                }
            }

            # a capacitor array right below rises straight to the strap instead of using the channels
            if {$below ne ""} {
                lassign $below -> -> x1 x2 join
                rect m4 [expr {min($x, $x1) - 0.25}] [expr {$join - 0.3}] [expr {max($x, $x2) + 0.25}] [expr {$join + 0.3}]
                square via3 $x $join 0.32
                rect m3 [expr {$x - 0.25}] [expr {$join - 0.25}] [expr {$x + 0.25}] $y
                dict set reached "[expr {$row - 1}] $net" 1
            }
        }
    }
}

# capacitor array: the generator's top-plate and bottom-plate bars are joined above and below it
proc draw_mim {nets} {
    global unit shapes ox oy
    set m4 [shapes_of $shapes metal4]
    set ymax [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 3}]]
    set ymin [tcl::mathfunc::min {*}[lmap r $m4 {lindex $r 1}]]
    set xmin [tcl::mathfunc::min {*}[lmap r [shapes_of $shapes metal3] {lindex $r 0}]]
    set vias [shapes_of $shapes via3]
    set top {}
    set bottom {}
    foreach r $m4 {
        lassign $r x1 y1 x2 y2
        set plate top
        foreach v $vias {
            if {$x1 <= [lindex $v 2] + 0.1 && $x2 >= [lindex $v 0] - 0.1} {set plate bottom}
        }
        lappend plates($plate) [list [expr {$x1 + $ox}] $y1 [expr {$x2 + $ox}] $y2]
    }
    # a single unit's top plate ends below its bottom-plate bar
    set ytop [tcl::mathfunc::max {*}[lmap r $plates(top) {lindex $r 3}]]
    # a plate reached over its whole width would load the top plate, so bars are at most 2 um wide
    foreach r $plates(top) {
        if {[lindex $r 3] == $ytop} {
            set middle [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
            set half [expr {min(1.0, ([lindex $r 2] - [lindex $r 0]) / 2.0)}]
            lappend top [list [expr {$middle - $half}] [expr {$middle + $half}]]
        }
    }
    foreach r $plates(bottom) {
        if {[lindex $r 1] == $ymin} {lappend bottom [list [lindex $r 0] [lindex $r 2]]}
    }
    foreach bar $top {rect m4 [lindex $bar 0] [expr {$ytop + $oy}] [lindex $bar 1] [expr {$ymax + $oy}]}
    set ymax [expr {$ymax + $oy}]
    set ymin [expr {$ymin + $oy}]

    # metal3 keeps 1.34 um from the plates (capm.11)
    foreach bar $top {rect m4 [lindex $bar 0] $ymax [lindex $bar 1] [expr {$ymax + 2.0}]}
    set x1 [tcl::mathfunc::min {*}[lmap bar $top {lindex $bar 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap bar $top {lindex $bar 1}]]
    rect m4 $x1 [expr {$ymax + 1.4}] $x2 [expr {$ymax + 2.0}]
    global reach
    lappend reach [list [dict get $unit row] [dict get $nets top] $x1 $x2 [expr {$ymax + 1.7}]]

    foreach bar $bottom {rect m4 [lindex $bar 0] [expr {$ymin - 0.9}] [lindex $bar 1] $ymin}
    set x [expr {$xmin + $ox - 2.0}]
    set x2 [tcl::mathfunc::max {*}[lmap bar $bottom {lindex $bar 1}]]
    rect m4 [expr {$x - 0.25}] [expr {$ymin - 0.9}] $x2 [expr {$ymin - 0.3}]
    set y [expr {$ymin - 0.6}]
    square via3 $x $y 0.32
    square m3 $x $y 0.5
    stub [dict get $nets bottom] $x $y
}

set reach {}
set reached {}
set rail_units {}
foreach unit $units {
    set shapes [read_cell [dict get $unit cell]]
    lassign [dict get $offset [dict get $unit inst]] ox oy
    set name [dict get $unit name]
    draw_[string map {nfet mos pfet mos} [lindex [dict get $device $name] 0]] [terminals $name]
}
join_heads

# remaining capacitor arrays reach their row's channel
foreach entry $reach {
    lassign $entry row net x1 x2 y
    if {[dict exists $reached "$row $net"]} continue
    set x [expr {($x1 + $x2) / 2.0}]
    square via3 $x $y 0.32
    square m3 $x $y 0.5
    lappend stubs [list $row $net $x $y]
}

# channels: one metal4 trunk a net above each row, reached by metal3 stubs
set trunks {}
foreach entry $stubs {
    lassign $entry row net x y
    set track [dict get [lindex $channels $row] $net]
    rect m3 [expr {$x - $stub_width / 2}] $y [expr {$x + $stub_width / 2}] [expr {$track + $stub_width / 2}]
    square via3 $x $track 0.32
    dict lappend trunks "$row $net" $x
}

# nets in more than one channel meet on a metal3 spine left of the rows
set spine {}
foreach key [dict keys $trunks] {
    lassign $key row net
    dict lappend spine $net $row
}
# signal nets of the filter keep wider gaps to their neighbours, which would load them
set quiet_gap 0
set column_x [expr {$row_x - 2.0 + $trunk_pitch}]
foreach net [lsort [dict keys $spine]] {
    set rows_of_net [dict get $spine $net]
    if {[llength $rows_of_net] > 1 || $net in $ports} {
        set gap [expr {$net in $sensitive ? $sensitive_pitch : $trunk_pitch}]
        set column_x [expr {$column_x - max($gap, $quiet_gap)}]
        set quiet_gap $gap
        set spine_x $column_x
    } else {
        set spine_x ""
    }
    set levels {}
    foreach row $rows_of_net {
        set track [dict get [lindex $channels $row] $net]
        set xs [dict get $trunks "$row $net"]
        if {$spine_x ne ""} {
            lappend xs $spine_x
            square via3 $spine_x $track 0.32
        }
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - $trunk_width / 2}] [expr {$track - $trunk_width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $trunk_width / 2}] [expr {$track + $trunk_width / 2}]
        lappend levels $track
    }
    if {$spine_x ne ""} {
        rect m3 [expr {$spine_x - $stub_width / 2}] [expr {[tcl::mathfunc::min {*}$levels] - $stub_width / 2}] \
            [expr {$spine_x + $stub_width / 2}] [expr {[tcl::mathfunc::max {*}$levels] + $stub_width / 2}]
    }
    if {$net in $ports && $net ni $rails} {
        set track [lindex $levels 0]
        box [i [expr {$spine_x - 0.25}]] [i [expr {$track - 0.25}]] [i [expr {$spine_x + 0.25}]] [i [expr {$track + 0.25}]]
        label $net c metal4
        port make
    }
}

# rail sheets: metal4 over the devices of each rail row, joined by via4 to a metal5 sheet that
# also covers the row's channels; the rails' pins are the sheets' left edges
set rail_rows {}
foreach entry $rail_units {dict lappend rail_rows [lindex $entry 0] $entry}
set left [expr {$column_x - 1.5}]
set right 0
foreach placed $units {set right [expr {max($right, [dict get $placed x] + [dict get $placed w])}]}
set right [expr {$right + 2.0}]
set report {}
foreach row [lsort -integer [dict keys $rail_rows]] {
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach placed $units {
        if {[dict get $placed row] != $row} continue
        set x1 [expr {min($x1, [dict get $placed x])}]
        set x2 [expr {max($x2, [dict get $placed x] + [dict get $placed w])}]
        set y1 [expr {min($y1, [dict get $placed y])}]
        set y2 [expr {max($y2, [dict get $placed y] + [dict get $placed h])}]
    }
    set net ""
    foreach name [lmap entry [dict get $rail_rows $row] {lindex $entry 1}] {
        set spec [lrange [dict get $device $name] 1 end]
        foreach terminal {s d a b} {
            if {[dict exists $spec $terminal] && [dict get $spec $terminal] in $rails} {set net [dict get $spec $terminal]}
        }
    }
    # the metal5 sheet covers the row and its channel (vdda), or everything above (vss); it stays off
    # the channel below, where bp and bn run
    set below [expr {$y1 - 0.5}]
    set above [expr {[lindex $row_tops $row] - 2.1}]
    if {$net eq "vss"} {
        set above [expr {[tcl::mathfunc::max {*}[dict values [lindex $channels end]]] + 1.0}]
    }
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $left $below $right $above
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    box [i $left] [i $below] [i [expr {$left + 2.0}]] [i $above]
    label $net c metal5
    port make

    # pin to each device: the sheets from the pin edge, via4 and metal4 over the unit, the unit's
    # via3 and via2 columns, and the metal2 band to the farthest finger
    set m4_height [expr {$y2 - $y1}]
    set m5_height [expr {$above - $below}]
    set far {}
    set local {}
    foreach entry [dict get $rail_rows $row] {
        lassign $entry -> name inst end width n2 n3 run band
        set n4 [expr {max(1, [cuts via4 $width] * [cuts via4 [expr {$m4_height - 0.2}]])}]
        # over the row, the metal4 sheet carries current beside the metal5 one
        set sheets [expr {[dict get $sheet m5] * ($x1 - $left) / $m5_height \
            + ($end - $x1) / ($m5_height / [dict get $sheet m5] + $m4_height / [dict get $sheet m4])}]
        # metal4 spreads at 45 degrees from the unit's columns to the via4 cuts above it
        set own [expr {[lindex [dict get $cut via4] 0] / $n4 + [dict get $sheet m4] * $m4_height / 2.0 / ($width + $m4_height) \
            + [lindex [dict get $cut via3] 0] / max($n3, 1) + [lindex [dict get $cut via2] 0] / max($n2, 1) \
            + [dict get $sheet m2] * $run / $band}]
        if {![dict exists $far $name] || $sheets > [dict get $far $name]} {dict set far $name $sheets}
        dict set local $name [expr {([dict exists $local $name] ? [dict get $local $name] : 0.0) + 1.0 / $own}]
    }
    foreach name [dict keys $far] {
        # idle switches and shorted dummies carry no current while the block runs
        set spec [lrange [dict get $device $name] 1 end]
        if {[dict exists $spec idle]} continue
        set open 0
        foreach terminal {s d a b} {
            if {[dict exists $spec $terminal] && [dict get $spec $terminal] ni $rails} {set open 1}
        }
        if {!$open} continue
        set ohm [expr {[dict get $far $name] + 1.0 / [dict get $local $name]}]
        if {![dict exists $report $net] || $ohm > [lindex [dict get $report $net] 1]} {
            dict set report $net [list $name $ohm]
        }
    }
}
set file [open rails.txt w]
foreach net [lsort [dict keys $report]] {
    lassign [dict get $report $net] name ohm
    puts $file [format "%-5s worst device %-4s %.3f ohm from the pin" $net $name $ohm]
}
close $file

select top cell
writeall force
gds write biquad2.gds
quit -noprompt
