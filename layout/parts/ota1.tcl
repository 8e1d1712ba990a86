# folded cascode ota1 on the kit's generators: six device rows, each row one
# stretch of instances whose guard rings overlap, wired by metal3 tracks over
# the rows and metal4 links between them

proc ota1_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via with a pad on each metal; size is the pad width
proc ota1_via {level x y {size 0.3}} {
    set metals {{} {metal1 metal2} {metal2 metal3} {metal3 metal4}}
    set h [expr {$size / 2.0}]
    foreach metal [lindex $metals $level] {
        ota1_paint $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    ota1_paint via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal3 track spans, painted last
proc ota1_reach {key x} {
    global ota1_track
    lassign $ota1_track($key) y x1 x2
    if {$x < $x1} {set x1 $x}
    if {$x > $x2} {set x2 $x}
    set ota1_track($key) [list $y $x1 $x2]
}

proc ota1_track_at {key y x} {
    global ota1_track
    if {![info exists ota1_track($key)]} {
        set ota1_track($key) [list $y $x $x]
    }
    ota1_reach $key $x
}

proc ota1_place {type inst w l nf x y} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $inst w $w l $l nf $nf guard 1
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# one row: segments of {nf stripe-nets gate-nets}, an empty net list makes a
# dummy tied to the ring; nets name a track as NET or NET.TAG, gates go to the
# top or bottom gate track by gateside
proc ota1_row {row type w l yc segments tracks gateside} {
    global ota1_rowinfo ota1_count
    set pitch [expr {$l + 0.38}]
    set total 0.3
    foreach seg $segments {
        set total [expr {$total + [lindex $seg 0] * $pitch + 1.32 - 0.3}]
    }
    set left [expr {-$total / 2.0}]
    set ota1_rowinfo($row) [list $yc $w $left [expr {-$left}]]
    set x $left
    set gy [expr {$w / 2.0 + 0.22}]
    set index 0
    foreach seg $segments {
        lassign $seg nf stripes gates
        set r [expr {$nf * $pitch / 2.0 + 0.66}]
        set xc [expr {$x + $r}]
        set x [expr {$xc + $r - 0.3}]
        incr ota1_count
        ota1_place $type ${row}${index}_$ota1_count $w $l $nf $xc $yc
        incr index
        set x0 [expr {$xc - $nf * $pitch / 2.0}]
        if {$stripes eq ""} {
            # dummy: stripes and gates shorted on metal2, tied to the outer ring side
            set xring [expr {$xc < 0 ? $xc - $r + 0.12 : $xc + $r - 0.12}]
            set ytie [expr {$yc + $w / 2.0 - 0.35}]
            set xa [expr {min($xring, $x0 - 0.1)}]
            set xb [expr {max($xring, $x0 + $nf * $pitch + 0.1)}]
            ota1_paint metal2 $xa [expr {$yc + $w / 2.0 - 0.55}] $xb [expr {$yc + $w / 2.0 + 0.365}]
            ota1_via 1 $xring $ytie 0.4
            continue
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set key [lindex $stripes $i]
            set xs [expr {$x0 + $i * $pitch}]
            set ty [expr {$yc + [dict get $tracks $key]}]
            ota1_via 2 $xs $ty
            ota1_track_at $row:$key $ty $xs
        }
        for {set i 0} {$i < $nf} {incr i} {
            set key [lindex $gates $i]
            set xg [expr {$x0 + ($i + 0.5) * $pitch}]
            foreach side [split [dict get $gateside $key] ""] {
                set ty [expr {$side eq "T" ? $yc + $gy : $yc - $gy}]
                ota1_via 2 $xg $ty
                ota1_track_at $row:$key@$side $ty $xg
            }
        }
    }
}

proc ota1_track_y {key} {
    global ota1_track
    return [lindex $ota1_track($key) 0]
}

# metal4 link at x between tracks, given as row:key
proc ota1_link {x keys {width 0.3}} {
    set ys {}
    foreach key $keys {
        set y [ota1_track_y $key]
        lappend ys $y
        ota1_reach $key $x
        ota1_via 3 $x $y
    }
    set h [expr {$width / 2.0}]
    ota1_paint metal4 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# rail of a row from its outer ring sides out to the bars at +-xbar
proc ota1_rail {row keys offset xbar} {
    global ota1_rowinfo ota1_track
    lassign $ota1_rowinfo($row) yc w left right
    foreach key $keys sign {-1 1} {
        set xring [expr {$sign * ($right - 0.12)}]
        if {[info exists ota1_track($row:$key)]} {
            set y [ota1_track_y $row:$key]
        } else {
            set y [expr {$yc + $offset}]
        }
        ota1_track_at $row:$key $y $xring
        ota1_reach $row:$key [expr {$sign * $xbar}]
        ota1_via 1 $xring $y 0.4
        ota1_via 2 $xring $y 0.4
        ota1_via 3 [expr {$sign * $xbar}] $y
    }
}

proc ota1_port {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

proc draw_ota1 {} {
    global ota1_track ota1_rowinfo ota1_count
    array unset ota1_track
    array unset ota1_rowinfo
    set ota1_count 0
    cellname create ota1
    load ota1
    snap internal
    units microns

    # row positions, bottom to top: tail, input pair, top sources, pmos
    # cascodes, nmos cascodes with boosters, sinks
    set yF 0
    set yE 12.48
    set yD 25.96
    set yC 35.44
    set yB 43.92
    set yA 53.4

    # sinks m10/m11: one lone finger at each end and pairs b a b a ...
    set stripes {BP}
    for {set k 0} {$k < 12} {incr k} {
        lappend stripes VSS [expr {$k % 2 ? "BP" : "BN"}]
    }
    lappend stripes VSS BN
    set gates [lrepeat 26 CMC]
    ota1_row A sg13_lv_nmos 8 2 $yA [list {2 {} {}} [list 26 $stripes $gates] {2 {} {}}] \
        {BP 2.4 VSS 0 BN -2.4} {CMC T}

    # nmos cascodes m8/m9 (a b b a ... mirror with exchange), boosters m12/m13 at the ends
    set groups {A1 B2 A2 B2 A2 B2 A2 B2 A2 B2 A2 B2 A2 B1}
    set segments [list {2 {} {}} {2 {VSS.L GP.L VSS.L} {BP BP}}]
    foreach group $groups {
        set nf [string index $group 1]
        if {[string index $group 0] eq "A"} {
            set s [lrange {BP OUTP BP} 0 $nf]
            set g [lrepeat $nf GP]
        } else {
            set s [lrange {BN OUTN BN} 0 $nf]
            set g [lrepeat $nf GN]
        }
        lappend segments [list $nf $s $g]
    }
    lappend segments {2 {VSS.R GN.R VSS.R} {BN BN}} {2 {} {}}
    ota1_row B sg13_lv_nmos 4 2 $yB $segments \
        {OUTP 1.5 BP 0.9 GP.L 0.3 VSS.L -0.3 VSS.R 0.3 GN.R -0.3 BN -0.9 OUTN -1.5} \
        {GP T GN B BP B BN T}

    # pmos cascodes m6/m7, same pattern
    set segments [list {2 {} {}}]
    foreach group $groups {
        set nf [string index $group 1]
        if {[string index $group 0] eq "A"} {
            set s [lrange {FP OUTP FP} 0 $nf]
        } else {
            set s [lrange {FN OUTN FN} 0 $nf]
        }
        lappend segments [list $nf $s [lrepeat $nf VBPC]]
    }
    lappend segments {2 {} {}}
    # vbpc on both gate tracks, so that outp and outn see the same neighbour
    ota1_row C sg13_lv_pmos 4 1 $yC $segments \
        {OUTP 1.5 FP 0.9 FN -0.9 OUTN -1.5} {VBPC TB}

    # top sources m4/m5 in pairs, boosters m14/m15 at the ends
    set pattern ABABABBABABABABAABABAB
    set stripes {VDD GP}
    foreach unit [split $pattern ""] {
        lappend stripes VDD [expr {$unit eq "A" ? "FP" : "FN"}]
    }
    lappend stripes VDD GN VDD
    ota1_row D sg13_lv_pmos 8 2 $yD [list {2 {} {}} [list 48 $stripes [lrepeat 48 VBP]] {2 {} {}}] \
        {FP 2.4 GP 1.2 VDD 0 GN -1.2 FN -2.4} {VBP T}

    # input pair m1/m2, abba abba in pairs around a shared tail
    set stripes {TAIL}
    set gates {}
    foreach unit [split ABBAABBA ""] {
        lappend stripes [expr {$unit eq "A" ? "FN" : "FP"}] TAIL
        set gate [expr {$unit eq "A" ? "INP" : "INN"}]
        lappend gates $gate $gate
    }
    ota1_row E sg13_lv_nmos 10 2 $yE [list {2 {} {}} [list 16 $stripes $gates] {2 {} {}}] \
        {FN 3.0 VSS 1.5 TAIL 0 FP -3.0} {INP T INN B}

    # tail m3
    set stripes {VSS}
    for {set k 0} {$k < 9} {incr k} {
        lappend stripes TAIL VSS
    }
    ota1_row F sg13_lv_nmos 8 2 $yF [list {2 {} {}} [list 18 $stripes [lrepeat 18 VBN]] {2 {} {}}] \
        {TAIL 2.4 VSS 0} {VBN B}

    # links between and within rows
    ota1_link -8 {A:BP B:BP}
    ota1_link 8 {A:BN B:BN}
    ota1_link -39.18 {B:BP B:BP@B}
    ota1_link 39.18 {B:BN B:BN@T}
    ota1_link -41.56 {D:GP B:GP.L B:GP@T}
    ota1_link 41.56 {D:GN B:GN.R B:GN@B}
    ota1_link -14 {C:OUTP B:OUTP}
    ota1_link 14 {C:OUTN B:OUTN}
    ota1_link -20 {E:FP D:FP C:FP}
    ota1_link 20 {E:FN D:FN C:FN}
    ota1_link -4 {F:TAIL E:TAIL}
    ota1_link 4 {F:TAIL E:TAIL}

    # supply bars and rails
    set xvss 65.86
    set xvdd 64.46
    set xedge 69.5
    set ybottom -9.0
    set ytop 62.2
    ota1_rail A {VSS VSS} 0 $xvss
    ota1_rail B {VSS.L VSS.R} 0 $xvss
    ota1_rail C {VDD.L VDD.R} 0 $xvdd
    ota1_rail D {VDD VDD} 0 $xvdd
    ota1_rail E {VSS.L VSS.R} 1.5 $xvss
    ota1_rail F {VSS VSS} 0 $xvss
    foreach sign {-1 1} {
        set x [expr {$sign * $xvss}]
        ota1_paint metal4 [expr {$x - 0.4}] $ybottom [expr {$x + 0.4}] [expr {[ota1_track_y A:VSS] + 0.4}]
        set x [expr {$sign * $xvdd}]
        ota1_paint metal4 [expr {$x - 0.4}] [expr {[ota1_track_y D:VDD] - 0.4}] [expr {$x + 0.4}] $ytop
    }

    # bias ports down to the bottom edge
    set ypad [expr {$ybottom + 0.3}]
    foreach {x keys} {-34 D:VBP@T -31 {C:VBPC@T C:VBPC@B} -28 F:VBN@B} {
        ota1_link $x $keys
        set y [ota1_track_y [lindex $keys 0]]
        ota1_paint metal4 [expr {$x - 0.15}] $ybottom [expr {$x + 0.15}] $y
        ota1_via 3 $x $ypad 0.6
    }
    ota1_via 3 [expr {-$xvss}] $ypad 0.6
    ota1_paint metal3 27.7 $ybottom 28.3 [expr {$ybottom + 0.6}]
    ota1_via 3 [expr {-$xvdd}] [expr {$ytop - 0.3}] 0.6

    # signal ports out to the left and right edges
    foreach key {E:INP@T E:INN@B B:OUTP B:OUTN} {
        ota1_reach $key [expr {0.15 - $xedge}]
    }
    ota1_reach A:CMC@T [expr {$xedge - 0.15}]

    foreach key [array names ota1_track] {
        lassign $ota1_track($key) y x1 x2
        ota1_paint metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }

    set xl [expr {-$xedge}]
    set index 1
    foreach {name key} {INP E:INP@T INN E:INN@B OUTP B:OUTP OUTN B:OUTN} {
        set y [ota1_track_y $key]
        ota1_port $name metal3 $xl [expr {$y - 0.15}] [expr {$xl + 0.3}] [expr {$y + 0.15}] $index
        incr index
    }
    set y [ota1_track_y A:CMC@T]
    ota1_port CMC metal3 [expr {$xedge - 0.3}] [expr {$y - 0.15}] $xedge [expr {$y + 0.15}] 5
    set index 6
    foreach {name x} {VBP -34 VBPC -31 VBN -28 VBNC 28} {
        ota1_port $name metal3 [expr {$x - 0.3}] $ybottom [expr {$x + 0.3}] [expr {$ybottom + 0.6}] $index
        incr index
    }
    ota1_port VDD metal3 [expr {-$xvdd - 0.3}] [expr {$ytop - 0.6}] [expr {0.3 - $xvdd}] $ytop 10
    ota1_port VSS metal3 [expr {-$xvss - 0.3}] $ybottom [expr {0.3 - $xvss}] [expr {$ybottom + 0.6}] 11
    select clear
}
