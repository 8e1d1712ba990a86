# first integrator int1 and its leaves ota1, cmfb and int1_sw, drawn on the
# kit's device generators into build/layout (run from the project root)

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# via with a pad on each metal; size is the pad width
proc via {level x y {size 0.3}} {
    set metals {{} {metal1 metal2} {metal2 metal3} {metal3 metal4} {metal4 metal5}}
    set h [expr {$size / 2.0}]
    foreach metal [lindex $metals $level] {
        paint_box $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    # a cut region under 0.2 um gives no cut in the GDS
    paint_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# generator device centred on x y
proc place_device {generator name x y args} {
    box values 0um 0um 0um 0um
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

proc pin_label {name x1 y1 x2 y2 index} {
    paint_box metal3 $x1 $y1 $x2 $y2
    port_label $name metal3 $x1 $y1 $x2 $y2 $index
}

# two-stage ota1 on the kit's generators, mirrored about x = 0: the INP path
# (FN, QN, GN, ZP, OUTP) on the left, the INN path on the right and the input
# pair in common centroid across both. Device rows are stretches of instances
# whose guard rings overlap, wired by metal3 tracks over the rows and metal4
# links between them. The resistors stand in strips beside the rows, C1 and
# C2 beyond them and C3 and C4 in a band above, with VDD between them.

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
    } elseif {abs([lindex $ota1_track($key) 0] - $y) > 0.001} {
        error "track $key asked for at $y and at [lindex $ota1_track($key) 0]"
    }
    ota1_reach $key $x
}

proc ota1_track_y {key} {
    global ota1_track
    return [lindex $ota1_track($key) 0]
}

# net of a track key ROW:NET.TAG@SIDE
proc ota1_net {key} {
    return [lindex [split [lindex [split $key :] 1] .@] 0]
}

# one row centred on xmid: segments of {type w l nf stripe-nets gate-nets},
# an empty net list makes a dummy tied to its ring. Segments of one type and
# width share their ring sides; others stand 0.5 um apart, their rings
# bridged on metal1. Nets name a track as NET or NET.TAG, gates go to the top
# or bottom gate track of their segment by gateside
proc ota1_row {row yc segments tracks gateside {xmid 0}} {
    global ota1_rowinfo ota1_count ota1_stripes
    set steps {}
    set total 0
    set previous {}
    foreach seg $segments {
        lassign $seg type w l nf
        set span [expr {$nf * ($l + 0.38) + 1.32}]
        if {$previous eq ""} {
            set step 0
        } elseif {$previous eq [list $type $w]} {
            set step -0.3
        } else {
            set step 0.5
        }
        lappend steps [list $span $step]
        set total [expr {$total + $span + $step}]
        set previous [list $type $w]
    }
    set left [expr {$xmid - $total / 2.0}]
    set x $left
    set index 0
    foreach seg $segments item $steps {
        lassign $seg type w l nf stripes gates
        lassign $item span step
        if {$step > 0} {
            paint_box metal1 [expr {$x - 0.25}] [expr {$yc - 0.3}] [expr {$x + $step + 0.25}] [expr {$yc + 0.3}]
        }
        set x [expr {$x + $step}]
        set pitch [expr {$l + 0.38}]
        set r [expr {$span / 2.0}]
        set xc [expr {$x + $r}]
        set x [expr {$x + $span}]
        incr ota1_count
        place_device sg13g2::$type ${row}${index}_$ota1_count $xc $yc w $w l $l nf $nf guard 1
        incr index
        set x0 [expr {$xc - $nf * $pitch / 2.0}]
        if {$stripes eq ""} {
            # dummy: stripes and gates shorted on metal2, tied to the outer ring side
            set xring [expr {$xc < $xmid ? $xc - $r + 0.12 : $xc + $r - 0.12}]
            set ytie [expr {$yc + $w / 2.0 - 0.35}]
            set xa [expr {min($xring, $x0 - 0.1)}]
            set xb [expr {max($xring, $x0 + $nf * $pitch + 0.1)}]
            paint_box metal2 $xa [expr {$yc + $w / 2.0 - 0.55}] $xb [expr {$yc + $w / 2.0 + 0.365}]
            via 1 $xring $ytie 0.4
            for {set i 0} {$i < $nf} {incr i} {
                ota1_gate_pads [expr {$x0 + ($i + 0.5) * $pitch}] $yc $w
            }
            continue
        }
        if {[llength $stripes] != $nf + 1 || [llength $gates] != $nf} {
            error "row $row: segment of $nf fingers with [llength $stripes] stripes and [llength $gates] gates"
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set key [lindex $stripes $i]
            set xs [expr {$x0 + $i * $pitch}]
            set ty [expr {$yc + [dict get $tracks $key]}]
            via 2 $xs $ty
            ota1_track_at $row:$key $ty $xs
            lappend ota1_stripes($row:[lindex [split $key .] 0]) $xs
        }
        set gy [expr {$w / 2.0 + 0.22}]
        for {set i 0} {$i < $nf} {incr i} {
            set key [lindex $gates $i]
            set xg [expr {$x0 + ($i + 0.5) * $pitch}]
            ota1_gate_pads $xg $yc $w
            foreach side [split [dict get $gateside $key] ""] {
                set ty [expr {$side eq "T" ? $yc + $gy : $yc - $gy}]
                via 2 $xg $ty
                ota1_track_at $row:$key@$side $ty $xg
            }
        }
    }
    set ota1_rowinfo($row) [list $yc $left $x]
}

# the generator's gate pads (0.28 x 0.29 um at l = 0.5 um) are under the
# metal2 minimum area, so both are lengthened away from the channel
proc ota1_gate_pads {x yc w} {
    foreach side {1 -1} {
        paint_box metal2 [expr {$x - 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.075)}] \
            [expr {$x + 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.665)}]
    }
}

# stripe positions of a net in a row, left to right
proc ota1_xs {row net} {
    global ota1_stripes
    return [lsort -real $ota1_stripes($row:$net)]
}

# the left half of a row from its right half: order reversed, nets renamed
proc ota1_mirror {segments names} {
    set result {}
    foreach seg [lreverse $segments] {
        lassign $seg type w l nf stripes gates
        set new {}
        foreach list [list $stripes $gates] {
            set renamed {}
            foreach net [lreverse $list] {
                lappend renamed [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]
            }
            lappend new $renamed
        }
        lappend result [list $type $w $l $nf {*}$new]
    }
    return $result
}

# metal4 link at x between tracks, given as row:key
proc ota1_link {x keys {width 0.3}} {
    set ys {}
    foreach key $keys {
        set y [ota1_track_y $key]
        lappend ys $y
        ota1_reach $key $x
        via 3 $x $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    ota1_wire $x $y1 $y2 $width [ota1_net [lindex $keys 0]]
}

# metal4 line, checked against the others
proc ota1_wire {x y1 y2 width net} {
    global ota1_links
    set h [expr {max($width, 0.3) / 2.0}]
    foreach other $ota1_links {
        lassign $other ox oy1 oy2 oh onet
        if {$onet ne $net && abs($x - $ox) < $h + $oh + 0.22 && $y1 < $oy2 + 0.22 && $oy1 < $y2 + 0.22} {
            error "metal4 of $net at $x ($y1 to $y2) meets $onet at $ox ($oy1 to $oy2)"
        }
    }
    lappend ota1_links [list $x $y1 $y2 $h $net]
    paint_box metal4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# ring side of a row taken up to a track of its supply
proc ota1_tap {row side key offset} {
    global ota1_rowinfo ota1_track
    lassign $ota1_rowinfo($row) yc left right
    set xring [expr {$side < 0 ? $left + 0.12 : $right - 0.12}]
    if {[info exists ota1_track($row:$key)]} {
        set y [ota1_track_y $row:$key]
    } else {
        set y [expr {$yc + $offset}]
    }
    ota1_track_at $row:$key $y $xring
    # narrow pads on the ring's own metal1, clear of a device's last stripe
    foreach layer {metal1 metal2} {
        paint_box $layer [expr {$xring - 0.15}] [expr {$y - 0.25}] [expr {$xring + 0.15}] [expr {$y + 0.25}]
    }
    paint_box via1 [expr {$xring - 0.1}] [expr {$y - 0.1}] [expr {$xring + 0.1}] [expr {$y + 0.1}]
    paint_box via2 [expr {$xring - 0.1}] [expr {$y - 0.1}] [expr {$xring + 0.1}] [expr {$y + 0.1}]
    return $y
}

# rail of a row from its outer ring sides out to the bars at +-xbar
proc ota1_rail {row keys offset xbar} {
    foreach key $keys sign {-1 1} {
        set y [ota1_tap $row $sign $key $offset]
        ota1_reach $row:$key [expr {$sign * $xbar}]
        via 3 [expr {$sign * $xbar}] $y
    }
}

# metal1 contact of a resistor end up to a metal3 pad, or to metal4
proc ota1_res_end {x y {top 3}} {
    paint_box metal1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y 0.4
    }
}

# straight resistor segments centred on x y, without guard ring or bar
# contacts; EXTBlock (and nSD for rhigh), which Magic leaves out, go on the
# list for the marker cell. Returns each segment's x, bottom and top contact.
proc ota1_res {type name l nx x y} {
    global ota1_marks
    place_device sg13g2::$type $name $x $y w 0.5 l $l nx $nx bar 0 guard 0 vias 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set grown [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
    lappend ota1_marks [list 111 0 {*}$grown]
    if {$type eq "rhigh"} {
        lappend ota1_marks [list 7 0 {*}$grown]
    }
    set ends {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend ends [list [expr {$x1 + 0.25 + 0.98 * $k}] [expr {$y1 + 0.15}] [expr {$y2 - 0.15}]]
    }
    return $ends
}

# metal1 jumper between two resistor ends at one height
proc ota1_jumper {xa xb y} {
    paint_box metal1 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.25}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.25}]
}

# mim capacitor centred on x y; the generator stops at 30 um, the kit's rules at 75
proc ota1_cap {name size x y} {
    place_device sg13g2::cap_cmim $name $x $y w $size l $size wmax 60 lmax 60
}

