proc replica_loop_mos {instance generator x y w l nf args} {
    set extra [expr {$nf > 1 ? {conn_gates 1} : {}}]
    set bounds [device $instance $generator $x $y w $w l $l nf $nf guard 1 {*}$extra {*}$args]
    lassign $bounds x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$l + 0.38}] $nf $w]
}

proc replica_loop_strips {mos parity} {
    lassign $mos cx cy pitch nf
    set found {}
    for {set i $parity} {$i <= $nf} {incr i 2} {
        lappend found [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    return $found
}

# m3 strap over source and drain strips, via2 on the strips given
proc replica_loop_strap {y x1 x2 xs {h 0.8}} {
    rect metal3 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y - $h / 2 + 0.05}] [expr {$x + 0.1}] [expr {$y + $h / 2 - 0.05}]
    }
}

# m3 strap along a gate bus, via2 on the bus at each x given
proc replica_loop_gate {y x1 x2 xs} {
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach x $xs {
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    }
}

proc replica_loop_via {type x y} {
    rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc replica_loop_trunk {x y1 y2 {w 0.8}} {
    rect metal4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# gate, source and drain of a one-finger dummy tied to its guard ring
proc replica_loop_dummy {mos} {
    lassign $mos cx cy pitch nf w
    set ring [expr {$w / 2 + 0.67}]
    rect metal2 [expr {$cx - 0.4}] [expr {$cy - $ring - 0.2}] [expr {$cx + 0.4}] [expr {$cy + $w / 2 + 0.4}]
    rect metal1 [expr {$cx - 0.3}] [expr {$cy - $ring - 0.25}] [expr {$cx + 0.3}] [expr {$cy - $ring + 0.16}]
    rect via1 [expr {$cx - 0.2}] [expr {$cy - $ring - 0.2}] [expr {$cx + 0.2}] [expr {$cy - $ring + 0.11}]
}

# guard ring tied down to the vss strip in metal2
proc replica_loop_ring_tie {x mos} {
    lassign $mos cx cy pitch nf w
    set ring [expr {$cy - $w / 2 - 0.67}]
    rect metal1 [expr {$x - 0.3}] [expr {$ring - 0.35}] [expr {$x + 0.3}] [expr {$ring + 0.16}]
    rect metal2 [expr {$x - 0.25}] 0.5 [expr {$x + 0.25}] [expr {$ring + 0.05}]
    rect via1 [expr {$x - 0.2}] [expr {$ring - 0.3}] [expr {$x + 0.2}] [expr {$ring + 0.05}]
}

# guard ring tied up to a vss strap in metal3, on the ring's left side
proc replica_loop_ring_strap {mos y} {
    lassign $mos cx cy pitch nf
    set x [expr {$cx - $nf * $pitch / 2.0 - 0.59}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.26}] [expr {$y - 0.2}] [expr {$x + 0.12}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.26}] [expr {$y - 0.2}] [expr {$x + 0.12}] [expr {$y + 0.2}]
}

