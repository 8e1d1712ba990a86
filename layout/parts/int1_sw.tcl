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
set int1_sw_shared {VSS VCM VREFN VREFP VCMI VDD P1 P1B P2 P2B P1E P2E RST}

proc int1_sw_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc int1_sw_square {layer x y size} {
    set h [expr {$size / 2.0}]
    int1_sw_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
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

proc int1_sw_place {gen name x y args} {
    box values 0 0 0 0
    magic::gencell $gen $name {*}$args
    select cell $name
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}]
    select clear
}

# a tap for a line: net, half (1 above, -1 below), x
proc int1_sw_tap {net half x} {
    global int1_sw_taps
    lappend int1_sw_taps($net,$half) $x
}

proc int1_sw_line_y {net half} {
    global int1_sw_lines int1_sw_band0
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

# metal4 from (x, y) to the net's line, with via3 at both ends
proc int1_sw_riser {net half x y {width 0.4}} {
    set ly [int1_sw_line_y $net $half]
    set h [expr {$width / 2.0}]
    int1_sw_box metal4 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$ly + $half * 0.4}]
    int1_sw_square via3 $x $ly 0.4
    int1_sw_tap $net $half $x
}

# one switch: generator device centred at (x, yc), terminals a (outer strips),
# b (inner strips) and g taken up (half 1) or down (half -1) to their lines
proc int1_sw_switch {name type half x yc w l nf a b g} {
    set pitch [expr {$l + 0.38}]
    set bx [expr {$nf / 2.0 * $pitch + 0.97}]
    set by [expr {$w / 2.0 + 1.05}]
    int1_sw_place sg13g2::sg13_lv_$type $name $x $yc w $w l $l nf $nf guard 1

    set ya [expr {$yc + $half * $w / 4.0}]
    set yb [expr {$yc - $half * $w / 4.0}]
    set yg [expr {$yc + $half * ($w / 2.0 + 0.22)}]
    set xl [expr {$x - $bx + 0.3}]
    set xr [expr {$x + $bx - 0.3}]
    int1_sw_box metal3 $xl [expr {$ya - 0.2}] $xr [expr {$ya + 0.2}]
    int1_sw_box metal3 $xl [expr {$yb - 0.2}] $xr [expr {$yb + 0.2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set yv [expr {$i % 2 == 0 ? $ya : $yb}]
        int1_sw_box via2 [expr {$xs - 0.1}] [expr {$yv - 0.2}] [expr {$xs + 0.1}] [expr {$yv + 0.2}]
    }
    set xg0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set xg1 [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    int1_sw_box metal3 [expr {min($xg0 - 0.2, $x - 0.75)}] [expr {$yg - 0.15}] \
        [expr {max($xg1 + 0.2, $x + 0.75)}] [expr {$yg + 0.15}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$xg0 + $i * $pitch}]
        int1_sw_square via2 $xg $yg 0.2
        # the generator's gate pads are under the metal2 minimum area
        foreach side {1 -1} {
            int1_sw_box metal2 [expr {$xg - 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.075)}] \
                [expr {$xg + 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.665)}]
        }
    }

    # terminals up to the lines
    int1_sw_square via3 [expr {$x - 0.6}] $ya 0.3
    int1_sw_riser $a $half [expr {$x - 0.6}] $ya 0.3
    int1_sw_square via3 $x $yb 0.3
    int1_sw_riser $b $half $x $yb 0.3
    int1_sw_square via3 [expr {$x + 0.6}] $yg 0.3
    int1_sw_riser $g $half [expr {$x + 0.6}] $yg 0.3

    return [list [expr {$yc - $half * ($by - 0.46)}] $bx $by]
}