# top plate taken out on a topmetal1 strap from the plate centre (xc, yc) to
# a via stack down to metal4 at (x, y); the strap runs in x or in y
proc ota1_top_plate {xc yc x y} {
    if {$y == $yc} {
        paint_box metal6 [expr {$x + ($x < $xc ? -0.8 : 0.8)}] [expr {$y - 1.0}] $xc [expr {$y + 1.0}]
    } else {
        paint_box metal6 [expr {$x - 1.0}] [expr {$y + ($y < $yc ? -0.8 : 0.8)}] [expr {$x + 1.0}] $yc
    }
    paint_box metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    paint_box via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via 4 $x $y
}

# bottom plate taken out on a metal5 tab from the plate edge at (xe, ye) to
# a via down to metal4 at (x, y), in x or in y
proc ota1_bottom_plate {xe ye x y} {
    if {$y == $ye} {
        paint_box metal5 [expr {min($x, $xe) - 0.4}] [expr {$y - 0.4}] [expr {max($x, $xe) + 0.4}] [expr {$y + 0.4}]
    } else {
        paint_box metal5 [expr {$x - 0.4}] [expr {min($y, $ye) - 0.4}] [expr {$x + 0.4}] [expr {max($y, $ye) + 0.4}]
    }
    via 4 $x $y 0.4
}

# GDS records for the marker cell
proc ota1_gds_record {type data} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}

# the layers that Magic does not write around the resistors, as a GDS cell
# of rectangles {layer datatype x1 y1 x2 y2}, read back read-only
proc ota1_write_marks {file name rects} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set out [ota1_gds_record 0x0002 [binary format S 600]]
    append out [ota1_gds_record 0x0102 $stamp] [ota1_gds_record 0x0206 $name]
    # 1 nm database unit in um and in metres
    append out [ota1_gds_record 0x0305 [binary format H16H16 3e4189374bc6a7f0 3944b82fa09b5a54]]
    append out [ota1_gds_record 0x0502 $stamp] [ota1_gds_record 0x0606 $name]
    foreach rect $rects {
        lassign $rect layer datatype x1 y1 x2 y2
        set xy {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append out [ota1_gds_record 0x0800 ""] [ota1_gds_record 0x0D02 [binary format S $layer]]
        append out [ota1_gds_record 0x0E02 [binary format S $datatype]]
        append out [ota1_gds_record 0x1003 [binary format I10 $xy]] [ota1_gds_record 0x1100 ""]
    }
    append out [ota1_gds_record 0x0700 ""] [ota1_gds_record 0x0400 ""]
    set handle [open $file wb]
    puts -nonewline $handle $out
    close $handle
}

# metal3 tracks that would touch another net's
proc ota1_check_tracks {} {
    global ota1_track
    set keys [array names ota1_track]
    foreach a $keys {
        lassign $ota1_track($a) ya xa1 xa2
        foreach b $keys {
            if {[string compare $a $b] >= 0 || [ota1_net $a] eq [ota1_net $b]} continue
            lassign $ota1_track($b) yb xb1 xb2
            if {abs($ya - $yb) < 0.52 && $xa1 < $xb2 + 0.52 && $xb1 < $xa2 + 0.52} {
                error "metal3 of $a ($xa1 to $xa2 at $ya) meets $b ($xb1 to $xb2 at $yb)"
            }
        }
    }
}