proc replica_loop {} {
    load replica_loop
    set width 216.0
    set height 196.0

    # trunks at the left edge
    set tvss 1.4
    set tvb1 2.9
    set tvb2 4.4
    set tloopa 5.9
    set trepcs 7.4
    set trepcg 8.9

    # cs replica with dummies
    set dummy [replica_loop_mos xm2r_dummy sg13_lv_nmos 11.0 9.0 6.333 0.13 1]
    replica_loop_dummy $dummy
    replica_loop_ring_tie [lindex $dummy 0] $dummy
    set m2r [replica_loop_mos xm2r sg13_lv_nmos 14.45 9.0 6.333 0.13 24]
    set dummy [replica_loop_mos xm2r_dummy_2 sg13_lv_nmos 29.63 9.0 6.333 0.13 1]
    replica_loop_dummy $dummy
    replica_loop_ring_tie [lindex $dummy 0] $dummy
    lassign $m2r cx cy
    replica_loop_ring_tie [expr {$cx - 3.0}] $m2r
    replica_loop_ring_tie [expr {$cx + 3.0}] $m2r
    set ycas [expr {$cy + 1.0}]
    set yvss [expr {$cy - 1.2}]
    replica_loop_strap $yvss $tvss [expr {$cx + 6.3}] [replica_loop_strips $m2r 0]
    replica_loop_strap $ycas [expr {$cx - 6.3}] [expr {$cx + 6.3}] [replica_loop_strips $m2r 1]
    set ygate [expr {$cy + 6.333 / 2 + 0.22}]
    set xloopb 34.0
    replica_loop_gate $ygate [expr {$cx - 6.0}] [expr {$xloopb + 0.4}] [list [expr {$cx - 4.0}] $cx [expr {$cx + 4.0}]]
    replica_loop_trunk $xloopb 3.5 [expr {$ygate + 0.25}]
    replica_loop_via via3 $xloopb $ygate
    rect metal3 [expr {$xloopb - 0.4}] 3.5 $width 4.5
    replica_loop_via via3 $xloopb 4.0
    pin loopb metal3 [expr {$width - 1.5}] 3.5 $width 4.5
    replica_loop_via via3 $tvss $yvss

    # the cs replica's 1.6 mA (2.3 mA at ff, 1.08 V, 125 C) straight down to the
    # vss rail under the core, on three 1 um metal3 drops
    foreach x [list [expr {$cx - 5.0}] $cx [expr {$cx + 5.0}]] {
        rect metal3 [expr {$x - 0.5}] -3.2 [expr {$x + 0.5}] $yvss
        supply_stack [expr {$x - 1.0}] -3.2 [expr {$x + 1.0}] -1.2 3
    }
    set ym2r $cy
    set xm2r $cx

    # cascode over the cs replica, sharing cas
    set m2c [replica_loop_mos xm2cr sg13_lv_nmos 18.0 21.0 22 0.13 10]
    lassign $m2c cx cy
    foreach y [list [expr {$cy - 8.0}] [expr {$cy - 4.0}]] {
        replica_loop_strap $y [expr {$cx - 2.8}] [expr {$cx + 2.8}] [replica_loop_strips $m2c 0]
    }
    # drains fed from the load array by their own line in topmetal2; the trunk
    # at trepcs only senses repcs for the loop's input
    foreach y [list [expr {$cy + 4.0}] [expr {$cy + 8.0}]] {
        replica_loop_strap $y [expr {$cx - 2.8}] [expr {$cx + 5.7}] [replica_loop_strips $m2c 1]
    }
    set x [expr {$cx + 3.7}]
    supply_stack $x [expr {$cy + 3.2}] [expr {$x + 2.0}] [expr {$cy + 8.8}] 3
    mark repcs_force metal7 $x [expr {$cy + 3.2}] [expr {$x + 2.0}] [expr {$cy + 8.8}]
    foreach x [list [expr {$cx - 1.8}] [expr {$cx + 1.8}]] {
        replica_loop_trunk $x [expr {$ycas - 0.4}] [expr {$cy - 3.6}]
        foreach y [list $ycas [expr {$cy - 8.0}] [expr {$cy - 4.0}]] {
            replica_loop_via via3 $x $y
        }
    }
    rect metal3 $tvss [expr {$cy - 0.3}] [expr {$cx - 3.0}] [expr {$cy + 0.3}]
    replica_loop_ring_strap $m2c $cy
    replica_loop_via via3 $tvss $cy
    set ygate [expr {$cy + 11.22}]
    replica_loop_gate $ygate $tvb2 [expr {$cx + 2.5}] [list [expr {$cx - 1.5}] [expr {$cx + 1.5}]]
    replica_loop_via via3 $tvb2 $ygate
    set yvb2 $ygate

    # rb
    # wider bar spacing than the generator's, so that the extblock of each bar clears the next
    set bounds [device xrb rppd 16.78 48.0 w 2 l 3.75 bar 0 nx 3 res_spacing 0.7]
    lassign $bounds x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set ysrcg [expr {$cy + 2.115}]
    set ybot [expr {$cy - 2.115}]
    rect metal2 [expr {$cx - 3.63}] [expr {$ysrcg - 0.185}] [expr {$cx + 3.63}] [expr {$ysrcg + 0.185}]
    rect metal2 [expr {$cx - 3.63}] [expr {$ybot - 0.185}] [expr {$cx + 3.63}] [expr {$ybot + 0.185}]
    rect metal3 $tvss [expr {$ybot - 0.3}] [expr {$cx + 3.2}] [expr {$ybot + 0.3}]
    foreach x [list [expr {$cx - 2.7}] $cx [expr {$cx + 2.7}]] {
        rect via2 [expr {$x - 0.3}] [expr {$ybot - 0.145}] [expr {$x + 0.3}] [expr {$ybot + 0.145}]
    }
    replica_loop_via via3 $tvss $ybot

    # rb's 1.3 mA (1.8 mA at ff, 1.08 V, 125 C) down to the vss rail on 5 um of
    # metal5, from a strip under its ends with a via2 array the length of the row
    rect metal2 [expr {$cx - 3.63}] [expr {$ybot - 1.0}] [expr {$cx + 3.63}] [expr {$ybot + 0.185}]
    rect metal3 [expr {$cx - 3.63}] [expr {$ybot - 1.0}] [expr {$cx + 3.63}] [expr {$ybot + 0.3}]
    rect via2 [expr {$cx - 3.5}] [expr {$ybot - 0.9}] [expr {$cx + 3.5}] [expr {$ybot - 0.3}]
    stack [expr {$cx - 1.2}] [expr {$ybot - 0.6}] [expr {$cx + 1.2}] [expr {$ybot + 0.6}] 3 5
    rect metal5 [expr {$cx - 2.5}] -3.2 [expr {$cx + 2.5}] [expr {$ybot + 0.3}]
    supply_stack [expr {$cx - 2.5}] -3.2 [expr {$cx + 2.5}] -1.2 5
    rect metal6 [expr {$xm2r - 6.5}] -3.7 [expr {$xm2r + 6.5}] -0.7
    set xrb $cx

    # cg replica with dummies
    set dummy1 [replica_loop_mos xm1r_dummy sg13_lv_nmos 14.3 58.0 11.5 0.13 1]
    set m1r [replica_loop_mos xm1r sg13_lv_nmos 17.75 58.0 11.5 0.13 12]
    set dummy2 [replica_loop_mos xm1r_dummy_2 sg13_lv_nmos 26.81 58.0 11.5 0.13 1]
    lassign $m1r cx cy
    foreach dummy [list $dummy1 $dummy2] {
        replica_loop_dummy $dummy
        rect via2 [expr {[lindex $dummy 0] - 0.2}] [expr {$cy - 2.2}] [expr {[lindex $dummy 0] + 0.2}] [expr {$cy - 1.8}]
    }
    rect metal3 $tvss [expr {$cy - 2.25}] [expr {[lindex $dummy2 0] + 0.4}] [expr {$cy - 1.75}]
    replica_loop_via via3 $tvss [expr {$cy - 2.0}]
    replica_loop_ring_strap $m1r [expr {$cy - 2.0}]
    foreach y [list [expr {$cy - 3.3}] [expr {$cy - 0.7}]] {
        replica_loop_strap $y [expr {$cx - 3.2}] [expr {$cx + 3.2}] [replica_loop_strips $m1r 0] 0.6
    }
    # drains fed as the cs replica's, with the stack clear of its line
    foreach y [list [expr {$cy + 1.2}] [expr {$cy + 3.2}]] {
        replica_loop_strap $y [expr {$cx - 3.2}] [expr {$cx + 10.7}] [replica_loop_strips $m1r 1]
    }
    set x [expr {$cx + 8.7}]
    supply_stack $x [expr {$cy + 0.8}] [expr {$x + 2.0}] [expr {$cy + 3.6}] 3
    mark repcg_force metal7 $x [expr {$cy + 0.8}] [expr {$x + 2.0}] [expr {$cy + 3.6}]
    foreach x [list [expr {$cx - 1.6}] [expr {$cx + 1.6}]] {
        rect via2 [expr {$x - 0.3}] [expr {$ysrcg - 0.145}] [expr {$x + 0.3}] [expr {$ysrcg + 0.145}]
        rect metal3 [expr {$x - 0.4}] [expr {$ysrcg - 0.3}] [expr {$x + 0.4}] [expr {$ysrcg + 0.3}]
        replica_loop_trunk $x [expr {$ysrcg - 0.3}] [expr {$cy - 0.4}]
        foreach y [list $ysrcg [expr {$cy - 3.3}] [expr {$cy - 0.7}]] {
            replica_loop_via via3 $x $y
        }
    }
    set ygate [expr {$cy + 11.5 / 2 + 0.22}]
    replica_loop_gate $ygate $tvb1 [expr {$cx + 3.0}] [list [expr {$cx - 2.0}] $cx [expr {$cx + 2.0}]]
    replica_loop_via via3 $tvb1 $ygate
    set yvb1 $ygate

    # ota reference and tail
    set md [replica_loop_mos xmd sg13_lv_nmos 12.0 75.0 10 2 8 viasrc 90 viadrn 90]
    lassign $md cx cy
    set yrow $cy
    set xiota 40.0
    set xtail 44.0
    replica_loop_strap [expr {$cy - 2.5}] $tvss [expr {$cx + 9.8}] [replica_loop_strips $md 0]
    replica_loop_via via3 $tvss [expr {$cy - 2.5}]
    replica_loop_ring_strap $md [expr {$cy - 2.5}]
    replica_loop_strap [expr {$cy + 2.5}] [expr {$cx - 9.8}] [expr {$cx + 9.8}] [replica_loop_strips $md 1]
    set ygate [expr {$cy + 5.22}]
    replica_loop_gate $ygate [expr {$cx - 9.0}] [expr {$xiota + 0.4}] [list [expr {$cx - 6.0}] [expr {$cx - 2.0}] [expr {$cx + 2.0}] [expr {$cx + 6.0}]]
    replica_loop_trunk [expr {$cx + 8.0}] [expr {$cy + 2.1}] [expr {$ygate + 0.25}]
    replica_loop_via via3 [expr {$cx + 8.0}] [expr {$cy + 2.5}]
    replica_loop_via via3 [expr {$cx + 8.0}] $ygate
    replica_loop_via via3 $xiota $ygate
    set bounds [device xmt sg13_lv_nmos 34.0 [expr {$cy - 3.55}] w 5 l 2 nf 1 guard 1]
    lassign $bounds x1 y1 x2 y2
    set tx [expr {($x1 + $x2) / 2.0}]
    set ty [expr {($y1 + $y2) / 2.0}]
    rect metal3 [expr {$tx - 0.9}] [expr {$ty + 2.47}] [expr {$xiota + 0.4}] [expr {$ty + 2.97}]
    rect via2 [expr {$tx - 0.6}] [expr {$ty + 2.575}] [expr {$tx + 0.6}] [expr {$ty + 2.865}]
    replica_loop_via via3 $xiota [expr {$ty + 2.72}]
    replica_loop_strap [expr {$ty + 0.9}] [expr {$tx - 1.5}] [expr {$xtail + 0.4}] [list [expr {$tx - 1.19}]] 0.6
    replica_loop_via via3 $xtail [expr {$ty + 0.9}]
    replica_loop_strap [expr {$ty - 1.0}] $tvss [expr {$tx + 1.5}] [list [expr {$tx + 1.19}]] 0.6
    replica_loop_via via3 $tvss [expr {$ty - 1.0}]
    replica_loop_ring_strap [list $tx $ty 2.38 1] [expr {$ty - 1.0}]
    set ytail1 [expr {$ty + 0.6}]

    # input pair in abba rows, a is xmia (repcs, mir), b is xmib (repcg, amp)
    set xmir 52.1
    set xamp 71.5
    set patterns {{a b b a} {b a a b} {a b b a} {b a a b}}
    set columns {12.0 32.26 52.52 72.78}
    set row 0
    foreach pattern $patterns {
        set y [expr {90.0 + 13.6 * $row}]
        set units {}
        foreach side $pattern column $columns {
            set name [expr {$side eq "a" ? "xmia" : "xmib"}]
            lappend units $side [replica_loop_mos ${name}_$row[llength $units] sg13_hv_nmos $column $y 10 4 4 viasrc 90 viadrn 90]
        }
        set cy [lindex $units 1 1]
        set x1 12.5
        set x2 91.7
        set tails {}
        set mirs {}
        set amps {}
        set gatesa {}
        set gatesb {}
        foreach {side mos} $units {
            lappend tails {*}[replica_loop_strips $mos 0]
            if {$side eq "a"} {
                lappend mirs {*}[replica_loop_strips $mos 1]
                lappend gatesa [expr {[lindex $mos 0] - 4.38}] [expr {[lindex $mos 0] + 4.38}]
            } else {
                lappend amps {*}[replica_loop_strips $mos 1]
                lappend gatesb [expr {[lindex $mos 0] - 4.38}] [expr {[lindex $mos 0] + 4.38}]
            }
        }
        replica_loop_strap [expr {$cy - 3.0}] $x1 $x2 $tails
        replica_loop_strap [expr {$cy - 0.6}] $x1 $x2 $mirs
        replica_loop_strap [expr {$cy + 1.8}] $x1 $x2 $amps
        replica_loop_gate [expr {$cy + 5.22}] $trepcs $x2 $gatesa
        replica_loop_gate [expr {$cy - 5.22}] $trepcg $x2 $gatesb
        replica_loop_via via3 $trepcs [expr {$cy + 5.22}]
        rect metal3 $tvss [expr {$cy + 3.3}] $x2 [expr {$cy + 3.9}]
        replica_loop_via via3 $tvss [expr {$cy + 3.6}]
        foreach {side mos} $units {
            replica_loop_ring_strap $mos [expr {$cy + 3.6}]
        }
        replica_loop_via via3 $trepcg [expr {$cy - 5.22}]
        replica_loop_via via3 $xtail [expr {$cy - 3.0}]
        replica_loop_via via3 $xmir [expr {$cy - 0.6}]
        replica_loop_via via3 $xamp [expr {$cy + 1.8}]
        set ytail2 [expr {$cy - 3.0}]
        incr row
    }
    replica_loop_trunk $xtail [expr {$ytail1 - 0.1}] [expr {$ytail2 + 0.4}]

    # mirror in abba, a is xmla (mir), b is xmlb (amp)
    set units {}
    foreach side {a b b a} column {12.0 33.36 54.72 76.08} {
        set name [expr {$side eq "a" ? "xmla" : "xmlb"}]
        lappend units $side [replica_loop_mos ${name}_[llength $units] sg13_lv_pmos $column 173.5 10 4 4 viasrc 90 viadrn 90]
    }
    set cy [lindex $units 1 1]
    set x1 12.5
    set x2 95.0
    set vdds {}
    set mirs {}
    set amps {}
    set gates {}
    foreach {side mos} $units {
        lappend vdds {*}[replica_loop_strips $mos 0]
        if {$side eq "a"} {
            lappend mirs {*}[replica_loop_strips $mos 1]
        } else {
            lappend amps {*}[replica_loop_strips $mos 1]
        }
        lappend gates [expr {[lindex $mos 0] - 4.38}] [expr {[lindex $mos 0] + 4.38}]
        set x [lindex $mos 0]
        rect metal1 [expr {$x - 0.3}] [expr {$cy + 5.51}] [expr {$x + 0.3}] [expr {$cy + 6.1}]
        rect metal2 [expr {$x - 0.25}] [expr {$cy + 5.6}] [expr {$x + 0.25}] [expr {$height - 1.0}]
        rect via1 [expr {$x - 0.2}] [expr {$cy + 5.65}] [expr {$x + 0.2}] [expr {$cy + 6.05}]
    }
    replica_loop_strap [expr {$cy - 3.0}] $x1 $x2 $vdds
    replica_loop_strap [expr {$cy - 0.6}] $x1 $x2 $mirs
    replica_loop_strap [expr {$cy + 1.8}] $x1 $x2 $amps
    replica_loop_gate [expr {$cy + 5.22}] $x1 $x2 $gates
    foreach x {13.0 94.5} {
        replica_loop_trunk $x [expr {$cy - 3.4}] [expr {$height - 0.6}]
        replica_loop_via via3 $x [expr {$cy - 3.0}]
        replica_loop_via via2 $x [expr {$height - 1.0}]
        replica_loop_via via3 $x [expr {$height - 1.0}]
    }
    replica_loop_via via3 $xmir [expr {$cy - 0.6}]
    replica_loop_via via3 $xmir [expr {$cy + 5.22}]
    replica_loop_via via3 $xamp [expr {$cy + 1.8}]

    # top channel
    set yamp 188.0
    set ymir 189.3
    set yloopa 190.6
    set yiota 191.9
    replica_loop_trunk $xmir [expr {96.05 - 1.0}] [expr {$ymir + 0.4}]
    replica_loop_via via3 $xmir $ymir
    replica_loop_trunk $xamp [expr {96.05 + 1.4}] [expr {$yamp + 0.4}]
    replica_loop_via via3 $xamp $yamp
    replica_loop_trunk $xiota [expr {$ty + 2.2}] [expr {$yiota + 0.4}]
    replica_loop_via via3 $xiota $yiota
    replica_loop_trunk $tloopa 30.0 [expr {$yloopa + 0.4}]
    replica_loop_via via3 $tloopa $yloopa
    replica_loop_via via3 $tloopa 30.5
    pin loopa metal3 0 30.0 [expr {$tloopa + 0.4}] 31.0

    # left edge pins and trunks
    replica_loop_trunk $tvss -3.2 144.0
    replica_loop_via via2 $tvss 1.0
    replica_loop_via via3 $tvss 1.0
    supply_stack [expr {$tvss - 1.0}] -3.2 [expr {$tvss + 1.0}] -1.2 4
    rect metal3 [expr {$tvss - 0.4}] 0.6 [expr {$tvss + 0.4}] 1.4
    replica_loop_trunk $tvb1 8.0 [expr {$yvb1 + 0.25}]
    replica_loop_via via3 $tvb1 8.5
    pin vb1 metal3 0 8.0 [expr {$tvb1 + 0.4}] 9.0
    replica_loop_trunk $tvb2 10.0 [expr {$yvb2 + 0.25}]
    replica_loop_via via3 $tvb2 10.5
    pin vb2 metal3 0 10.0 [expr {$tvb2 + 0.4}] 11.0
    replica_loop_trunk $trepcs 80.0 176.0
    replica_loop_via via3 $trepcs 175.5
    pin repcs metal3 0 175.0 [expr {$trepcs + 0.4}] 176.0
    replica_loop_trunk $trepcg 80.0 179.0
    replica_loop_via via3 $trepcg 178.5
    pin repcg metal3 0 178.0 [expr {$trepcg + 0.4}] 179.0

    # capacitor array, three columns of six
    set slots {
        xcf 0 0 28.3 amp loopa   xcf_2 0 1 28.3 amp loopa   xcf_3 0 2 28.3 amp loopa
        xcf_4 0 3 28.3 amp loopa xcf_5 0 4 28.3 amp loopa   xcf_6 0 5 28.3 amp loopa
        xcf_7 1 0 28.3 amp loopa xcf_8 1 1 28.3 amp loopa   xca 1 2 25.3 amp vss
        xca_2 1 3 25.3 amp vss   xca_3 1 4 25.3 amp vss     xca_4 1 5 25.3 amp vss
        xca_5 2 2 25.3 amp vss   xca_6 2 3 25.3 amp vss     xcc 2 4 25.5 loopa vss
        xcc_2 2 5 25.5 loopa vss
    }
    array unset cap
    foreach {name column row size top bottom} $slots {
        set x [expr {98.0 + 30.5 * $column + 14.75}]
        set y [expr {4.0 + 30.5 * $row + 14.75}]
        set half [expr {$size / 2 + 0.6}]
        device $name cap_cmim [expr {$x - $half}] [expr {$y - $half}] w $size l $size
        set cap($column,$row) [list $x $y [expr {$size / 2 - 0.2}] $half $top $bottom]
    }
    foreach key [array names cap] {
        lassign [split $key ,] column row
        lassign $cap($key) x y plate half top bottom
        foreach {next dx dy} [list [expr {$column + 1}],$row 1 0 $column,[expr {$row + 1}] 0 1] {
            if {![info exists cap($next)]} continue
            lassign $cap($next) nx ny nplate nhalf ntop nbottom
            if {$top eq $ntop} {
                if {$dx} {
                    rect metal6 [expr {$x + $plate - 0.5}] [expr {$y - 1.5}] [expr {$nx - $nplate + 0.5}] [expr {$y + 1.5}]
                } else {
                    rect metal6 [expr {$x - 1.5}] [expr {$y + $plate - 0.5}] [expr {$x + 1.5}] [expr {$ny - $nplate + 0.5}]
                }
            }
            if {$bottom eq $nbottom} {
                if {$dx} {
                    rect metal5 [expr {$x + $half - 0.3}] [expr {$y - 1.5}] [expr {$nx - $nhalf + 0.3}] [expr {$y + 1.5}]
                } else {
                    rect metal5 [expr {$x - 1.5}] [expr {$y + $half - 0.3}] [expr {$x + 1.5}] [expr {$ny - $nhalf + 0.3}]
                }
            }
        }
    }
    # cap plates to the channel and to vss
    lassign $cap(1,5) x y plate
    rect metal6 [expr {$x - 1.0}] [expr {$y + $plate - 0.5}] [expr {$x + 1.0}] [expr {$yamp + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$yamp - 0.31}] [expr {$x + 0.31}] [expr {$yamp + 0.31}]
    replica_loop_via via4 $x $yamp
    replica_loop_via via3 $x $yamp
    set xcapamp $x
    lassign $cap(2,5) x y plate
    rect metal6 [expr {$x - 1.0}] [expr {$y + $plate - 0.5}] [expr {$x + 1.0}] [expr {$yloopa + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$yloopa - 0.31}] [expr {$x + 0.31}] [expr {$yloopa + 0.31}]
    replica_loop_via via4 $x $yloopa
    replica_loop_via via3 $x $yloopa
    lassign $cap(0,5) x y plate half
    rect metal5 [expr {$x - 0.5}] [expr {$y + $half - 0.3}] [expr {$x + 0.5}] [expr {$yloopa + 0.5}]
    replica_loop_via via4 $x $yloopa
    replica_loop_via via3 $x $yloopa
    lassign $cap(2,2) x y plate half
    rect metal5 [expr {$x - 1.0}] 0.6 [expr {$x + 1.0}] [expr {$y - $half + 0.3}]
    replica_loop_via via4 $x 1.0
    replica_loop_via via3 $x 1.0
    replica_loop_via via2 $x 1.0

    # divider strings, one bar each, interleaved d m m d
    # wider bar spacing than the generator's, so that the extblock of each bar clears the next
    set bounds [device xrd rhigh 188.5 6.5 w 0.5 l 176 bar 0 nx 20 res_spacing 0.7]
    lassign $bounds x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set ytop [expr {$cy + 88.24}]
    set ybottom [expr {$cy - 88.24}]
    set bars {}
    for {set bar 0} {$bar < 20} {incr bar} {
        lappend bars [expr {$cx + ($bar - 9.5) * 1.2}]
        foreach y [list $ytop $ybottom] {
            rect metal2 [expr {[lindex $bars end] - 0.18}] [expr {$y - 0.22}] [expr {[lindex $bars end] + 0.18}] [expr {$y + 0.22}]
        }
    }
    foreach {a b end} {
        3 4 top 7 8 top 11 12 top 15 16 top 18 19 top
        1 2 bottom 5 6 bottom 9 10 bottom 13 14 bottom 17 18 bottom
    } {
        set y [expr {$end eq "top" ? $ytop : $ybottom}]
        rect metal2 [expr {[lindex $bars $a] - 0.18}] [expr {$y - 0.185}] [expr {[lindex $bars $b] + 0.18}] [expr {$y + 0.185}]
    }
    foreach {a b end} {
        2 5 top 6 9 top 10 13 top 14 17 top
        0 3 bottom 4 7 bottom 8 11 bottom 12 15 bottom 16 19 bottom
    } {
        set y [expr {$end eq "top" ? $ytop : $ybottom}]
        rect metal3 [expr {[lindex $bars $a] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $bars $b] + 0.2}] [expr {$y + 0.2}]
        foreach bar [list $a $b] {
            set x [lindex $bars $bar]
            rect via2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        }
    }
    set xloopa [expr {([lindex $bars 7] + [lindex $bars 8]) / 2}]
    set xiotar [expr {([lindex $bars 18] + [lindex $bars 19]) / 2}]
    foreach {x y x1} [list [lindex $bars 0] $yamp $xamp [lindex $bars 1] $ymir $xmir $xloopa $yloopa $tloopa $xiotar $yiota $xiota] {
        rect metal2 [expr {$x - 0.18}] $ytop [expr {$x + 0.18}] [expr {$y + 0.2}]
        rect metal3 [expr {$x1 - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
        rect via2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
    rect metal3 $xiotar [expr {$yiota - 0.4}] $width [expr {$yiota + 0.4}]
    pin iota metal3 [expr {$width - 1.5}] [expr {$yiota - 0.5}] $width [expr {$yiota + 0.5}]
    set ring [expr {$cy - 89.07}]
    foreach x [list [expr {$cx - 5.0}] [expr {$cx + 5.0}]] {
        rect metal1 [expr {$x - 0.3}] [expr {$ring - 0.4}] [expr {$x + 0.3}] [expr {$ring + 0.12}]
        rect metal2 [expr {$x - 0.25}] 0.5 [expr {$x + 0.25}] [expr {$ring + 0.07}]
        rect via1 [expr {$x - 0.2}] [expr {$ring - 0.33}] [expr {$x + 0.2}] [expr {$ring + 0.07}]
    }

    # supply strips
    pin vss metal2 0 0 $width 2.0
    pin vdd metal2 0 [expr {$height - 2.0}] $width $height
}