# a row of switches hanging below the line band (mirrored for half -1), with
# a metal1 bulk rail under each well group taken to its line
proc int1_sw_row {half x0 devices} {
    global int1_sw_band0
    set top [expr {$int1_sw_band0 - 0.4 - 2.5}]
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
        set yc [expr {$half * ($top - $by)}]
        if {$half < 0} {
            set nname [int1_sw_nname $a]
            set a $nname
            set b [int1_sw_nname $b]
            set g [int1_sw_nname $g]
        }
        set ring [int1_sw_switch $name $type $half $xc $yc $w $l $nf $a $b $g]
        lappend groups [list $type $xc [lindex $ring 0] $by]
        set x [expr {$xc + $bx + 1.2}]
    }

    # bulk rails
    foreach type {nmos pmos} net {VSS VDD} {
        set xs {}
        set bottom 1e9
        foreach grp $groups {
            lassign $grp t xc yring by
            if {$t ne $type} continue
            lappend xs $xc
            set bottom [expr {min($bottom, $half * $yring)}]
        }
        if {[llength $xs] == 0} continue
        set rail [expr {$bottom - 0.08 - 0.9}]
        foreach grp $groups {
            lassign $grp t xc yring by
            if {$t ne $type} continue
            int1_sw_box metal1 [expr {$xc - 0.3}] [expr {$half * ($rail + 0.3)}] \
                [expr {$xc + 0.3}] [expr {$yring + $half * 0.08}]
        }
        set xa [expr {[lindex $xs 0] - 3.0}]
        set xb [expr {[lindex $xs end] + 3.0}]
        if {$type eq "nmos"} {set xend $xa} else {set xend $xb}
        if {$type eq "nmos"} {
            set xa2 [expr {[lindex $xs end] + 0.3}]
            set xb $xa2
        } else {
            set xa [expr {[lindex $xs 0] - 0.3}]
        }
        int1_sw_box metal1 [expr {$xa - 0.35}] [expr {$half * ($rail - 0.3)}] \
            [expr {$xb + 0.35}] [expr {$half * ($rail + 0.3)}]
        int1_sw_stack14 $xend [expr {$half * $rail}]
        int1_sw_riser $net $half $xend [expr {$half * $rail}] 0.6
    }
    return $x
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
    set xend [int1_sw_row 1 $x0 $leftp]
    set leftn {}
    foreach dev $leftp {
        lset dev 0 [string replace [lindex $dev 0] end end n]
        lappend leftn $dev
    }
    int1_sw_row -1 $x0 $leftn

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
        int1_sw_place sg13g2::cap_cmim $name $xc($c) $yr($y) w 25.765 l 25.765
    }

    # dummy ring: both plates strapped and taken to vss
    for {set c -1} {$c < 8} {incr c} {
        set c1 [expr {$c + 1}]
        foreach y {4 -4} {
            int1_sw_box metal5 [expr {$xc($c) + $h5 - 0.1}] [expr {$yr($y) - 2}] \
                [expr {$xc($c1) - $h5 + 0.1}] [expr {$yr($y) + 2}]
            int1_sw_box metal6 [expr {$xc($c) + $hc - 0.1}] [expr {$yr($y) - 2}] \
                [expr {$xc($c1) - $hc + 0.1}] [expr {$yr($y) + 2}]
            int1_sw_square via5 [expr {($xc($c) + $xc($c1)) / 2.0}] $yr($y) 1.0
        }
    }
    for {set y -4} {$y < 4} {incr y} {
        set y1 [expr {$y + 1}]
        foreach c {-1 8} {
            int1_sw_box metal5 [expr {$xc($c) - 2}] [expr {$yr($y) + $h5 - 0.1}] \
                [expr {$xc($c) + 2}] [expr {$yr($y1) - $h5 + 0.1}]
            int1_sw_box metal6 [expr {$xc($c) - 2}] [expr {$yr($y) + $hc - 0.1}] \
                [expr {$xc($c) + 2}] [expr {$yr($y1) - $hc + 0.1}]
        }
    }
    foreach c {-1 3 8} {
        foreach half {1 -1} {
            set ly [int1_sw_line_y VSS $half]
            int1_sw_box metal5 [expr {$xc($c) - 1}] [expr {$half * ($yr(4) + $h5 - 0.1)}] \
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
        int1_sw_box metal5 [expr {$tx - 0.3}] [expr {$yr($y) - 0.5}] \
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
            int1_sw_box metal4 [expr {$tx - 0.3}] $y1 [expr {$tx + 0.3}] $y2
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
        int1_sw_box metal6 [expr {$xc($c) - 1.2}] [expr {$yr($y) + $side * ($hc - 0.1)}] \
            [expr {$xc($c) + 1.2}] [expr {$ty + $side * 1.1}]
        int1_sw_square via6 $xc($c) $ty 2.0
        lappend track($net,$ty) $xc($c)
    }
    foreach key [array names track] {
        lassign [split $key ,] net ty
        set tx $trunkx($net)
        set xa [expr {[tcl::mathfunc::min {*}$track($key)] - 1.5}]
        int1_sw_box metal7 $xa [expr {$ty - 1.1}] [expr {$tx + 1.5}] [expr {$ty + 1.1}]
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
        int1_sw_box metal6 [expr {$tx - 1.5}] $yfar [expr {$tx + 1.5}] [expr {$ly + $half * 1.2}]
        int1_sw_square metal5 $tx $ly 1.8
        int1_sw_square via5 $tx $ly 1.2
        int1_sw_square metal4 $tx $ly 0.8
        int1_sw_square via4 $tx $ly 0.6
        int1_sw_square via3 $tx $ly 0.6
        int1_sw_tap $net $half $tx
    }

    # right switches
    set rightp {
        {xmintp nmos 10 0.13 1 SP IP P2E}
        {xmsump nmos 10 0.13 1 VCMI SP P1E}
        {xmrstp nmos 8 0.5 1 JP IP RST}
        {xmxonp nmos 10 0.5 2 OUTP XP P1}
        {xmonnp nmos 9 0.5 4 OUTP JP P2}
        {xmxopp pmos 10 0.5 2 OUTP XP P1B}
        {xmonpp pmos 9 0.5 4 OUTP JP P2B}
    }
    set xr0 [expr {$trunkx(IN) + 1.5 + 4.0}]
    set xright [int1_sw_row 1 $xr0 $rightp]
    set rightn {}
    foreach dev $rightp {
        lset dev 0 [string replace [lindex $dev 0] end end n]
        lappend rightn $dev
    }
    int1_sw_row -1 $xr0 $rightn
    set xmax [expr {$xright + 4.0}]

    # shared nets: a metal4 riser joins the two lines near the left edge
    set k 0
    foreach net $int1_sw_shared {
        set x [expr {5.0 + 1.0 * $k}]
        set y1 [int1_sw_line_y $net 1]
        set y2 [int1_sw_line_y $net -1]
        int1_sw_box metal4 [expr {$x - 0.25}] [expr {$y2 - 0.4}] [expr {$x + 0.25}] [expr {$y1 + 0.4}]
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
        if {$net ne "P1EB" && $net ne "P2EB"} {
            set ly [int1_sw_line_y $net 1]
            int1_sw_box metal4 [expr {$x - 0.3}] [expr {$ly - 0.4}] [expr {$x + 0.3}] $ytop
            int1_sw_square via3 $x $ly 0.4
            int1_sw_box metal3 [expr {$x - 0.4}] [expr {$ly - 0.4}] [expr {$x + 0.4}] [expr {$ly + 0.4}]
            int1_sw_square via3 $x [expr {$ytop - 0.5}] 0.4
            int1_sw_tap $net 1 $x
        }
        int1_sw_box metal3 [expr {$x - 0.5}] [expr {$ytop - 1.0}] [expr {$x + 0.5}] $ytop
        set pad($net) [list [expr {$x - 0.5}] [expr {$ytop - 1.0}] [expr {$x + 0.5}] $ytop]
        incr k
    }
    set x [expr {$xc(0) + 20.0 * 8}]
    set ly [int1_sw_line_y DB -1]
    int1_sw_box metal4 [expr {$x - 0.3}] [expr {-$ytop}] [expr {$x + 0.3}] [expr {$ly + 0.4}]
    int1_sw_square via3 $x $ly 0.4
    int1_sw_square via3 $x [expr {-$ytop + 0.5}] 0.4
    int1_sw_tap DB -1 $x
    int1_sw_box metal3 [expr {$x - 0.5}] [expr {-$ytop}] [expr {$x + 0.5}] [expr {-$ytop + 1.0}]
    set pad(DB) [list [expr {$x - 0.5}] [expr {-$ytop}] [expr {$x + 0.5}] [expr {-$ytop + 1.0}]]

    # lines
    foreach key [array names int1_sw_taps] {
        lassign [split $key ,] net half
        set xs $int1_sw_taps($key)
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        if {$xa < 0} {set xa 0.0}
        if {$xb > $xmax} {set xb $xmax}
        set ly [int1_sw_line_y $net $half]
        int1_sw_box metal3 $xa [expr {$ly - 0.4}] $xb [expr {$ly + 0.4}]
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