proc draw_ota1 {} {
    global ota1_track ota1_rowinfo ota1_count ota1_stripes ota1_links ota1_marks
    array unset ota1_track
    array unset ota1_rowinfo
    array unset ota1_stripes
    set ota1_links {}
    set ota1_marks {}
    set ota1_count 0
    cellname create ota1
    load ota1
    snap internal
    units microns

    # rows, bottom to top: tail, input pair, top sources, pmos cascodes,
    # nmos cascodes with the common-mode pairs, sinks, drivers, output sinks;
    # 2 um between rings
    set halves {F 4 E 5 D 6.5 C 5 B 2 A 4 P 6 H1 5 H2 5}
    set y 0
    set previous 0
    foreach {row half} $halves {
        if {$row ne "F"} {
            set y [expr {$y + $previous + 0.74 + 2.0 + $half + 0.74}]
        }
        set yrow($row) $y
        set previous $half
    }

    set n8 {sg13_lv_nmos 8 2}
    set n10 {sg13_lv_nmos 10 2}

    # tail m3
    set stripes {VSS}
    for {set k 0} {$k < 6} {incr k} {
        lappend stripes TAIL VSS
    }
    ota1_row F $yrow(F) [list [list {*}$n8 2 {} {}] [list {*}$n8 12 $stripes [lrepeat 12 VBN]] [list {*}$n8 2 {} {}]] \
        {TAIL 2.4 VSS 0} {VBN B}

    # input pair m1/m2, abba abba in pairs around a shared tail
    set stripes {TAIL}
    set gates {}
    foreach unit [split ABBAABBA ""] {
        lappend stripes [expr {$unit eq "A" ? "FN" : "FP"}] TAIL
        set gate [expr {$unit eq "A" ? "INP" : "INN"}]
        lappend gates $gate $gate
    }
    ota1_row E $yrow(E) [list [list {*}$n10 2 {} {}] [list {*}$n10 16 $stripes $gates] [list {*}$n10 2 {} {}]] \
        {FN 3.0 VSS 1.5 TAIL 0 FP -3.0} {INP T INN B}

    # top sources m4/m5 on top, with the top diode m27 and its twin m28 outside
    set stripes {VDD}
    for {set k 0} {$k < 5} {incr k} {
        lappend stripes FP VDD
    }
    set m4 [list sg13_lv_pmos 11 0.5 10 $stripes [lrepeat 10 TOP]]
    set dummy {sg13_lv_pmos 11 0.5 2 {} {}}
    set m27 {sg13_lv_pmos 13 0.5 1 {TOP VDD} {TOP.D}}
    set left [concat [ota1_mirror [list $m27] {TOP TOPD TOP.D TOPD.D}] [ota1_mirror [list $dummy] {}] \
        [ota1_mirror [list $m4] {FP FN}]]
    ota1_row D $yrow(D) [concat $left [list $m4 $dummy $m27]] \
        {FP 2.4 FN 2.4 VDD 0 TOP -2.4 TOPD -2.4} {TOP T TOP.D T TOPD.D T}

    # pmos cascodes m6/m7, with the level-shift sources m16/m17 outside
    set right [list {sg13_lv_pmos 10 0.5 4 {FP QP FP QP FP} {CASC CASC CASC CASC}} \
        {sg13_lv_pmos 10 0.5 2 {} {}} {sg13_lv_pmos 8 2 1 {GP VDD} {VBP}}]
    ota1_row C $yrow(C) [concat [ota1_mirror $right {FP FN QP QN GP GN}] $right] \
        {FP 2.4 FN 2.4 VDD 0 QP -2.4 QN -2.4 GP -1.2 GN -1.2} {CASC B VBP T}

    # nmos cascodes m8/m9 around the gref cascode m19, and the common-mode
    # pairs m21/m22 and m23/m24 outside, each pair one device of two fingers
    set right [list {sg13_lv_nmos 4 2 5 {BP QP BP QP BP QP} {VBNC VBNC VBNC VBNC VBNC}} \
        {sg13_lv_nmos 4 1 2 {TOP SENA TOPD} {GREF GP}} {sg13_lv_nmos 4 1 1 {} {}}]
    set centre {{sg13_lv_nmos 4 2 1 {GREF REFC} {VBNC}}}
    ota1_row B $yrow(B) [concat [ota1_mirror $right {BP BN QP QN SENA SENB GP GN}] $centre $right] \
        {QP 1.5 QN 1.5 BP 0.9 BN 0.9 SENA 0.3 SENB 0.3 REFC 0.3 GREF -0.3 TOP -0.9 TOPD -1.5} \
        {VBNC T GP T GN T GREF B}

    # sinks m10/m11 around m20, with the pair tails m25/m26 outside
    set right [list [list {*}$n8 5 {VSS BP VSS BP VSS BP} [lrepeat 5 VBN]] [list {*}$n8 1 {SENA VSS} {VBN}] \
        [list {*}$n8 2 {} {}]]
    set centre [list [list {*}$n8 1 {REFC VSS} {VBN}]]
    ota1_row A $yrow(A) [concat [ota1_mirror $right {BP BN SENA SENB}] $centre $right] \
        {BP 2.4 BN 2.4 VSS 0 SENA -2.4 SENB -2.4 REFC -1.2} {VBN B}

    # drivers m12/m13 around the gref diode m18, with m29/m30 outside
    set stripes {VDD}
    for {set k 0} {$k < 8} {incr k} {
        lappend stripes OUTN VDD
    }
    set right [list [list sg13_lv_pmos 12 0.5 16 $stripes [lrepeat 16 GP]] {sg13_lv_pmos 12 0.5 1 {VDD VBCM} {GP}} \
        {sg13_lv_pmos 12 0.5 2 {} {}}]
    set centre {{sg13_lv_pmos 12 0.5 2 {VDD GREF VDD} {GREF GREF}}}
    ota1_row P $yrow(P) [concat [ota1_mirror $right {OUTN OUTP GP GN}] $centre $right] \
        {OUTP 1.2 OUTN -1.2 VDD 0 VBCM 2.4 GREF -2.4} {GN B GP B GREF B}

    # output sinks m14/m15, 8 and 7 fingers in two rows
    foreach row {H1 H2} nf {8 7} side {T B} {
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$k % 2 ? "OUTN" : "VSS"}]
        }
        set right [list [list {*}$n10 $nf $stripes [lrepeat $nf CMC]] [list {*}$n10 2 {} {}]]
        ota1_row $row $yrow($row) [concat [ota1_mirror $right {OUTN OUTP}] $right] \
            {OUTP 2.4 OUTN 2.4 VSS 0} [list CMC $side]
    }

    # links between and within rows, mirrored where the halves have twins
    foreach sign {-1 1} {
        set p [expr {$sign > 0 ? "P" : "N"}]
        ota1_link [expr {$sign * 7.14}] {F:TAIL E:TAIL}
        ota1_link [expr {$sign * 4.03}] [list E:F$p D:F$p C:F$p]
        ota1_link [expr {$sign * 3.15}] [list C:Q$p B:Q$p]
        ota1_link [expr {$sign * 6.97}] [list B:B$p A:B$p]
        ota1_link [expr {$sign * 15.13}] [list B:SEN[expr {$sign > 0 ? "A" : "B"}] A:SEN[expr {$sign > 0 ? "A" : "B"}]]
        set o [expr {$sign > 0 ? "OUTN" : "OUTP"}]
        ota1_link [expr {$sign * 7.65}] [list P:$o H1:$o H2:$o]
        ota1_link [expr {$sign * 4.08}] {H1:CMC@T H2:CMC@B}
    }
    ota1_link 13.91 {D:TOP D:TOP@T D:TOP.D@T B:TOP}
    ota1_link -13.91 {D:TOPD D:TOPD.D@T B:TOPD}
    ota1_link 0 {P:GREF P:GREF@B B:GREF B:GREF@B}
    ota1_link 1.19 {B:REFC A:REFC}

    # supply bars and the strips beside the rows: qp to r1 and c1, gp up to
    # c1 and c4, r4 from outn to zn; the left strip mirrors it
    set xblock 0
    foreach row [array names ota1_rowinfo] {
        lassign $ota1_rowinfo($row) yc left right
        set xblock [expr {max($xblock, -$left, $right)}]
    }
    set xvss [expr {$xblock + 1.3}]
    set xvdd [expr {$xvss + 1.4}]
    set xq [expr {$xvdd + 1.2}]
    set xr1 [expr {$xq + 0.85}]
    set xg [expr {$xr1 + 2.96}]
    set xr4 [expr {$xg + 1.6}]
    set xc1 [expr {$xr4 + 1.3}]
    set xedge [expr {$xc1 + 27.2}]
    set ybottom -8.0
    set yband [expr {$yrow(H2) + 5.74 + 1.6}]
    set ytop [expr {$yband + 56.2}]
    set yc1 48.0
    set yq 44.0
    set xc4 30.1
    set yc4 [expr {$yband + 28.1}]

    set ydivider 10.0
    set yvddline [expr {$ydivider + (18.5 + 0.56) / 2.0 + 1.3}]
    foreach sign {-1 1} {
        ota1_wire [expr {$sign * $xvss}] $ybottom [expr {$yrow(H2) + 0.4}] 0.8 VSS
        ota1_wire [expr {$sign * $xvdd}] [expr {$yvddline - 0.4}] [expr {$yrow(P) + 0.4}] 0.8 VDD
    }
    ota1_rail F {VSS VSS} 0 $xvss
    ota1_rail E {VSS.L VSS.R} 1.5 $xvss
    ota1_rail D {VDD VDD} 0 $xvdd
    ota1_rail C {VDD VDD} 0 $xvdd
    ota1_rail B {VSS.L VSS.R} 0 $xvss
    ota1_rail A {VSS VSS} 0 $xvss
    ota1_rail P {VDD VDD} 0 $xvdd
    ota1_rail H1 {VSS VSS} 0 $xvss
    ota1_rail H2 {VSS VSS} 0 $xvss

    foreach sign {-1 1} name {2 1} c4 {3 4} r4 {3 4} {
        set p [expr {$sign > 0 ? "P" : "N"}]
        set z [expr {$sign > 0 ? "ZN" : "ZP"}]
        set out [expr {$sign > 0 ? "OUTN" : "OUTP"}]
        set g [expr {$sign * $xg}]
        set q [expr {$sign * $xq}]

        # r1: three 50 um segments in series, qp at the bottom, gp at the top
        set ends [ota1_res rppd R$name 50 3 [expr {$sign * ($xr1 + 0.98)}] [expr {$yq + (50 + 0.56) / 2.0}]]
        if {$sign < 0} {set ends [lreverse $ends]}
        lassign [lindex $ends 0] x1 yb yt
        lassign [lindex $ends 1] x2
        lassign [lindex $ends 2] x3
        ota1_jumper $x1 $x2 $yt
        ota1_jumper $x2 $x3 $yb
        ota1_res_end $x1 $yb
        ota1_track_at R$name:Q$p $yb $x1
        ota1_res_end $x3 $yt
        ota1_track_at R$name:G$p $yt $x3

        # row tracks out to the strip
        ota1_reach B:Q$p $q
        ota1_link $q [list R$name:Q$p B:Q$p]
        ota1_reach C:G$p $g
        ota1_reach B:G$p@T $g
        ota1_reach P:G$p@B $g
        ota1_link $g [list C:G$p B:G$p@T P:G$p@B R$name:G$p]
        ota1_wire $g [ota1_track_y R$name:G$p] [expr {$yband - 1.3}] 0.3 G$p

        # c1/c2 beside the strip: bottom plate to qp, top plate to gp
        set xc [expr {$sign * ($xc1 + 13.6)}]
        ota1_cap C$name 26 $xc $yc1
        ota1_bottom_plate [expr {$sign * $xc1}] 50.5 $q 50.5
        ota1_top_plate $xc 47.0 $g 47.0

        # r4/r3 from the output to the compensation node, and c4/c3 above
        set x4 [expr {$sign * $xr4}]
        set yout [expr {$yrow(H1) + 2.4}]
        set ends [ota1_res rppd R$r4 10 1 $x4 [expr {$yout + (10 + 0.56) / 2.0}]]
        lassign [lindex $ends 0] x4 yb yt
        ota1_res_end $x4 $yb
        ota1_reach H1:$out $x4
        ota1_res_end $x4 $yt 4
        ota1_wire $x4 [expr {$yt - 0.2}] [expr {$yband - 0.8}] 0.3 $z
        ota1_cap C$c4 55 [expr {$sign * $xc4}] $yc4
        ota1_bottom_plate $x4 $yband $x4 [expr {$yband - 0.8}]
        ota1_top_plate [expr {$sign * $xc4}] $yc4 $g [expr {$yband - 1.3}]
    }

    # vbcm diode m31 beside the right strip on the drivers' vbcm track
    ota1_row M31 [ota1_track_y P:VBCM] {{sg13_lv_nmos 9 2 3 {VBCM VSS VBCM VSS} {VBCM.G VBCM.G VBCM.G}}} \
        {VBCM 0 VSS 2.4} {VBCM.G B} [expr {$xc1 + 8.0}]
    ota1_reach P:VBCM [lindex [ota1_xs M31 VBCM] 0]
    ota1_link [lindex [ota1_xs M31 VBCM] 1] {M31:VBCM M31:VBCM.G@B}
    ota1_tap M31 -1 VSS 2.4
    ota1_reach M31:VSS $xvss
    via 3 $xvss [ota1_track_y M31:VSS]

    # casc: the rhigh divider r5-r9 (ten 18.5 um segments, vdd at the left
    # top, vss at the right top), the cascode replica m32 on its tap and m33
    set x0 [expr {$xc1 + 3.0}]
    set ends [ota1_res rhigh R5 18.5 10 [expr {$xc1 + 12.0}] $ydivider]
    set xs {}
    foreach end $ends {
        lassign $end x yb yt
        lappend xs $x
    }
    foreach {a b} {0 1 2 3 4 5 6 7 8 9} {
        ota1_jumper [lindex $xs $a] [lindex $xs $b] $yb
    }
    foreach {a b} {1 2 3 4 5 6 7 8} {
        ota1_jumper [lindex $xs $a] [lindex $xs $b] $yt
    }
    foreach k {0 9} net {VDD VSS} rise {1.3 2.3} {
        set x [lindex $xs $k]
        paint_box metal1 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$yt + $rise + 0.25}]
        ota1_res_end $x [expr {$yt + $rise}]
        ota1_track_at BIAS:$net [expr {$yt + $rise}] $x
    }
    set x [lindex $xs 1]
    paint_box metal1 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$yt + 0.95}]
    ota1_res_end $x [expr {$yt + 0.7}]
    ota1_track_at BIAS:TAP [expr {$yt + 0.7}] $x

    ota1_row M32 [expr {$yt + 0.7}] {{sg13_lv_pmos 1.2 0.5 1 {CASC TAP} {CASC.G}}} {CASC 0 TAP 0} {CASC.G B} $x0
    ota1_reach M32:TAP $x
    ota1_tap M32 1 VDD 0.6
    ota1_reach M32:VDD $xvdd
    ota1_reach BIAS:VDD $xvdd
    via 3 $xvdd [ota1_track_y BIAS:VDD]
    ota1_reach BIAS:VSS $xvss
    via 3 $xvss [ota1_track_y BIAS:VSS]

    ota1_row M33 10.0 {{sg13_lv_nmos 1 2 1 {CASC VSS} {VBN}}} {CASC 0 VSS 0} {VBN B} $x0
    ota1_tap M33 -1 VSS.L 0
    ota1_tap M33 1 VSS 0
    ota1_reach M33:VSS.L $xvss
    via 3 $xvss 10.0
    set xcasc [lindex [ota1_xs M33 CASC] 0]
    ota1_track_at BIAS:CASC 12.0 $xq
    ota1_link $xcasc {M33:CASC BIAS:CASC M32:CASC.G@B M32:CASC}
    ota1_reach C:CASC@B $xq
    ota1_link $xq {BIAS:CASC C:CASC@B}
    ota1_reach F:VBN@B $x0
    ota1_link $x0 {F:VBN@B M33:VBN@B}

    # vdd up between c3 and c4
    ota1_reach P:VDD 0
    via 3 0 $yrow(P) 0.6
    ota1_wire 0 [expr {$yrow(P) - 0.3}] $ytop 0.8 VDD

    # bias ports down to the bottom edge
    foreach {name x key} {VBP -9.0 C:VBP@T VBN -12.5 A:VBN@B VBNC -10.5 B:VBNC@T} {
        set y [ota1_track_y $key]
        ota1_reach $key $x
        via 3 $x $y
        if {$name eq "VBN"} {
            ota1_reach F:VBN@B $x
            via 3 $x [ota1_track_y F:VBN@B]
        }
        ota1_wire $x $ybottom [expr {$y + 0.15}] 0.3 $name
        via 3 $x [expr {$ybottom + 0.3}] 0.6
        set pad($name) $x
    }
    via 3 [expr {-$xvss}] [expr {$ybottom + 0.3}] 0.6

    # signal ports out to the left and right edges
    set xr [lindex [ota1_xs P OUTN] end]
    foreach key {E:INP@T E:INN@B P:OUTP P:OUTN} {
        ota1_reach $key [expr {0.15 - $xedge}]
    }
    ota1_reach P:OUTP $xr
    ota1_reach P:OUTN $xr
    ota1_reach H1:CMC@T [expr {$xedge - 0.15}]
    ota1_reach M31:VBCM [expr {$xedge - 0.15}]

    ota1_check_tracks
    foreach key [array names ota1_track] {
        lassign $ota1_track($key) y x1 x2
        paint_box metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        # a track of one via is under the metal3 minimum area
        if {$x2 - $x1 < 0.2} {
            paint_box metal3 [expr {$x1 - 0.15}] [expr {$y - 0.25}] [expr {$x2 + 0.15}] [expr {$y + 0.25}]
        }
    }

    set xl [expr {-$xedge}]
    set index 1
    foreach {name key} {INP E:INP@T INN E:INN@B OUTP P:OUTP OUTN P:OUTN} {
        set y [ota1_track_y $key]
        port_label $name metal3 $xl [expr {$y - 0.15}] [expr {$xl + 0.3}] [expr {$y + 0.15}] $index
        incr index
    }
    foreach {name key} {CMC H1:CMC@T VBCM M31:VBCM} {
        set y [ota1_track_y $key]
        port_label $name metal3 [expr {$xedge - 0.3}] [expr {$y - 0.15}] $xedge [expr {$y + 0.15}] $index
        incr index
    }
    foreach name {VBP VBN VBNC} {
        set x $pad($name)
        port_label $name metal3 [expr {$x - 0.3}] $ybottom [expr {$x + 0.3}] [expr {$ybottom + 0.6}] $index
        incr index
    }
    via 3 0 [expr {$ytop - 0.3}] 0.6
    port_label VDD metal3 -0.3 [expr {$ytop - 0.6}] 0.3 $ytop 10
    port_label VSS metal3 [expr {-$xvss - 0.3}] $ybottom [expr {0.3 - $xvss}] [expr {$ybottom + 0.6}] 11

    # marker cell for the resistors' EXTBlock and nSD, read back read-only so
    # that Magic copies it into every GDS it writes
    set file [file normalize ota1_marks.gds]
    ota1_write_marks $file ota1_marks $ota1_marks
    gds readonly true
    gds read $file
    load ota1
    box values 0um 0um 0um 0um
    getcell ota1_marks
    select clear
    return [list [expr {2 * $xedge}] [expr {$ytop - $ybottom}]]
}

