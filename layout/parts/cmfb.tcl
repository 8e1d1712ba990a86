# switched-capacitor cmfb: a switch row for each half with its metal3 tracks,
# the sense and refresh capacitors to the right, halves mirrored about y = 0

proc cmfb_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cmfb_via {level x y {size 0.3}} {
    set metals {{} {metal1 metal2} {metal2 metal3} {metal3 metal4} {metal4 metal5}}
    set h [expr {$size / 2.0}]
    foreach metal [lindex $metals $level] {
        cmfb_paint $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    cmfb_paint via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical wire centred on x
proc cmfb_vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    cmfb_paint $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc cmfb_hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    cmfb_paint $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc cmfb_place {inst x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::[lindex $args 0] $inst {*}[lrange $args 1 end]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc cmfb_port {name x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint metal3
    label $name FreeSans 0.3um 0 0 0 c metal3
    port make $index
}

# a minimum switch at (x, s * 5): source and drain go to their channel tracks
# towards y = 0, the gate to its track outside, the ring to its rail. At this
# size the generator's own source, drain and gate vias come within 0.21 um of
# each other on metal2, so the vias are drawn here: source and drain at the
# stripe centres, the gate through the ring side left without contacts.
proc cmfb_switch {inst type x s source drain gate rail tracks} {
    set y [expr {$s * 5.0}]
    set open [expr {$s > 0 ? "gtc 0" : "gbc 0"}]
    cmfb_place $inst $x $y $type w 0.5 l 0.13 nf 1 guard 1 full_metal 0 viasrc 0 viadrn 0 viagate 0 {*}$open
    foreach net [list $source $drain] dx {-0.255 0.255} {
        set ty [dict get $tracks $net]
        set xs [expr {$x + $dx}]
        cmfb_paint via1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
        cmfb_paint metal2 [expr {$xs - 0.1}] [expr {$y - 0.15}] [expr {$xs + 0.1}] [expr {$y + 0.15}]
        cmfb_vwire metal2 $xs $y $ty 0.2
        cmfb_via 2 $xs $ty
    }
    set ty [expr {$s * [dict get $tracks $gate]}]
    set yg [expr {$y + $s * 1.3}]
    cmfb_paint metal1 [expr {$x - 0.13}] [expr {min($y + $s * 0.4, $yg)}] [expr {$x + 0.13}] [expr {max($y + $s * 0.4, $yg)}]
    cmfb_via 1 $x $yg
    cmfb_vwire metal2 $x $yg $ty 0.2
    cmfb_via 2 $x $ty
    # the unused gate contact on the channel side is widened to the metal1 minimum area
    cmfb_paint metal1 [expr {$x - 0.3}] [expr {min($y - $s * 0.56, $y - $s * 0.39)}] [expr {$x + 0.3}] [expr {max($y - $s * 0.56, $y - $s * 0.39)}]
    set xr [expr {$x + 0.765}]
    set ty [expr {$s * [dict get $tracks $rail]}]
    cmfb_via 1 $xr $y
    cmfb_vwire metal2 $xr $y $ty
    cmfb_via 2 $xr $ty
}

# capacitor at (x, y): its top plate comes down at xtop on topmetal1, its
# bottom plate on a metal5 tab at (xbottom, ybottom)
proc cmfb_cap {inst size x y xtop xbottom ybottom} {
    cmfb_place $inst $x $y cap_cmim w $size l $size
    cmfb_paint metal6 [expr {$xtop - 0.8}] [expr {$y - 1.0}] $x [expr {$y + 1.0}]
    cmfb_paint metal5 [expr {$xtop - 0.5}] [expr {$y - 0.5}] [expr {$xtop + 0.5}] [expr {$y + 0.5}]
    cmfb_paint via5 [expr {$xtop - 0.4}] [expr {$y - 0.4}] [expr {$xtop + 0.4}] [expr {$y + 0.4}]
    cmfb_via 4 $xtop $y
    set edge [expr {$x - $size / 2.0 - 0.6}]
    cmfb_paint metal5 [expr {$xbottom - 0.4}] [expr {$ybottom - 0.45}] [expr {$edge + 0.1}] [expr {$ybottom + 0.45}]
    cmfb_via 4 $xbottom $ybottom 0.4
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
        cmfb_via 3 18.8 [expr {$s * 3.6}]
        cmfb_vwire metal4 17.8 [expr {$s * 3.0}] 0.0
        cmfb_vwire metal4 41.7 [expr {$s * 8.4}] [expr {$s * 3.0}]
        cmfb_via 3 41.7 [expr {$s * 3.0}]
        cmfb_via 3 41.7 [expr {$s * 2.4}] 0.4
    }
    cmfb_via 3 17.8 0.0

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
            cmfb_via 3 $x [expr {$s * $y}]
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
        cmfb_via 3 $x $y
    }
    foreach s {1 -1} {
        cmfb_hwire metal3 [expr {$s * 9.2}] -6.2 16.765
        cmfb_hwire metal3 [expr {$s * 9.8}] -5.6 7.165
        cmfb_via 3 -6.2 [expr {$s * 9.2}]
        cmfb_via 3 -5.6 [expr {$s * 9.8}]
    }
    cmfb_vwire metal4 -6.2 [expr {$ybottom + 0.15}] 9.2
    cmfb_vwire metal4 -5.6 -9.8 [expr {$ytop - 0.15}]

    # ports
    set index 1
    foreach {name y} {OUTP 3.6 OUTN -3.6 CMC 0.0} {
        cmfb_port $name $xleft [expr {$y - 0.15}] [expr {$xleft + 0.3}] [expr {$y + 0.15}] $index
        incr index
    }
    foreach {name x} {VCM -4.4 VBCM -5.0 P1 -2.0 P1B -2.6 P2 -3.2 P2B -3.8 VDD -5.6} {
        cmfb_via 3 $x [expr {$ytop - 0.15}]
        cmfb_port $name [expr {$x - 0.15}] [expr {$ytop - 0.6}] [expr {$x + 0.15}] $ytop $index
        incr index
    }
    cmfb_via 3 -6.2 [expr {$ybottom + 0.15}]
    cmfb_port VSS -6.35 $ybottom -6.05 [expr {$ybottom + 0.6}] 11
    select clear
}