# switched-capacitor cmfb: a switch row for each half with its metal3 tracks,
# the sense and refresh capacitors to the right, halves mirrored about y = 0

# vertical wire centred on x
proc cmfb_vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc cmfb_hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# a minimum switch at (x, s * 5): source and drain go to their channel tracks
# towards y = 0, the gate to its track outside, the ring to its rail. At this
# size the generator's own source, drain and gate vias come within 0.21 um of
# each other on metal2, so the vias are drawn here: source and drain at the
# stripe centres, the gate through the ring side left without contacts.
proc cmfb_switch {inst type x s source drain gate rail tracks} {
    set y [expr {$s * 5.0}]
    set open [expr {$s > 0 ? "gtc 0" : "gbc 0"}]
    place_device sg13g2::$type $inst $x $y w 0.5 l 0.13 nf 1 guard 1 full_metal 0 viasrc 0 viadrn 0 viagate 0 {*}$open
    foreach net [list $source $drain] dx {-0.255 0.255} {
        set ty [dict get $tracks $net]
        set xs [expr {$x + $dx}]
        paint_box via1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
        paint_box metal2 [expr {$xs - 0.1}] [expr {$y - 0.15}] [expr {$xs + 0.1}] [expr {$y + 0.15}]
        cmfb_vwire metal2 $xs $y $ty 0.2
        via 2 $xs $ty
    }
    set ty [expr {$s * [dict get $tracks $gate]}]
    set yg [expr {$y + $s * 1.3}]
    paint_box metal1 [expr {$x - 0.13}] [expr {min($y + $s * 0.4, $yg)}] [expr {$x + 0.13}] [expr {max($y + $s * 0.4, $yg)}]
    via 1 $x $yg
    cmfb_vwire metal2 $x $yg $ty 0.2
    via 2 $x $ty
    # the unused gate contact on the channel side is widened to the metal1 minimum area
    paint_box metal1 [expr {$x - 0.3}] [expr {min($y - $s * 0.56, $y - $s * 0.39)}] [expr {$x + 0.3}] [expr {max($y - $s * 0.56, $y - $s * 0.39)}]
    set xr [expr {$x + 0.765}]
    set ty [expr {$s * [dict get $tracks $rail]}]
    via 1 $xr $y
    cmfb_vwire metal2 $xr $y $ty
    via 2 $xr $ty
}

# capacitor at (x, y): its top plate comes down at xtop on topmetal1, its
# bottom plate on a metal5 tab at (xbottom, ybottom)
proc cmfb_cap {inst size x y xtop xbottom ybottom} {
    place_device sg13g2::cap_cmim $inst $x $y w $size l $size
    paint_box metal6 [expr {$xtop - 0.8}] [expr {$y - 1.0}] $x [expr {$y + 1.0}]
    paint_box metal5 [expr {$xtop - 0.5}] [expr {$y - 0.5}] [expr {$xtop + 0.5}] [expr {$y + 0.5}]
    paint_box via5 [expr {$xtop - 0.4}] [expr {$y - 0.4}] [expr {$xtop + 0.4}] [expr {$y + 0.4}]
    via 4 $xtop $y
    set edge [expr {$x - $size / 2.0 - 0.6}]
    paint_box metal5 [expr {$xbottom - 0.4}] [expr {$ybottom - 0.45}] [expr {$edge + 0.1}] [expr {$ybottom + 0.45}]
    via 4 $xbottom $ybottom 0.4
}

proc draw_cmfb {} {
    cellname create cmfb
    load cmfb
    snap internal
    units microns

    # track heights: channel nets of the upper half, shared centre nets, and
    # gate and rail tracks of either half (mirrored)
    set upper {OUTP 3.6 TP 3.0 BP 2.4 VCM 0.6 CMC 0.0 VBCM -0.6 P1 6.6 P1B 7.2 P2 7.8 P2B 8.4 VSS 9.2 VDD 9.8}
    set lower {OUTN -3.6 TN -3.0 BN -2.4 VCM 0.6 CMC 0.0 VBCM -0.6 P1 6.6 P1B 7.2 P2 7.8 P2B 8.4 VSS 9.2 VDD 9.8}

    # switches: transmission gates to the refresh top plate, then the bottom plate switches
    foreach s {1 -1} tracks [list $upper $lower] out {OUTP OUTN} top {TP TN} bottom {BP BN} \
        names {{M1 M2 M8 M7 M5 M11} {M3 M4 M10 M9 M6 M12}} {
        lassign $names n1 p1 p2 n2 n3 n4
        cmfb_switch $n1 sg13_lv_nmos 0.0 $s $out $top P1 VSS $tracks
        cmfb_switch $p1 sg13_lv_pmos 3.2 $s $top $out P1B VDD $tracks
        cmfb_switch $p2 sg13_lv_pmos 6.4 $s $top VCM P2B VDD $tracks
        cmfb_switch $n2 sg13_lv_nmos 9.6 $s VCM $top P2 VSS $tracks
        cmfb_switch $n3 sg13_lv_nmos 12.8 $s CMC $bottom P1 VSS $tracks
        cmfb_switch $n4 sg13_lv_nmos 16.0 $s VBCM $bottom P2 VSS $tracks
    }

    # sense capacitors c1/c2 and refresh capacitors c3/c4
    foreach s {1 -1} sense {C1 C2} refresh {C3 C4} {
        cmfb_cap $sense 18.2 30.0 [expr {$s * 11.0}] 18.8 17.8 [expr {$s * 3.0}]
        cmfb_cap $refresh 12.86 50.23 [expr {$s * 8.4}] 41.7 41.7 [expr {$s * 2.4}]
        cmfb_vwire metal4 18.8 [expr {$s * 11.0}] [expr {$s * 3.6}]
        via 3 18.8 [expr {$s * 3.6}]
        cmfb_vwire metal4 17.8 [expr {$s * 3.0}] 0.0
        cmfb_vwire metal4 41.7 [expr {$s * 8.4}] [expr {$s * 3.0}]
        via 3 41.7 [expr {$s * 3.0}]
        via 3 41.7 [expr {$s * 2.4}] 0.4
    }
    via 3 17.8 0.0

    # channel and centre tracks
    set xleft -9.8
    cmfb_hwire metal3 3.6 [expr {$xleft + 0.15}] 18.8
    cmfb_hwire metal3 -3.6 [expr {$xleft + 0.15}] 18.8
    cmfb_hwire metal3 0.0 [expr {$xleft + 0.15}] 17.8
    foreach s {1 -1} {
        cmfb_hwire metal3 [expr {$s * 3.0}] -0.255 41.7
        cmfb_hwire metal3 [expr {$s * 2.4}] 13.055 41.7
    }
    cmfb_hwire metal3 0.6 -4.4 9.345
    cmfb_hwire metal3 -0.6 -5.0 15.745

    # phase, reference and supply lines down the left side
    set ytop 24.0
    set ybottom -24.0
    foreach {net x} {P1 -2.0 P1B -2.6 P2 -3.2 P2B -3.8} {
        set y [dict get $upper $net]
        cmfb_vwire metal4 $x [expr {$ytop - 0.15}] [expr {-$y}]
        foreach s {1 -1} {
            via 3 $x [expr {$s * $y}]
        }
    }
    foreach {net x xend} {P1 -2.0 12.8 P1B -2.6 3.2 P2 -3.2 16.0 P2B -3.8 6.4} {
        foreach s {1 -1} {
            cmfb_hwire metal3 [expr {$s * [dict get $upper $net]}] $x $xend
        }
    }
    foreach {net x} {VCM -4.4 VBCM -5.0} {
        set y [dict get $upper $net]
        cmfb_vwire metal4 $x [expr {$ytop - 0.15}] $y
        via 3 $x $y
    }
    foreach s {1 -1} {
        cmfb_hwire metal3 [expr {$s * 9.2}] -6.2 16.765
        cmfb_hwire metal3 [expr {$s * 9.8}] -5.6 7.165
        via 3 -6.2 [expr {$s * 9.2}]
        via 3 -5.6 [expr {$s * 9.8}]
    }
    cmfb_vwire metal4 -6.2 [expr {$ybottom + 0.15}] 9.2
    cmfb_vwire metal4 -5.6 -9.8 [expr {$ytop - 0.15}]

    # ports
    set index 1
    foreach {name y} {OUTP 3.6 OUTN -3.6 CMC 0.0} {
        pin_label $name $xleft [expr {$y - 0.15}] [expr {$xleft + 0.3}] [expr {$y + 0.15}] $index
        incr index
    }
    foreach {name x} {VCM -4.4 VBCM -5.0 P1 -2.0 P1B -2.6 P2 -3.2 P2B -3.8 VDD -5.6} {
        via 3 $x [expr {$ytop - 0.15}]
        pin_label $name [expr {$x - 0.15}] [expr {$ytop - 0.6}] [expr {$x + 0.15}] $ytop $index
        incr index
    }
    via 3 -6.2 [expr {$ybottom + 0.15}]
    pin_label VSS -6.35 $ybottom -6.05 [expr {$ybottom + 0.6}] 11
    select clear
}

# int1_sw: CDS switch and capacitor network of the first integrator

# unit array, rows from y = +3 down to -3; the lower rows mirror the upper ones with p and n swapped
set int1_sw_rows {
    {CINTP CINTN CSN   CSP    CSN   CSP   CINTP CINTN}
    {CINTN CINTP CREFP CPAIRP CCDSN CREFN CINTN CINTP}
    {CINTP CCDSP CCDSP CSN    CSP   CCDSN CCDSP CINTN}
    {CSN   CSP   CSP   CSN    CSP   CSN   CSN   CSP}
    {CINTN CCDSN CCDSN CSP    CSN   CCDSP CCDSN CINTP}
    {CINTP CINTN CREFN CPAIRN CCDSP CREFP CINTP CINTN}
    {CINTN CINTP CSP   CSN    CSP   CSN   CINTN CINTP}
}

# plates of each unit: top (TopMetal1), bottom (Metal5)
array set int1_sw_plates {
    CSP {SP AP}     CSN {SN AN}
    CREFP {SP RP}   CREFN {SN RN}
    CCDSP {SP XP}   CCDSN {SN XN}
    CINTP {IP JP}   CINTN {IN JN}
    CPAIRP {IP VSS} CPAIRN {IN VSS}
}

# horizontal Metal3 lines above the array (p half); the n half mirrors them below
set int1_sw_lines {VSS AP RP XP JP SP IP OUTP VINP VCM RNP RPP VREFN VREFP VCMI VDD
    P1 P1B P2 P2B P1E P2E RST D}
set int1_sw_shared {VSS VCM VREFN VREFP VCMI VDD P1 P1B P2 RST}

# the reset-steering nets take the heights of lines that stay clear of their
# spans, so that the band keeps its height
array set int1_sw_host {
    P2EB P2E XON P1B SUMN OUTP ONN D XOS IP SUMS IP INTS IP ONS IP
    XOG VINP XOGB VCM SUMG RNP INTG RPP ONG VREFN ONGB VREFP
}

proc int1_sw_square {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal1 up to metal4 at one point
proc int1_sw_stack14 {x y} {
    foreach layer {metal1 metal2 metal3} {
        int1_sw_square $layer $x $y 0.7
    }
    foreach via {via1 via2 via3} {
        int1_sw_square $via $x $y 0.4
    }
}

# a tap for a line: net, half (1 above, -1 below), x
proc int1_sw_tap {net half x} {
    global int1_sw_taps
    lappend int1_sw_taps($net,$half) $x
}

proc int1_sw_line_y {net half} {
    global int1_sw_lines int1_sw_band0 int1_sw_host
    if {[info exists int1_sw_host($net)]} {
        set net $int1_sw_host($net)
    }
    set k [lsearch $int1_sw_lines $net]
    if {$k < 0} {
        # n half names sit on the p half's line
        set k [lsearch $int1_sw_lines [int1_sw_pname $net]]
    }
    return [expr {$half * ($int1_sw_band0 + 1.6 * $k)}]
}

proc int1_sw_pname {net} {
    array set map {AN AP RN RP XN XP JN JP SN SP IN IP OUTN OUTP VINN VINP RNN RNP RPN RPP DB D}
    if {[info exists map($net)]} {return $map($net)}
    return $net
}

proc int1_sw_nname {net} {
    array set map {AP AN RP RN XP XN JP JN SP SN IP IN OUTP OUTN VINP VINN RNP RNN RPP RPN D DB}
    if {[info exists map($net)]} {return $map($net)}
    return $net
}

# metal4 from (x, y) to the net's line, with via3 at both ends; toward is
# the direction of the band from y, by default the half's own
proc int1_sw_riser {net half x y {width 0.4} {toward {}}} {
    if {$toward eq ""} {set toward $half}
    set ly [int1_sw_line_y $net $half]
    set h [expr {$width / 2.0}]
    paint_box metal4 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$ly + $toward * 0.4}]
    int1_sw_square via3 $x $ly 0.4
    int1_sw_tap $net $half $x
}

# one switch: generator device centred at (x, yc), terminals a (outer strips),
# b (inner strips) and g taken up (toward 1) or down (toward -1) to their
# lines in the half
proc int1_sw_switch {name type half x yc w l nf a b g {toward {}}} {
    if {$toward eq ""} {set toward $half}
    set pitch [expr {$l + 0.38}]
    set bx [expr {$nf / 2.0 * $pitch + 0.97}]
    set by [expr {$w / 2.0 + 1.05}]
    # at l = 0.13 um the generator's separate gate contacts come 0.08 um apart
    # on metal1, so the fingers' gates are joined by the generator instead
    set options {}
    if {$nf > 1 && $l < 0.2} {
        set options {conn_gates 1}
    }
    place_device sg13g2::sg13_lv_$type $name $x $yc w $w l $l nf $nf guard 1 {*}$options

    set yg [expr {$yc + $toward * ($w / 2.0 + 0.22)}]
    set xa [expr {$x - 0.6}]
    set xgr [expr {$x + 0.6}]
    if {$w < 2.0} {
        # a 1 um finger has no room for two straps between its stripe ends,
        # so each stripe gets its own pad at the centre and b rises beside g
        if {$nf != 1} {
            error "int1_sw_switch: $name has $nf fingers of $w um"
        }
        set ya $yc
        set yb $yc
        set xb [expr {$x + 0.255}]
        set xgr [expr {$x + 0.9}]
        int1_sw_square via2 [expr {$x - 0.255}] $yc 0.2
        int1_sw_square via2 $xb $yc 0.2
        paint_box metal3 [expr {$x - 0.75}] [expr {$yc - 0.15}] [expr {$x - 0.155}] [expr {$yc + 0.15}]
        paint_box metal3 [expr {$xb - 0.15}] [expr {$yc - 0.25}] [expr {$xb + 0.15}] [expr {$yc + 0.25}]
    } else {
        set ya [expr {$yc + $toward * $w / 4.0}]
        set yb [expr {$yc - $toward * $w / 4.0}]
        set xb $x
        set xl [expr {$x - $bx + 0.3}]
        set xr [expr {$x + $bx - 0.3}]
        paint_box metal3 $xl [expr {$ya - 0.2}] $xr [expr {$ya + 0.2}]
        paint_box metal3 $xl [expr {$yb - 0.2}] $xr [expr {$yb + 0.2}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
            set yv [expr {$i % 2 == 0 ? $ya : $yb}]
            paint_box via2 [expr {$xs - 0.1}] [expr {$yv - 0.2}] [expr {$xs + 0.1}] [expr {$yv + 0.2}]
        }
    }
    set xg0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set xg1 [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    paint_box metal3 [expr {min($xg0 - 0.2, $x - 0.75)}] [expr {$yg - 0.15}] \
        [expr {max($xg1 + 0.2, $xgr + 0.15)}] [expr {$yg + 0.15}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$xg0 + $i * $pitch}]
        int1_sw_square via2 $xg $yg 0.2
        # the generator's gate pads are under the metal2 minimum area
        foreach side {1 -1} {
            paint_box metal2 [expr {$xg - 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.075)}] \
                [expr {$xg + 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.665)}]
        }
    }

    # terminals up to the lines
    int1_sw_square via3 $xa $ya 0.3
    int1_sw_riser $a $half $xa $ya 0.3 $toward
    int1_sw_square via3 $xb $yb 0.3
    int1_sw_riser $b $half $xb $yb 0.3 $toward
    int1_sw_square via3 $xgr $yg 0.3
    int1_sw_riser $g $half $xgr $yg 0.3 $toward

    return [list [expr {$yc - $toward * ($by - 0.46)}] $bx $by]
}

# a row of switches hanging below the line band (mirrored for half -1), with
# a metal1 bulk rail beyond each well group taken to its line at the group's
# outer end; edge and toward place a row on the far side of the band instead
proc int1_sw_row {half x0 devices {toward {}} {edge {}}} {
    global int1_sw_band0
    if {$toward eq ""} {set toward $half}
    if {$edge eq ""} {set edge [expr {$half * ($int1_sw_band0 - 0.4 - 2.5)}]}
    set x $x0
    set groups {}
    foreach dev $devices {
        lassign $dev name type w l nf a b g
        set pitch [expr {$l + 0.38}]
        set bx [expr {$nf / 2.0 * $pitch + 0.97}]
        set by [expr {$w / 2.0 + 1.05}]
        if {[llength $groups] > 0 && [lindex $groups end 0] ne $type} {
            set x [expr {$x + 3.0}]
        }
        set xc [expr {$x + $bx}]
        set yc [expr {$edge - $toward * $by}]
        if {$half < 0} {
            set nname [int1_sw_nname $a]
            set a $nname
            set b [int1_sw_nname $b]
            set g [int1_sw_nname $g]
        }
        set ring [int1_sw_switch $name $type $half $xc $yc $w $l $nf $a $b $g $toward]
        lappend groups [list $type $xc [lindex $ring 0] $by]
        set x [expr {$xc + $bx + 1.2}]
    }

    # bulk rails
    array set first {}
    foreach grp $groups {
        set type [lindex $grp 0]
        if {![info exists first($type)]} {set first($type) [lindex $grp 1]}
    }
    foreach type {nmos pmos} net {VSS VDD} other {pmos nmos} {
        set xs {}
        set bottom 1e9
        foreach grp $groups {
            lassign $grp t xc yring by
            if {$t ne $type} continue
            lappend xs $xc
            set bottom [expr {min($bottom, $toward * $yring)}]
        }
        if {[llength $xs] == 0} continue
        set rail [expr {$bottom - 0.08 - 0.9}]
        foreach grp $groups {
            lassign $grp t xc yring by
            if {$t ne $type} continue
            paint_box metal1 [expr {$xc - 0.3}] [expr {$toward * ($rail + 0.3)}] \
                [expr {$xc + 0.3}] [expr {$yring + $toward * 0.08}]
        }
        set left [expr {$type eq "nmos"}]
        if {[info exists first($other)]} {
            set left [expr {$first($type) < $first($other)}]
        }
        if {$left} {
            set xa [expr {[lindex $xs 0] - 3.0}]
            set xb [expr {[lindex $xs end] + 0.3}]
            set xend $xa
        } else {
            set xa [expr {[lindex $xs 0] - 0.3}]
            set xb [expr {[lindex $xs end] + 3.0}]
            set xend $xb
        }
        paint_box metal1 [expr {$xa - 0.35}] [expr {$toward * ($rail - 0.3)}] \
            [expr {$xb + 0.35}] [expr {$toward * ($rail + 0.3)}]
        int1_sw_stack14 $xend [expr {$toward * $rail}]
        int1_sw_riser $net $half $xend [expr {$toward * $rail}] 0.6 $toward
    }
    return $x
}

# width of a row from x0 to the end that int1_sw_row returns
proc int1_sw_row_width {devices} {
    set width 0.0
    set previous {}
    foreach dev $devices {
        lassign $dev name type w l nf
        if {$previous ne "" && $previous ne $type} {
            set width [expr {$width + 3.0}]
        }
        set width [expr {$width + $nf * ($l + 0.38) + 1.94 + 1.2}]
        set previous $type
    }
    return $width
}

# a switch row of the p half above the array and its n twin below; returns the row's end
proc int1_sw_rows {x0 devices} {
    set xend [int1_sw_row 1 $x0 $devices]
    foreach dev $devices {
        lset dev 0 [string replace [lindex $dev 0] end end n]
        lappend twins $dev
    }
    int1_sw_row -1 $x0 $twins
    return $xend
}

proc draw_int1_sw {} {
    global int1_sw_rows int1_sw_plates int1_sw_lines int1_sw_shared int1_sw_band0 int1_sw_taps
    array unset int1_sw_taps
    load int1_sw -silent
    select top cell
    erase

    set h5 13.485
    set hc 12.685
    set order {AP AN RP RN XP XN JP JN VSS}

    # lane nets of each column
    set nmax 0
    for {set c 0} {$c < 8} {incr c} {
        set nets {}
        foreach row $int1_sw_rows {
            lappend nets [lindex $int1_sw_plates([lindex $row $c]) 1]
        }
        set lane($c) {}
        foreach n $order {
            if {[lsearch $nets $n] >= 0} {lappend lane($c) $n}
        }
        set nmax [expr {max($nmax, [llength $lane($c)])}]
    }
    set lanew [expr {2.0 + 1.2 * $nmax}]

    # rows: y index 4 and -4 are the dummy ring
    set gap1 4.5
    set gap4 17.5
    set yr(0) 0.0
    set yr(1) [expr {2 * $h5 + $gap1}]
    for {set y 2} {$y <= 4} {incr y} {
        set yr($y) [expr {$yr([expr {$y - 1}]) + 2 * $h5 + $gap4}]
    }
    for {set y 1} {$y <= 4} {incr y} {
        set yr(-$y) [expr {-$yr($y)}]
    }
    set int1_sw_band0 [expr {$yr(4) + $h5 + 3.0}]

    # left switches, then the array to their right
    set leftp {
        {xminnp nmos 8 0.5 2 VINP AP P1}
        {xmavp nmos 15 0.5 2 VCM AP P2}
        {xmrvp nmos 8 0.5 1 VCM RP P2}
        {xmrnpp nmos 3 0.13 1 RNP RP P1}
        {xmrndp nmos 3 0.13 1 VREFN RNP D}
        {xminpp pmos 8 0.5 2 VINP AP P1B}
        {xmrppp pmos 6 0.13 1 RPP RP P1B}
        {xmrpdp pmos 6 0.13 1 VREFP RPP D}
    }
    set x0 [expr {5.0 + 1.0 * [llength $int1_sw_shared] + 4.0}]
    set xend [int1_sw_rows $x0 $leftp]

    set xc(-1) [expr {$xend + 4.0 + $h5}]
    for {set c 0} {$c < 8} {incr c} {
        set xc($c) [expr {$xc([expr {$c - 1}]) + 2 * $h5 + $lanew}]
    }
    set xc(8) [expr {$xc(7) + 2 * $h5 + 3.0}]

    # units
    set units {}
    for {set r 0} {$r < 7} {incr r} {
        set y [expr {3 - $r}]
        for {set c 0} {$c < 8} {incr c} {
            set kind [lindex $int1_sw_rows $r $c]
            lappend units [list $kind $c $y]
        }
    }
    for {set c -1} {$c <= 8} {incr c} {
        lappend units [list DUMMY $c 4] [list DUMMY $c -4]
    }
    for {set y -3} {$y <= 3} {incr y} {
        lappend units [list DUMMY -1 $y] [list DUMMY 8 $y]
    }
    set count 0
    foreach u $units {
        lassign $u kind c y
        set name [string tolower "x${kind}_$count"]
        incr count
        place_device sg13g2::cap_cmim $name $xc($c) $yr($y) w 25.765 l 25.765
    }

    # dummy ring: both plates strapped and taken to vss
    for {set c -1} {$c < 8} {incr c} {
        set c1 [expr {$c + 1}]
        foreach y {4 -4} {
            paint_box metal5 [expr {$xc($c) + $h5 - 0.1}] [expr {$yr($y) - 2}] \
                [expr {$xc($c1) - $h5 + 0.1}] [expr {$yr($y) + 2}]
            paint_box metal6 [expr {$xc($c) + $hc - 0.1}] [expr {$yr($y) - 2}] \
                [expr {$xc($c1) - $hc + 0.1}] [expr {$yr($y) + 2}]
            int1_sw_square via5 [expr {($xc($c) + $xc($c1)) / 2.0}] $yr($y) 1.0
        }
    }
    for {set y -4} {$y < 4} {incr y} {
        set y1 [expr {$y + 1}]
        foreach c {-1 8} {
            paint_box metal5 [expr {$xc($c) - 2}] [expr {$yr($y) + $h5 - 0.1}] \
                [expr {$xc($c) + 2}] [expr {$yr($y1) - $h5 + 0.1}]
            paint_box metal6 [expr {$xc($c) - 2}] [expr {$yr($y) + $hc - 0.1}] \
                [expr {$xc($c) + 2}] [expr {$yr($y1) - $hc + 0.1}]
        }
    }
    foreach c {-1 3 8} {
        foreach half {1 -1} {
            set ly [int1_sw_line_y VSS $half]
            paint_box metal5 [expr {$xc($c) - 1}] [expr {$half * ($yr(4) + $h5 - 0.1)}] \
                [expr {$xc($c) + 1}] [expr {$ly + $half * 0.5}]
            int1_sw_square metal4 $xc($c) $ly 0.8
            int1_sw_square via4 $xc($c) $ly 0.6
            int1_sw_square via3 $xc($c) $ly 0.6
            int1_sw_tap VSS $half $xc($c)
        }
    }

    # bottom plates: metal5 tab into the lane on the unit's left, metal4 track to the line
    foreach u $units {
        lassign $u kind c y
        if {$kind eq "DUMMY"} continue
        set net [lindex $int1_sw_plates($kind) 1]
        set idx [lsearch $lane($c) $net]
        set tx [expr {$xc([expr {$c - 1}]) + $h5 + 1.6 + 1.2 * $idx}]
        paint_box metal5 [expr {$tx - 0.3}] [expr {$yr($y) - 0.5}] \
            [expr {$xc($c) - $h5 + 0.5}] [expr {$yr($y) + 0.5}]
        int1_sw_square via4 $tx $yr($y) 0.4
        lappend reach($c,$net) $yr($y)
    }
    for {set c 0} {$c < 8} {incr c} {
        foreach net $lane($c) {
            set idx [lsearch $lane($c) $net]
            set tx [expr {$xc([expr {$c - 1}]) + $h5 + 1.6 + 1.2 * $idx}]
            set ys $reach($c,$net)
            if {$net eq "VSS"} {
                set y1 [expr {[int1_sw_line_y VSS 1] + 0.4}]
                set y2 [expr {[int1_sw_line_y VSS -1] - 0.4}]
                int1_sw_tap VSS 1 $tx
                int1_sw_tap VSS -1 $tx
                int1_sw_square via3 $tx [int1_sw_line_y VSS -1] 0.6
            } elseif {[lsearch {AP RP XP JP} $net] >= 0} {
                set y1 [expr {[int1_sw_line_y $net 1] + 0.4}]
                set y2 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
                int1_sw_tap $net 1 $tx
            } else {
                set y1 [expr {[int1_sw_line_y $net -1] - 0.4}]
                set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
                int1_sw_tap $net -1 $tx
            }
            paint_box metal4 [expr {$tx - 0.3}] $y1 [expr {$tx + 0.3}] $y2
            set ly [expr {$y1 > 0 ? $y1 - 0.4 : $y1 + 0.4}]
            if {$net eq "VSS"} {set ly [int1_sw_line_y VSS 1]}
            int1_sw_square via3 $tx $ly 0.6
        }
    }

    # top plates: topmetal1 tab to a topmetal2 track in the gap, tracks to topmetal1 trunks
    set trunks {IP SP SN IN}
    for {set k 0} {$k < 4} {incr k} {
        set trunkx([lindex $trunks $k]) [expr {$xc(8) + $h5 + 4.0 + 5.0 * $k}]
    }
    foreach u $units {
        lassign $u kind c y
        if {$kind eq "DUMMY"} continue
        set net [lindex $int1_sw_plates($kind) 0]
        if {$y > 0 || ($y == 0 && $net eq "SP")} {
            set side 1
            set j [lsearch {SP SN IP IN} $net]
        } else {
            set side -1
            set j [lsearch {SN SP IN IP} $net]
        }
        if {$y == 0} {set j 0}
        set ty [expr {$yr($y) + $side * ($h5 + 1.9 + 4.4 * $j)}]
        paint_box metal6 [expr {$xc($c) - 1.2}] [expr {$yr($y) + $side * ($hc - 0.1)}] \
            [expr {$xc($c) + 1.2}] [expr {$ty + $side * 1.1}]
        int1_sw_square via6 $xc($c) $ty 2.0
        lappend track($net,$ty) $xc($c)
    }
    foreach key [array names track] {
        lassign [split $key ,] net ty
        set tx $trunkx($net)
        set xa [expr {[tcl::mathfunc::min {*}$track($key)] - 1.5}]
        paint_box metal7 $xa [expr {$ty - 1.1}] [expr {$tx + 1.5}] [expr {$ty + 1.1}]
        int1_sw_square via6 $tx $ty 2.0
        lappend tracky($net) $ty
    }
    foreach net $trunks {
        set tx $trunkx($net)
        if {$net eq "SP" || $net eq "IP"} {set half 1} else {set half -1}
        set ly [int1_sw_line_y $net $half]
        if {$half > 0} {
            set yfar [expr {[tcl::mathfunc::min {*}$tracky($net)] - 1.1}]
        } else {
            set yfar [expr {[tcl::mathfunc::max {*}$tracky($net)] + 1.1}]
        }
        paint_box metal6 [expr {$tx - 1.5}] $yfar [expr {$tx + 1.5}] [expr {$ly + $half * 1.2}]
        int1_sw_square metal5 $tx $ly 1.8
        int1_sw_square via5 $tx $ly 1.2
        int1_sw_square metal4 $tx $ly 0.8
        int1_sw_square via4 $tx $ly 0.6
        int1_sw_square via3 $tx $ly 0.6
        int1_sw_tap $net $half $tx
    }

    # right switches
    set rightp {
        {xmintp nmos 10 0.13 1 SP IP INTG}
        {xmsump nmos 10 0.13 1 VCMI SP SUMG}
        {xmrstp nmos 8 0.5 1 JP IP RST}
        {xmxonp nmos 10 0.5 2 OUTP XP XOG}
        {xmonnp nmos 9 0.5 4 OUTP JP ONG}
        {xmxopp pmos 10 0.5 2 OUTP XP XOGB}
        {xmonpp pmos 9 0.5 4 OUTP JP ONGB}
    }
    set xr0 [expr {$trunkx(IN) + 1.5 + 4.0}]
    set xright [int1_sw_rows $xr0 $rightp]

    # reset steering, one row above the band ending short of the trunks. Its
    # nmos risers reach down to the vss line, so the nmos group must stand
    # right of the last lanes, while the pmos risers end above every lane.
    set steering {
        {xmg1c pmos 4 0.13 1 VDD XOS RST}
        {xmg1d pmos 4 0.13 1 XON XOS P1}
        {xmg4c pmos 4 0.13 1 VDD SUMS RST}
        {xmg4d pmos 4 0.13 1 SUMN SUMS P1E}
        {xmg6c pmos 4 0.13 1 VDD INTS RST}
        {xmg6d pmos 4 0.13 1 INTG INTS P2EB}
        {xmg7c pmos 4 0.13 1 VDD ONS RST}
        {xmg7d pmos 4 0.13 1 ONN ONS P2B}
        {xmg5b pmos 2.5 0.13 1 VDD SUMG SUMN}
        {xmg2b pmos 2.5 0.13 4 VDD XOG XON}
        {xmg3b pmos 2.5 0.13 4 VDD XOGB XOG}
        {xmg8b pmos 2.5 0.13 4 VDD ONGB ONN}
        {xmg9b pmos 2.5 0.13 4 VDD ONG ONGB}
        {xmg9a nmos 2 0.13 2 VSS ONG ONGB}
        {xmg8a nmos 2 0.13 2 VSS ONGB ONN}
        {xmg3a nmos 2 0.13 2 VSS XOGB XOG}
        {xmg2a nmos 2 0.13 2 VSS XOG XON}
        {xmg5a nmos 1 0.13 1 VSS SUMG SUMN}
        {xmg1a nmos 1 0.13 1 VSS XON P1}
        {xmg1b nmos 1 0.13 1 VSS XON RST}
        {xmg4a nmos 1 0.13 1 VSS SUMN P1E}
        {xmg4b nmos 1 0.13 1 VSS SUMN RST}
        {xmg6a nmos 1 0.13 1 VSS INTG P2EB}
        {xmg6b nmos 1 0.13 1 VSS INTG RST}
        {xmg7a nmos 1 0.13 1 VSS ONN P2B}
        {xmg7b nmos 1 0.13 1 VSS ONN RST}
    }
    set xs0 [expr {$trunkx(IP) - 2.0 - [int1_sw_row_width $steering]}]
    set edge [expr {[int1_sw_line_y D 1] + 0.4 + 2.5}]
    int1_sw_row 1 $xs0 $steering -1 $edge

    # steering outputs: a metal4 riser joins the two lines at the right edge
    set k 0
    foreach net {INTG SUMG XOG ONG XOGB ONGB} {
        set x [expr {$xright + 0.5 + 1.0 * $k}]
        set y1 [int1_sw_line_y $net 1]
        set y2 [int1_sw_line_y $net -1]
        paint_box metal4 [expr {$x - 0.25}] [expr {$y2 - 0.4}] [expr {$x + 0.25}] [expr {$y1 + 0.4}]
        int1_sw_square via3 $x $y1 0.4
        int1_sw_square via3 $x $y2 0.4
        int1_sw_tap $net 1 $x
        int1_sw_tap $net -1 $x
        incr k
    }
    set xmax [expr {$x + 3.0}]

    # shared nets: a metal4 riser joins the two lines near the left edge
    set k 0
    foreach net $int1_sw_shared {
        set x [expr {5.0 + 1.0 * $k}]
        set y1 [int1_sw_line_y $net 1]
        set y2 [int1_sw_line_y $net -1]
        paint_box metal4 [expr {$x - 0.25}] [expr {$y2 - 0.4}] [expr {$x + 0.25}] [expr {$y1 + 0.4}]
        int1_sw_square via3 $x $y1 0.4
        int1_sw_square via3 $x $y2 0.4
        int1_sw_tap $net 1 $x
        int1_sw_tap $net -1 $x
        incr k
    }

    # ports on lines: left and right edges
    set left {VINP VINN VREFP VREFN VCM VCMI VDD VSS}
    set right {SP SN XP XN OUTP OUTN}
    foreach net $left {
        set half [expr {$net eq "VINN" ? -1 : 1}]
        int1_sw_tap $net $half 0.0
    }
    foreach net $right {
        set half [expr {[lsearch {SN XN OUTN} $net] >= 0 ? -1 : 1}]
        int1_sw_tap $net $half $xmax
    }

    # phase ports: metal4 from the line to a metal3 pad on the top or bottom edge
    set ytop [expr {[int1_sw_line_y D 1] + 3.5}]
    set phases {P1 P1B P1E P1EB P2 P2B P2E P2EB D RST}
    set k 0
    foreach net $phases {
        set x [expr {$xc(0) + 20.0 * $k}]
        if {[lsearch {P1EB P2E} $net] < 0} {
            set ly [int1_sw_line_y $net 1]
            paint_box metal4 [expr {$x - 0.3}] [expr {$ly - 0.4}] [expr {$x + 0.3}] $ytop
            int1_sw_square via3 $x $ly 0.4
            paint_box metal3 [expr {$x - 0.4}] [expr {$ly - 0.4}] [expr {$x + 0.4}] [expr {$ly + 0.4}]
            int1_sw_square via3 $x [expr {$ytop - 0.5}] 0.4
            int1_sw_tap $net 1 $x
        }
        paint_box metal3 [expr {$x - 0.5}] [expr {$ytop - 1.0}] [expr {$x + 0.5}] $ytop
        set pad($net) [list [expr {$x - 0.5}] [expr {$ytop - 1.0}] [expr {$x + 0.5}] $ytop]
        incr k
    }
    set x [expr {$xc(0) + 20.0 * 8}]
    set ly [int1_sw_line_y DB -1]
    paint_box metal4 [expr {$x - 0.3}] [expr {-$ytop}] [expr {$x + 0.3}] [expr {$ly + 0.4}]
    int1_sw_square via3 $x $ly 0.4
    int1_sw_square via3 $x [expr {-$ytop + 0.5}] 0.4
    int1_sw_tap DB -1 $x
    paint_box metal3 [expr {$x - 0.5}] [expr {-$ytop}] [expr {$x + 0.5}] [expr {-$ytop + 1.0}]
    set pad(DB) [list [expr {$x - 0.5}] [expr {-$ytop}] [expr {$x + 0.5}] [expr {-$ytop + 1.0}]]

    # lines, checked against other nets at the same height
    set spans {}
    foreach key [array names int1_sw_taps] {
        lassign [split $key ,] net half
        set xs $int1_sw_taps($key)
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        if {$xa < 0} {set xa 0.0}
        if {$xb > $xmax} {set xb $xmax}
        set ly [int1_sw_line_y $net $half]
        foreach other $spans {
            lassign $other onet oy oa ob
            if {abs($oy - $ly) < 0.01 && $xa < $ob + 1.0 && $oa < $xb + 1.0} {
                error "line $net ($xa to $xb at $ly) meets $onet ($oa to $ob)"
            }
        }
        lappend spans [list $net $ly $xa $xb]
        paint_box metal3 $xa [expr {$ly - 0.4}] $xb [expr {$ly + 0.4}]
    }

    # port labels in subcircuit order
    set ports {VINP VINN VREFP VREFN VCM VCMI SP SN XP XN OUTP OUTN P1 P1B P1E P1EB
        P2 P2B P2E P2EB D DB RST VDD VSS}
    set index 1
    foreach net $ports {
        if {[info exists pad($net)]} {
            lassign $pad($net) xa ya xb yb
        } else {
            set half [expr {[lsearch {VINN SN XN OUTN} $net] >= 0 ? -1 : 1}]
            set ly [int1_sw_line_y $net $half]
            if {[lsearch $left $net] >= 0} {
                set xa 0.0
                set xb 1.0
            } else {
                set xa [expr {$xmax - 1.0}]
                set xb $xmax
            }
            set ya [expr {$ly - 0.4}]
            set yb [expr {$ly + 0.4}]
        }
        box values $xa $ya $xb $yb
        label $net c metal3
        port make $index
        incr index
    }

    return [list $xmax [expr {2 * $ytop}]]
}

# int1 level: int1_sw on the left, ota1 in the channel's centre line, cmfb
# right of ota1, phase and reference buses above, bias ports and supplies below

# pin centre of a leaf's port, in the leaf's own coordinates
proc int1_pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc int1_bbox {cell} {
    load $cell
    select top cell
    return [box values]
}

# metal3 runs horizontal, metal4 vertical, a via wherever the layer changes;
# the ends are metal3 pins unless told (the cmfb's supply-side pins sit on
# its own via, which a second one would overlap)
proc int1_route {width points {first 3} {last 3}} {
    set h [expr {$width / 2.0}]
    set layers [list $first]
    lassign [lindex $points 0] x0 y0
    foreach point [lrange $points 1 end] {
        lassign $point x y
        if {$y == $y0} {
            paint_box metal3 [expr {min($x0, $x) - $h}] [expr {$y - $h}] [expr {max($x0, $x) + $h}] [expr {$y + $h}]
            lappend layers 3
        } elseif {$x == $x0} {
            paint_box metal4 [expr {$x - $h}] [expr {min($y0, $y) - $h}] [expr {$x + $h}] [expr {max($y0, $y) + $h}]
            lappend layers 4
        } else {
            error "int1_route: diagonal step to $x $y"
        }
        set x0 $x
        set y0 $y
    }
    lappend layers $last
    for {set i 0} {$i < [llength $points]} {incr i} {
        if {[lindex $layers $i] != [lindex $layers [expr {$i + 1}]]} {
            via 3 {*}[lindex $points $i]
        }
    }
}

# top-level port over a leaf's pin or a rail
proc int1_port {name index x y} {
    pin_label $name [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $index
}

# a leaf with its own origin at x y
proc int1_place {cell x y} {
    global int1_bbox
    lassign $int1_bbox($cell) x1 y1
    box values 0um 0um 0um 0um
    getcell $cell
    identify x$cell
    move to [expr {$x + $x1}]um [expr {$y + $y1}]um
    select clear
}

proc draw_int1 {} {
    global int1_bbox
    units microns

    # leaf outlines and pins in their own coordinates
    foreach cell {int1_sw ota1 cmfb} {
        set int1_bbox($cell) [int1_bbox $cell]
    }
    foreach name {VINP VINN VREFP VREFN VCM VCMI XP XN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST VDD VSS} {
        set sw($name) [int1_pin int1_sw $name]
    }
    foreach name {INP INN OUTP OUTN CMC VBCM VBP VBN VBNC VDD VSS} {
        set ota($name) [int1_pin ota1 $name]
    }
    foreach name {OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B VDD VSS} {
        set cm($name) [int1_pin cmfb $name]
    }

    cellname create int1
    load int1
    units microns

    # ota1 centred on the array's mirror line at its inputs, past a 24 um channel
    lassign $int1_bbox(int1_sw) swx1 swy1 swx2 swy2
    lassign $int1_bbox(ota1) ox1 oy1 ox2 oy2
    lassign $int1_bbox(cmfb) cx1 cy1 cx2 cy2
    set otax [expr {$swx2 + 24.0 - $ox1}]
    set otay [expr {-([lindex $ota(INP) 1] + [lindex $ota(INN) 1]) / 2.0}]
    set cmx [expr {$otax + $ox2 + 6.0 - $cx1}]
    set cmy [expr {$otay + [lindex $ota(CMC) 1] - [lindex $cm(CMC) 1]}]
    int1_place int1_sw 0 0
    int1_place ota1 $otax $otay
    int1_place cmfb $cmx $cmy
    foreach name [array names ota] {
        lassign $ota($name) x y
        set ota($name) [list [expr {$x + $otax}] [expr {$y + $otay}]]
    }
    foreach name [array names cm] {
        lassign $cm($name) x y
        set cm($name) [list [expr {$x + $cmx}] [expr {$y + $cmy}]]
    }

    # channel: one metal4 track a net, the input pair's routes equal in length
    set track(OUTP) [expr {$swx2 + 5.0}]
    set track(XP) [expr {$swx2 + 8.0}]
    set track(XN) [expr {$swx2 + 11.0}]
    set track(OUTN) [expr {$swx2 + 14.0}]
    set top [expr {max($swy2, $cmy + $cy2)}]
    set bottom [expr {min($swy1, $otay + $oy1)}]
    set right [expr {$cmx + $cx2 + 6.0}]
    set left [expr {$swx1 - 8.0}]
    set outp_y [expr {$otay + $oy2 + 20.0}]
    set outn_y [expr {$outp_y - 3.0}]

    foreach {net pin} {XP INN XN INP OUTP OUTP} {
        lassign $sw($net) xs ys
        lassign $ota($pin) xo yo
        int1_route 0.4 [list [list $xs $ys] [list $track($net) $ys] [list $track($net) $yo] [list $xo $yo]]
    }
    # outn's track runs on past ota1 up to the cmfb's route
    lassign $sw(OUTN) xs ys
    lassign $ota(OUTN) xo yo
    int1_route 0.4 [list [list $xs $ys] [list $track(OUTN) $ys] [list $track(OUTN) $outn_y]]
    int1_route 0.4 [list [list $track(OUTN) $yo] [list $xo $yo]] 4

    # cmfb senses the outputs over the top of ota1, and meets its cmc head on
    set gap [expr {$otax + $ox2 + 3.0}]
    lassign $cm(OUTP) xc yc
    int1_route 0.4 [list [list $xc $yc] [list [expr {$gap + 1.0}] $yc] [list [expr {$gap + 1.0}] $outp_y] [list $track(OUTP) $outp_y]] 3 4
    lassign $cm(OUTN) xc yc
    int1_route 0.4 [list [list $xc $yc] [list [expr {$gap - 0.5}] $yc] [list [expr {$gap - 0.5}] $outn_y] [list $track(OUTN) $outn_y]] 3 4
    int1_route 0.4 [list $ota(CMC) $cm(CMC)]

    # vbcm from ota1's right edge up past the cmfb to its reference pin
    set vbcm_x [expr {$gap + 2.2}]

    # buses above the array: the shared phases, vcm, vbcm to the cmfb, and vdd
    set bus(P1) [expr {$top + 4.0}]
    set bus(P1B) [expr {$top + 6.0}]
    set bus(P2) [expr {$top + 8.0}]
    set bus(P2B) [expr {$top + 10.0}]
    set bus(VCM) [expr {$top + 12.0}]
    set bus(VBCM) [expr {$top + 14.0}]
    set vdd_y [expr {$top + 19.0}]
    set vss_y [expr {$bottom - 19.0}]
    foreach net {P1 P1B P2 P2B} {
        lassign $sw($net) xs ys
        lassign $cm($net) xc yc
        int1_route 0.3 [list [list $xs $ys] [list $xs $bus($net)] [list $xc $bus($net)] [list $xc $yc]] 3 4
    }
    lassign $sw(VCM) xs ys
    lassign $cm(VCM) xc yc
    int1_route 0.3 [list [list $xs $ys] [list [expr {$left + 6.0}] $ys] [list [expr {$left + 6.0}] $bus(VCM)] [list $xc $bus(VCM)] [list $xc $yc]] 3 4
    lassign $ota(VBCM) xo yo
    lassign $cm(VBCM) xc yc
    int1_route 0.3 [list [list $xo $yo] [list $vbcm_x $yo] [list $vbcm_x $bus(VBCM)] [list $xc $bus(VBCM)] [list $xc $yc]] 3 4

    # supply rails
    paint_box metal3 $left [expr {$vdd_y - 1.0}] $right [expr {$vdd_y + 1.0}]
    paint_box metal3 $left [expr {$vss_y - 1.0}] $right [expr {$vss_y + 1.0}]
    lassign $sw(VDD) xs ys
    int1_route 0.6 [list [list $xs $ys] [list [expr {$left + 3.0}] $ys] [list [expr {$left + 3.0}] $vdd_y]]
    lassign $sw(VSS) xs ys
    int1_route 0.6 [list [list $xs $ys] [list [expr {$left + 1.0}] $ys] [list [expr {$left + 1.0}] $vss_y]]
    foreach {pin rail first} [list $ota(VDD) $vdd_y 3 $cm(VDD) $vdd_y 4 $ota(VSS) $vss_y 3 $cm(VSS) $vss_y 4] {
        lassign $pin x y
        int1_route 0.3 [list [list $x $y] [list $x $rail]] $first
    }

    # ports in the order of the subcircuit
    set index 0
    foreach name {VINP VINN VREFP VREFN VCM VCMI OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST} {
        int1_port $name [incr index] {*}$sw($name)
    }
    foreach name {VBP VBN VBNC} {
        int1_port $name [incr index] {*}$ota($name)
    }
    int1_port VDD [incr index] [expr {$left + 1.0}] $vdd_y
    int1_port VSS [incr index] [expr {$left + 3.0}] $vss_y
    return [list [expr {$right - $left}] [expr {$vdd_y - $vss_y + 2.0}]]
}

# magic reads an existing cell from disk instead of drawing it anew, so the
# folder must start empty (the Makefile clears it)
if {[catch {
    units microns
    file mkdir build/layout
    cd build/layout
    draw_ota1
    draw_cmfb
    draw_int1_sw
    lassign [draw_int1] width height
    writeall force
    foreach cell {ota1 cmfb int1_sw int1} {
        load $cell
        gds write $cell
    }
    puts [format "int1 drawn, %.1f x %.1f um" $width $height]
} problem]} {
    puts stderr "int1.tcl: $problem"
    exit 1
}
quit -noprompt
