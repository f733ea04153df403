proc triode_load_rect {layer x1 y1 x2 y2} {
    rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

# vias from metal level low to metal level high over one rectangle
proc triode_load_stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        triode_load_rect via$level $x1 $y1 $x2 $y2
    }
}

# load array: rows of single 2/0.13 units, channel of drain tracks under each row
proc triode_load_array {ax ay} {
    set pitch 1.43
    set half DBACDBDBDABCDBDBDACBD
    set row "X${half}EFBFE[string reverse $half]X"
    set slots [string length $row]
    set rowpitch 9.85
    set track(A) {1.5 2.1}
    set track(C) {2.7 3.0}
    set track(D) {3.3 3.6}
    set track(E) {3.9 4.2}
    set track(F) {4.5 4.8}
    set track(B) {5.8 6.4}
    set width [expr {$slots * $pitch}]
    set right [expr {$ax + $width}]
    set count 0
    array set index {A 1 B 1 C 1 D 1 E 1 F 1}
    array set prefix {A xl1 B xl2 C xlr1 D xlr2 E xua F xub}
    for {set r 0} {$r < 4} {incr r} {
        set yb [expr {$ay + $r * $rowpitch}]
        set live [expr {$r == 1 || $r == 2}]
        # tap and vdd bus
        triode_load_rect nsd [expr {$ax - 1.0}] [expr {$yb + 0.1}] [expr {$right + 1.0}] [expr {$yb + 0.7}]
        triode_load_rect nsc [expr {$ax - 0.9}] [expr {$yb + 0.2}] [expr {$right + 0.9}] [expr {$yb + 0.6}]
        triode_load_rect metal1 [expr {$ax - 1.5}] $yb [expr {$right + 1.5}] [expr {$yb + 0.8}]
        for {set s 0} {$s < $slots} {incr s} {
            set group [string index $row $s]
            # one cs replica slot left as a dummy on the gate line, for the balance
            set spare [expr {$r == 2 && $s == 21}]
            if {!$live} {set group X}
            set x [expr {$ax + $s * $pitch}]
            set cx [expr {$x + 0.715}]
            if {$group eq "X"} {
                set name xdummy[incr count]
            } elseif {$spare} {
                set name xlr2_spare
            } else {
                set number $index($group)
                incr index($group)
                set name $prefix($group)
                if {$group in {E F}} {
                    append name $number
                } elseif {$number > 1} {
                    append name _$number
                }
            }
            device $name sg13_lv_pmos $x [expr {$yb + 6.7}] w 2 l 0.13 nf 1 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 0
            set stripe [expr {$yb + 7.08}]
            # source to the bus
            triode_load_rect metal1 [expr {$cx + 0.125}] $yb [expr {$cx + 0.385}] $stripe
            if {$group eq "X"} {
                triode_load_rect metal1 [expr {$cx - 0.125 - 0.26}] $yb [expr {$cx - 0.125}] $stripe
                triode_load_rect metal1 [expr {$cx - 0.385}] [expr {$yb + 8.9}] [expr {$cx + 0.385}] [expr {$yb + 9.31}]
            } elseif {$spare} {
                triode_load_rect metal1 [expr {$cx - 0.125 - 0.26}] $yb [expr {$cx - 0.125}] $stripe
            } else {
                lassign $track($group) t1 t2
                triode_load_rect metal1 [expr {$cx - 0.385}] [expr {$yb + $t1}] [expr {$cx - 0.125}] $stripe
                triode_load_stack 1 2 [expr {$cx - 0.385}] [expr {$yb + $t1}] [expr {$cx - 0.125}] [expr {$yb + $t2}]
            }
        }
        if {$live} {
            # gate line
            triode_load_rect metal1 [expr {$ax + $pitch + 0.585}] [expr {$yb + 9.15}] \
                [expr {$right - $pitch - 0.585}] [expr {$yb + 9.55}]
            foreach group {A B C D E F} {
                lassign $track($group) t1 t2
                triode_load_rect metal2 [expr {$ax + 0.4}] [expr {$yb + $t1}] [expr {$right + 8.0}] [expr {$yb + $t2}]
            }
        }
    }
    # output straps to the bottom edge, mirrored about the array centre
    set centre [expr {$ax + $width / 2.0}]
    foreach {group x} [list A [expr {$centre - 4.0}] B [expr {$centre + 2.0}]] {
        lassign $track($group) t1 t2
        triode_load_rect metal3 $x 0 [expr {$x + 2.0}] [expr {$ay + $rowpitch * 2 + $t2}]
        foreach r {1 2} {
            set yb [expr {$ay + $r * $rowpitch}]
            triode_load_stack 2 3 $x [expr {$yb + $t1}] [expr {$x + 2.0}] [expr {$yb + $t2}]
        }
    }
    # replica and sense tracks joined at the right end
    set x [expr {$right + 1.7}]
    foreach group {C D E F} {
        lassign $track($group) t1 t2
        triode_load_rect metal3 $x [expr {$ay + $rowpitch + $t1}] [expr {$x + 0.8}] [expr {$ay + $rowpitch * 2 + $t2}]
        foreach r {1 2} {
            set yb [expr {$ay + $r * $rowpitch}]
            triode_load_stack 2 3 $x [expr {$yb + $t1}] [expr {$x + 0.8}] [expr {$yb + $t2}]
        }
        set join($group) [list $x [expr {$ay + $rowpitch * 2 + $t2}]]
        set x [expr {$x + 1.6}]
    }
    # sense taps on the top live row: the replica tracks where the track sits
    # at the mean of its units' drains, 0.42 of the way from the join for a
    # line fed at one end and loaded evenly, and the servo's sense tracks at
    # their units in the middle of the row
    set yb [expr {$ay + 2 * $rowpitch}]
    foreach {group offset} {C 5.0 D 6.0 E -0.8 F 0.8} {
        lassign $track($group) t1 t2
        set x [expr {$centre + $offset}]
        triode_load_rect via2 [expr {$x - 0.2}] [expr {$yb + $t1}] [expr {$x + 0.2}] [expr {$yb + $t2}]
        set tap($group) [list $x [expr {$yb + $t1}]]
    }

    # replica currents leave the joins for the replicas in topmetal2, so that
    # the lines to the loop's inputs carry none; up to 2.5 mA on repcs at
    # ff, 1.08 V, 125 C, on a 0.8 um metal4 jumper each and a 2 um stack
    foreach {group y1} {D 18.0 C 22.7} {
        set x [lindex [set join($group)] 0]
        set yj [expr {$ay + $y1 - 4.0}]
        triode_load_rect via3 $x [expr {$yj + 0.6}] [expr {$x + 0.8}] [expr {$yj + 1.4}]
        triode_load_rect metal4 $x [expr {$yj + 0.6}] [expr {$right + 12.5}] [expr {$yj + 1.4}]
        supply_stack [expr {$right + 10.5}] $yj [expr {$right + 12.5}] [expr {$yj + 2.0}] 4
        mark [expr {$group eq "C" ? "repcg_force" : "repcs_force"}] metal7 [expr {$right + 10.5}] $yj [expr {$right + 12.5}] [expr {$yj + 2.0}]
    }

    # gate lines joined above the last live unit
    set x [expr {$right - $pitch - 1.2}]
    triode_load_rect metal3 $x [expr {$ay + $rowpitch + 9.15}] [expr {$x + 0.6}] [expr {$ay + $rowpitch * 4}]
    foreach r {1 2} {
        set yb [expr {$ay + $r * $rowpitch}]
        triode_load_stack 1 3 $x [expr {$yb + 9.15}] [expr {$x + 0.6}] [expr {$yb + 9.55}]
    }
    set join(G) [list $x [expr {$ay + $rowpitch * 4}]]
    # well over the array
    triode_load_rect nwell [expr {$ax - 1.5}] [expr {$ay - 0.4}] [expr {$right + 1.5}] [expr {$ay + 4 * $rowpitch - 0.1}]
    # vdd strap joining the buses
    foreach x [list [expr {$ax - 1.5}] [expr {$right + 0.5}]] {
        triode_load_rect metal1 $x $ay [expr {$x + 1.0}] [expr {$ay + 3 * $rowpitch + 0.8}]
    }
    mark vdd_strap metal1 [expr {$ax - 1.5}] $ay [expr {$ax - 0.5}] [expr {$ay + 3 * $rowpitch + 0.8}]

    # vdd grid over the live rows
    # units carry up to 0.18 mA at ff, 1.08 V, 125 C, so a stack every other slot
    # takes two units (0.36 mA on four via1 to via4 cuts and one topvia1), clear of
    # the output straps and the gate line join
    set keepout [list [expr {$centre - 4.0}] [expr {$centre - 2.0}] [expr {$centre + 2.0}] [expr {$centre + 4.0}] \
        [expr {$right - $pitch - 1.2}] [expr {$right - $pitch - 0.6}]]
    foreach r {1 2} {
        set yb [expr {$ay + $r * $rowpitch}]
        for {set s 0} {$s < $slots} {incr s 2} {
            set cx [expr {$ax + $s * $pitch + 0.715}]
            set clear 1
            foreach {k1 k2} $keepout {
                if {$cx + 0.45 > $k1 - 1.0 && $cx - 0.45 < $k2 + 1.0} {set clear 0}
            }
            if {$clear} {
                stack [expr {$cx - 0.45}] [expr {$yb - 0.05}] [expr {$cx + 0.45}] [expr {$yb + 0.85}] 1 6
            }
        }
        # topmetal1 row strap, 3 um for a row's 8 mA at 7.5 mA/um
        triode_load_rect metal6 [expr {$ax - 1.5}] [expr {$yb - 1.6}] [expr {$right + 1.5}] [expr {$yb + 1.4}]
        for {set x [expr {$ax}]} {$x < $right - 2.0} {set x [expr {$x + 5.0}]} {
            triode_load_rect via6 $x [expr {$yb - 1.1}] [expr {$x + 2.0}] [expr {$yb + 0.9}]
        }
    }
    # topmetal2 plate over both live rows, the array's 15 mA spread over 70 um
    triode_load_rect metal7 [expr {$ax - 1.5}] [expr {$ay + $rowpitch - 1.6}] [expr {$right + 1.5}] [expr {$ay + 2 * $rowpitch + 1.4}]
    return [list $width [expr {4 * $rowpitch}] [array get join] [expr {$ay + 2 * $rowpitch + 1.4}] [array get tap]]
}

# servo devices: lower-left at x, diffusion bottom at yd0
proc triode_load_mos {name generator x yd0 w l nf} {
    set offset [expr {[string match *pmos $generator] ? 0.31 : 0.18}]
    lassign [device $name $generator $x [expr {$yd0 - $offset}] w $w l $l nf $nf topc 1 botc 0 \
        conn_gates 1 viasrc 0 viadrn 100 viagate 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    return [dict create x1 $x1 x2 $x2 cx $cx yd0 $yd0 yd1 [expr {$yd0 + $w}] columns $columns]
}

# weak pulls, w 0.15 l 20: the kit draws the channel along x, drain left, source right.
# polycov 60 keeps the gate contact clear of the end pads (M1.b), and the drain pad
# gets more metal1 for M1.d
proc triode_load_long {name generator x yd0} {
    set offset [expr {[string match *pmos $generator] ? 0.56 - 0.25 : 0.355 - 0.25}]
    lassign [device $name $generator $x [expr {$yd0 - $offset}] w 0.15 l 20 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 100 viagate 0 polycov 60] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {$yd0 + 0.25}]
    triode_load_rect metal1 [expr {$cx - 10.37}] [expr {$cy - 0.45}] [expr {$cx - 10.07}] [expr {$cy - 0.2}]
    # drain pad down to the drain bar, source down to the source bar, gate riser
    triode_load_rect metal2 [expr {$cx - 10.32}] [expr {$yd0 - 1.9}] [expr {$cx - 10.12}] $cy
    triode_load_rect metal2 [expr {$cx - 10.42}] [expr {$yd0 - 1.9}] [expr {$cx - 10.02}] [expr {$yd0 - 1.4}]
    triode_load_rect metal1 [expr {$cx + 10.09}] [expr {$yd0 - 1.0}] [expr {$cx + 10.35}] [expr {$cy - 0.02}]
    triode_load_rect metal1 [expr {$cx - 0.2}] [expr {$cy + 0.125}] [expr {$cx + 0.2}] [expr {$cy + 1.1}]
    triode_load_stack 1 3 [expr {$cx - 0.2}] [expr {$cy + 0.7}] [expr {$cx + 0.2}] [expr {$cy + 1.1}]
    return [dict create x1 $x1 x2 $x2 cx $cx yd0 $yd0 drain [expr {$cx - 10.22}] \
        source [expr {$cx + 10.22}] gate $cx gatey [expr {$cy + 0.7}]]
}

# source fingers to an m1 bar under the device, on a tap strip when the source is a rail
proc triode_load_sources {dev tap {extend 0}} {
    set yd0 [dict get $dev yd0]
    set columns [dict get $dev columns]
    set xs {}
    for {set k 1} {$k < [llength $columns]} {incr k 2} {
        set x [lindex $columns $k]
        lappend xs $x
        triode_load_rect metal1 [expr {$x - 0.13}] [expr {$yd0 - 1.0}] [expr {$x + 0.13}] [expr {$yd0 + 0.1}]
    }
    set x1 [expr {[lindex $xs 0] - 0.13}]
    set x2 [expr {[lindex $xs end] + 0.13 + $extend}]
    triode_load_rect metal1 $x1 [expr {$yd0 - 1.0}] $x2 [expr {$yd0 - 0.4}]
    if {$tap ne ""} {
        triode_load_tap $tap $x1 $x2 $yd0
    }
    return $x2
}

proc triode_load_tap {tap x1 x2 yd0} {
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    triode_load_rect $tap $x1 [expr {$yd0 - 0.95}] $x2 [expr {$yd0 - 0.45}]
    triode_load_rect $contact [expr {$x1 + 0.12}] [expr {$yd0 - 0.88}] [expr {$x2 - 0.12}] [expr {$yd0 - 0.52}]
    triode_load_rect metal1 $x1 [expr {$yd0 - 1.0}] $x2 [expr {$yd0 - 0.4}]
}

# drain fingers to an m2 bar under the source bar
proc triode_load_drains {dev} {
    set yd0 [dict get $dev yd0]
    set columns [dict get $dev columns]
    set xs {}
    for {set k 0} {$k < [llength $columns]} {incr k 2} {
        set x [lindex $columns $k]
        lappend xs $x
        triode_load_rect metal2 [expr {$x - 0.1}] [expr {$yd0 - 1.9}] [expr {$x + 0.1}] [expr {$yd0 + 0.1}]
    }
    triode_load_rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$yd0 - 1.9}] [expr {[lindex $xs end] + 0.2}] [expr {$yd0 - 1.4}]
}

proc triode_load_gate {dev x} {
    set yd1 [dict get $dev yd1]
    triode_load_rect metal1 [expr {$x - 0.2}] [expr {$yd1 + 0.14}] [expr {$x + 0.2}] [expr {$yd1 + 1.1}]
    triode_load_stack 1 3 [expr {$x - 0.2}] [expr {$yd1 + 0.7}] [expr {$x + 0.2}] [expr {$yd1 + 1.1}]
    return [expr {$yd1 + 0.7}]
}

# gate bars of neighbours with the same width joined
proc triode_load_gatejoin {left right} {
    set yd1 [dict get $left yd1]
    triode_load_rect metal1 [expr {[lindex [dict get $left columns] end] - 0.2}] [expr {$yd1 + 0.14}] \
        [expr {[lindex [dict get $right columns] 0] + 0.2}] [expr {$yd1 + 0.30}]
}

# m3 from a terminal at (x, y) to the net's m4 bus in a channel
proc triode_load_drop {net channel x y} {
    global triode_load_channels triode_load_extent triode_load_drops
    set bus [triode_load_bus $channel $net]
    set y1 [expr {min($y, $bus)}]
    set y2 [expr {max($y + 0.4, $bus + 0.4)}]
    triode_load_rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    triode_load_rect via3 [expr {$x - 0.2}] $bus [expr {$x + 0.2}] [expr {$bus + 0.4}]
    lappend triode_load_drops [list $net [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2]
    set key $channel,$net
    if {[info exists triode_load_extent($key)]} {
        lassign $triode_load_extent($key) a b
        set triode_load_extent($key) [list [expr {min($a, $x - 0.3)}] [expr {max($b, $x + 0.3)}]]
    } else {
        set triode_load_extent($key) [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
    }
}

proc triode_load_bus {channel net} {
    global triode_load_channels
    lassign $triode_load_channels($channel) base nets
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "net $net has no bus in channel $channel"}
    return [expr {$base + 0.8 * $index}]
}

# m3 drops of different nets must not touch
proc triode_load_check {} {
    global triode_load_drops
    set count [llength $triode_load_drops]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $triode_load_drops $i] n1 a1 b1 c1 d1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $triode_load_drops $j] n2 a2 b2 c2 d2
            if {$n1 eq $n2} continue
            if {$a1 < $c2 + 0.21 && $a2 < $c1 + 0.21 && $b1 < $d2 + 0.21 && $b2 < $d1 + 0.21} {
                puts "triode_load: drops of $n1 and $n2 collide near $a1 $b1"
            }
        }
    }
}

proc triode_load {} {
    global triode_load_channels triode_load_extent triode_load_drops
    array unset triode_load_extent
    set triode_load_drops {}
    load triode_load
    set width 150.0
    set lift 6.8
    set height [expr {144.0 + $lift}]
    set ax 40.0
    set ay 4.0

    # load array
    lassign [triode_load_array $ax $ay] arraywidth arrayheight joins plate taps
    set centre [expr {$ax + $arraywidth / 2.0}]
    set right [expr {$ax + $arraywidth}]

    # vdd trunk in topmetal2 from the array's plate to the top edge, 12 um for
    # 15 mA at 1 mA/um with room, 0.12 ohm
    triode_load_rect metal7 [expr {$centre - 6.0}] [expr {$plate - 1.0}] [expr {$centre + 6.0}] $height
    pin outp metal3 [expr {$centre - 4.0}] 0 [expr {$centre - 2.0}] 1.0
    pin outn metal3 [expr {$centre + 2.0}] 0 [expr {$centre + 4.0}] 1.0

    # channels: base and buses from the bottom
    foreach {channel base nets} {
        0 37.5 {repcg vss repcs vdd srvb sensea senseb sensea_k senseb_k}
        1 51.2 {ild sinka sinkb sensea senseb}
        2 61.3 {tail srva mirror first starve either vss}
        3 75.0 {iserv sensea_k tap senseb_k starve vdd mirror first srva}
        4 90.3 {first sensea_k vss vdd tap mirror starve}
        5 104.6 {vdd tap senseb_k zero srva srvb}
    } {
        set triode_load_channels($channel) [list [expr {$base + $lift}] $nets]
    }
    # array to channel 0
    array set join $joins
    foreach {group net} {E sensea F senseb G srvb} {
        lassign $join($group) x y
        set x [expr {$x + ($group eq "G" ? 0.3 : 0.4)}]
        triode_load_drop $net 0 $x [expr {$y - 0.4}]
    }
    array set tap $taps
    foreach {group net} {C repcg D repcs E sensea_k F senseb_k} {
        lassign $tap($group) x y
        triode_load_drop $net 0 $x $y
    }
    triode_load_stack 1 3 [expr {$right + 0.5}] [expr {$ay + 29.55}] [expr {$right + 1.5}] [expr {$ay + 30.35}]
    triode_load_drop vdd 0 [expr {$right + 1.0}] [expr {$ay + 29.55}]

    # sinks, sources on the vss tap
    set yd0 [expr {45.5 + $lift}]
    set xia [triode_load_mos xia sg13_lv_nmos 4 $yd0 4 2 12]
    set xid [triode_load_mos xid sg13_lv_nmos 35 $yd0 4 2 3]
    set xib [triode_load_mos xib sg13_lv_nmos 45 $yd0 4 2 28]
    foreach dev [list $xia $xid $xib] {
        triode_load_sources $dev psd
        triode_load_drains $dev
    }
    triode_load_tap psd [expr {[dict get $xia x1]}] [expr {[dict get $xib x2]}] $yd0
    triode_load_gatejoin $xia $xid
    triode_load_gatejoin $xid $xib
    set xg [expr {[dict get $xid cx] - 0.6}]
    set gy [triode_load_gate $xid $xg]
    triode_load_stack 2 3 [expr {$xg - 0.2}] [expr {$yd0 - 1.85}] [expr {$xg + 0.2}] [expr {$yd0 - 1.45}]
    triode_load_rect metal3 [expr {$xg - 0.2}] [expr {$yd0 - 1.85}] [expr {$xg + 0.2}] $gy
    triode_load_drop ild 1 $xg $gy
    foreach {dev net} [list $xia sinka $xib sinkb] {
        set x [dict get $dev cx]
        triode_load_stack 2 3 [expr {$x - 0.2}] [expr {$yd0 - 1.85}] [expr {$x + 0.2}] [expr {$yd0 - 1.45}]
        triode_load_drop $net 1 $x [expr {$yd0 - 1.85}]
    }
    foreach x {3.0 120.0} {
        triode_load_stack 1 3 [expr {$x - 0.2}] [expr {$yd0 - 0.9}] [expr {$x + 0.2}] [expr {$yd0 - 0.5}]
        triode_load_drop vss 0 $x [expr {$yd0 - 0.9}]
    }
    triode_load_rect metal1 2.8 [expr {$yd0 - 1.0}] 120.2 [expr {$yd0 - 0.4}]

    # cascodes
    set yd0 [expr {57.6 + $lift}]
    set xca [triode_load_mos xca sg13_lv_nmos 20 $yd0 2 0.5 12]
    set xcb [triode_load_mos xcb sg13_lv_nmos 60 $yd0 2 0.5 28]
    foreach {dev net} [list $xca sinka $xcb sinkb] {
        set xs [triode_load_sources $dev "" 2.0]
        triode_load_drains $dev
        triode_load_stack 1 3 [expr {$xs - 0.6}] [expr {$yd0 - 0.9}] [expr {$xs - 0.2}] [expr {$yd0 - 0.5}]
        triode_load_drop $net 1 [expr {$xs - 0.4}] [expr {$yd0 - 0.9}]
    }
    set xg [dict get $xca cx]
    set gy [triode_load_gate $xca $xg]
    triode_load_stack 2 3 [expr {$xg - 0.2}] [expr {$yd0 - 1.85}] [expr {$xg + 0.2}] [expr {$yd0 - 1.45}]
    triode_load_drop sensea 1 $xg $gy
    set xg [dict get $xcb cx]
    set gy [triode_load_gate $xcb $xg]
    triode_load_rect metal3 [expr {$xg - 0.2}] $gy [expr {$xg + 0.2}] [expr {$gy + 0.4}]
    set x [expr {$xg + 0.88}]
    triode_load_stack 2 3 [expr {$x - 0.2}] [expr {$yd0 - 1.85}] [expr {$x + 0.2}] [expr {$yd0 - 1.45}]
    triode_load_drop senseb 1 $x [expr {$yd0 - 1.85}]
    # xcb gate to sensea through the channel above the sinks
    triode_load_drop sensea 1 [expr {$xg - 0.88}] [expr {$gy}]
    triode_load_rect metal1 [expr {$xg - 1.08}] [expr {$gy - 0.56}] [expr {$xg - 0.68}] [expr {$gy + 0.4}]
    triode_load_stack 1 3 [expr {$xg - 1.08}] $gy [expr {$xg - 0.68}] [expr {$gy + 0.4}]
    # lu tie for the cascodes
    triode_load_tap psd 2.0 16.0 $yd0
    triode_load_stack 1 3 3.0 [expr {$yd0 - 0.9}] 3.4 [expr {$yd0 - 0.5}]
    triode_load_drop vss 2 3.2 [expr {$yd0 - 0.9}]

    # error amplifier, second stage sink, start-up pulls
    set yd0 [expr {69.3 + $lift}]
    set xtd [triode_load_mos xtd sg13_lv_nmos 4 $yd0 4 0.5 8]
    set xtail [triode_load_mos xtail sg13_lv_nmos 13 $yd0 4 0.5 8]
    set xsink [triode_load_mos xsink sg13_lv_nmos 22 $yd0 4 0.5 8]
    set xin1 [triode_load_mos xin1 sg13_lv_nmos 34 $yd0 2 2.5 1]
    set xin2 [triode_load_mos xin2 sg13_lv_nmos 40 $yd0 2 2.5 1]
    set xsense [triode_load_mos xsense sg13_lv_nmos 47 $yd0 0.5 1 1]
    set xsensea [triode_load_mos xsensea sg13_lv_nmos 52 $yd0 0.5 1 1]
    set xstarve [triode_load_mos xstarve sg13_lv_nmos 57 $yd0 4 0.13 4]
    set xpd [triode_load_long xpd sg13_lv_nmos 63 $yd0]
    foreach dev [list $xtd $xtail $xsink $xin1 $xin2 $xsense $xsensea $xstarve] {
        triode_load_drains $dev
    }
    foreach dev [list $xtd $xtail $xsink $xsensea $xstarve] {
        triode_load_sources $dev psd
    }
    triode_load_tap psd 3.0 32.0 $yd0
    triode_load_tap psd [expr {[dict get $xsensea x1]}] [expr {[dict get $xpd x2] + 0.5}] $yd0
    triode_load_gatejoin $xtd $xtail
    triode_load_gatejoin $xtail $xsink
    foreach x [list 3.4 [expr {[dict get $xpd x2] + 0.2}]] {
        triode_load_stack 1 3 [expr {$x - 0.2}] [expr {$yd0 - 0.9}] [expr {$x + 0.2}] [expr {$yd0 - 0.5}]
        triode_load_drop vss 2 $x [expr {$yd0 - 0.9}]
    }
    # pair and sense sources
    set xs1 [triode_load_sources $xin1 "" 0]
    set xs2 [triode_load_sources $xin2 "" 0]
    triode_load_rect metal1 [lindex [dict get $xin1 columns] 1] [expr {$yd0 - 1.0}] [lindex [dict get $xin2 columns] 1] [expr {$yd0 - 0.4}]
    set x [expr {[lindex [dict get $xin1 columns] 1] + 1.2}]
    triode_load_stack 1 3 [expr {$x - 0.2}] [expr {$yd0 - 0.9}] [expr {$x + 0.2}] [expr {$yd0 - 0.5}]
    triode_load_drop tail 2 $x [expr {$yd0 - 0.9}]
    set xs [triode_load_sources $xsense "" 0.8]
    triode_load_stack 1 3 [expr {$xs - 0.6}] [expr {$yd0 - 0.9}] [expr {$xs - 0.2}] [expr {$yd0 - 0.5}]
    triode_load_drop either 2 [expr {$xs - 0.4}] [expr {$yd0 - 0.9}]
    # drains
    foreach {dev net dx} [list $xtd iserv 0 $xtail tail 0 $xsink srva 0 $xin1 mirror 0 $xin2 first 0 \
                          $xsense starve 0 $xsensea either 0 $xstarve srva 0] {
        set x [expr {[lindex [dict get $dev columns] 0] + $dx}]
        triode_load_stack 2 3 [expr {$x - 0.2}] [expr {$yd0 - 1.85}] [expr {$x + 0.2}] [expr {$yd0 - 1.45}]
        if {$net eq "iserv"} {
            set xtdx $x
        } else {
            triode_load_drop $net 2 $x [expr {$yd0 - 1.85}]
        }
    }
    triode_load_stack 2 3 [expr {[dict get $xpd drain] - 0.2}] [expr {$yd0 - 1.85}] [expr {[dict get $xpd drain] + 0.2}] [expr {$yd0 - 1.45}]
    triode_load_drop srva 2 [dict get $xpd drain] [expr {$yd0 - 1.85}]
    # gates
    set gy [triode_load_gate $xtd $xtdx]
    triode_load_rect metal3 [expr {$xtdx - 0.2}] [expr {$yd0 - 1.85}] [expr {$xtdx + 0.2}] $gy
    triode_load_drop iserv 3 $xtdx $gy
    foreach {dev net} [list $xin1 sensea_k $xin2 tap $xsense senseb_k $xsensea sensea_k $xstarve starve] {
        set x [dict get $dev cx]
        triode_load_drop $net 3 $x [triode_load_gate $dev $x]
    }
    triode_load_drop vdd 3 [dict get $xpd gate] [dict get $xpd gatey]

    # pmos row: mirror, second stage driver, clamp
    set yd0 [expr {84.6 + $lift}]
    set xmp1 [triode_load_mos xmp1 sg13_lv_pmos 4 $yd0 4 2 8]
    set xmp2 [triode_load_mos xmp2 sg13_lv_pmos 25 $yd0 4 2 8]
    set xdrive [triode_load_mos xdrive sg13_lv_pmos 47 $yd0 4 2 16]
    set xclamp [triode_load_mos xclamp sg13_lv_pmos 88 $yd0 4 0.25 2]
    foreach dev [list $xmp1 $xmp2 $xdrive $xclamp] {
        triode_load_sources $dev nsd
        triode_load_drains $dev
    }
    triode_load_tap nsd 3.0 [expr {[dict get $xclamp x2] + 1.0}] $yd0
    triode_load_rect nwell 2.0 [expr {$yd0 - 1.4}] [expr {[dict get $xclamp x2] + 2.0}] [expr {$yd0 + 4.4}]
    triode_load_gatejoin $xmp1 $xmp2
    foreach x [list 3.4 [expr {[dict get $xclamp x2] + 0.6}]] {
        triode_load_stack 1 3 [expr {$x - 0.2}] [expr {$yd0 - 0.9}] [expr {$x + 0.2}] [expr {$yd0 - 0.5}]
        triode_load_drop vdd 3 $x [expr {$yd0 - 0.9}]
    }
    foreach {dev net} [list $xmp1 mirror $xmp2 first $xdrive srva $xclamp first] {
        set x [dict get $dev cx]
        if {$dev eq $xclamp} {set x [lindex [dict get $dev columns] 0]}
        triode_load_stack 2 3 [expr {$x - 0.2}] [expr {$yd0 - 1.85}] [expr {$x + 0.2}] [expr {$yd0 - 1.45}]
        triode_load_drop $net 3 $x [expr {$yd0 - 1.85}]
        if {$dev eq $xmp1} {
            set gy [triode_load_gate $xmp1 $x]
            triode_load_rect metal3 [expr {$x - 0.2}] [expr {$yd0 - 1.85}] [expr {$x + 0.2}] [expr {$gy + 0.4}]
        }
    }
    triode_load_drop first 4 [dict get $xdrive cx] [triode_load_gate $xdrive [dict get $xdrive cx]]
    triode_load_drop sensea_k 4 [dict get $xclamp cx] [triode_load_gate $xclamp [dict get $xclamp cx]]

    # divider row: eighteen rhigh units with shared rings, then xrz; weak pmos pulls beside
    set yr [expr {95.0 + $lift}]
    set x 4.0
    for {set k 1} {$k <= 18} {incr k} {
        set length [expr {$k == 18 ? 6.6 : 5.0}]
        lassign [device xr$k rhigh $x $yr w 0.5 l $length bar 0] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set rx($k) $cx
        set top($k) [expr {$y2 - 1.115}]
        set x [expr {$x + ($k == 17 ? 2.28 : 1.62)}]
    }
    set bottom [expr {$yr + 1.115}]
    for {set k 1} {$k < 18} {incr k} {
        set next [expr {$k + 1}]
        if {$k % 2} {
            triode_load_rect metal2 [expr {$rx($k) - 0.18}] [expr {$bottom - 0.37}] [expr {$rx($next) + 0.18}] $bottom
        } else {
            triode_load_rect metal2 [expr {$rx($k) - 0.18}] $top($k) [expr {$rx($next) + 0.18}] [expr {$top($k) + 0.37}]
        }
    }
    # ring ties, vdd end, tap, senseb end
    triode_load_rect metal1 [expr {$rx(1) - 0.89}] [expr {$yr - 0.6}] [expr {$rx(18) + 0.89}] [expr {$yr + 0.1}]
    triode_load_stack 1 3 [expr {$rx(1) - 0.2}] [expr {$yr - 0.6}] [expr {$rx(1) + 0.2}] [expr {$yr - 0.2}]
    triode_load_drop vss 4 $rx(1) [expr {$yr - 0.6}]
    triode_load_stack 2 3 [expr {$rx(1) - 0.2}] $top(1) [expr {$rx(1) + 0.2}] [expr {$top(1) + 0.37}]
    triode_load_drop vdd 5 $rx(1) $top(1)
    set x [expr {($rx(5) + $rx(6)) / 2.0}]
    triode_load_stack 2 3 [expr {$x - 0.2}] [expr {$bottom - 0.37}] [expr {$x + 0.2}] $bottom
    triode_load_drop tap 4 $x [expr {$bottom - 0.37}]
    triode_load_rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.37}] [expr {$x + 0.2}] [expr {$yr + 8.0}]
    triode_load_drop tap 5 $x [expr {$yr + 7.6}]
    triode_load_stack 2 3 [expr {$rx(18) - 0.2}] $top(18) [expr {$rx(18) + 0.2}] [expr {$top(18) + 0.37}]
    triode_load_drop senseb_k 5 $rx(18) $top(18)
    lassign [device xrz rhigh 44.0 $yr w 0.5 l 6 bar 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    triode_load_rect metal1 [expr {$cx - 0.89}] [expr {$yr - 0.6}] [expr {$cx + 0.89}] [expr {$yr + 0.1}]
    triode_load_stack 1 3 [expr {$cx - 0.89}] [expr {$yr - 0.6}] [expr {$cx - 0.49}] [expr {$yr - 0.2}]
    triode_load_drop vss 4 [expr {$cx - 0.69}] [expr {$yr - 0.6}]
    triode_load_stack 2 3 [expr {$cx - 0.2}] [expr {$yr + 0.745}] [expr {$cx + 0.2}] [expr {$yr + 1.115}]
    triode_load_drop first 4 [expr {$cx + 0.2}] [expr {$yr + 0.745}]
    triode_load_stack 2 3 [expr {$cx - 0.2}] [expr {$y2 - 1.115}] [expr {$cx + 0.2}] [expr {$y2 - 0.745}]
    triode_load_drop zero 5 $cx [expr {$y2 - 1.115}]
    set yd0 [expr {$yr + 2.5}]
    set pulls {}
    foreach {name x net} {xps 50.0 starve xpf 74.0 first xpm 98.0 mirror} {
        set dev [triode_load_long $name sg13_lv_pmos $x $yd0]
        lappend pulls $dev
        triode_load_stack 2 3 [expr {[dict get $dev drain] - 0.2}] [expr {$yd0 - 1.85}] [expr {[dict get $dev drain] + 0.2}] [expr {$yd0 - 1.45}]
        triode_load_drop $net 4 [dict get $dev drain] [expr {$yd0 - 1.85}]
        triode_load_drop vss 4 [expr {[dict get $dev gate] + 2.0}] [expr {$yd0 + 1.0}]
        triode_load_rect metal3 [dict get $dev gate] [expr {$yd0 + 1.0}] [expr {[dict get $dev gate] + 2.0}] [expr {$yd0 + 1.4}]
    }
    triode_load_tap nsd 49.5 [expr {[dict get [lindex $pulls end] x2] + 0.5}] $yd0
    triode_load_rect nwell 49.0 [expr {$yd0 - 1.4}] [expr {[dict get [lindex $pulls end] x2] + 1.0}] [expr {$yd0 + 1.0}]
    triode_load_stack 1 3 49.6 [expr {$yd0 - 0.9}] 50.0 [expr {$yd0 - 0.5}]
    triode_load_drop vdd 4 49.8 [expr {$yd0 - 0.9}]

    # capacitors: top plate by a topmetal1 strap down to the channel, bottom plate by metal5
    set yc [expr {111.5 + $lift}]
    foreach {name x w topnet bottomnet} {xcg 2.0 28.3 srvb vdd xcg_2 34.0 28.3 srvb vdd xcc 66.0 26 zero srva
                                         xct 96.0 9.5 vdd tap xcs 110.0 6 tap senseb_k} {
        lassign [device $name cap_cmim $x $yc w $w l $w] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set bus [triode_load_bus 5 $topnet]
        triode_load_rect metal6 [expr {$cx - 1.2}] [expr {$bus - 1.0}] [expr {$cx + 1.2}] [expr {$cy}]
        triode_load_rect via5 [expr {$cx - 0.6}] [expr {$bus - 0.4}] [expr {$cx + 0.6}] [expr {$bus + 0.8}]
        triode_load_rect via4 [expr {$cx - 0.2}] $bus [expr {$cx + 0.2}] [expr {$bus + 0.4}]
        set bus [triode_load_bus 5 $bottomnet]
        set xb [expr {$x1 + 0.6}]
        triode_load_rect metal5 [expr {$xb - 0.4}] $bus [expr {$xb + 0.4}] [expr {$y1 + 0.5}]
        triode_load_rect via4 [expr {$xb - 0.2}] $bus [expr {$xb + 0.2}] [expr {$bus + 0.4}]
        foreach {net bx} [list $topnet $cx $bottomnet $xb] {
            set key 5,$net
            if {[info exists triode_load_extent($key)]} {
                lassign $triode_load_extent($key) a b
                set triode_load_extent($key) [list [expr {min($a, $bx - 0.3)}] [expr {max($b, $bx + 0.3)}]]
            } else {
                set triode_load_extent($key) [list [expr {$bx - 0.3}] [expr {$bx + 0.3}]]
            }
        }
    }

    # links between channels in metal5, pins on the right edge
    set x 124.0
    foreach net {vss vdd sensea senseb srvb starve mirror first srva tap sensea_k senseb_k} {
        set ys {}
        foreach channel {0 1 2 3 4 5} {
            if {[info exists triode_load_extent($channel,$net)]} {
                set bus [triode_load_bus $channel $net]
                lappend ys $bus
                lassign $triode_load_extent($channel,$net) a b
                set triode_load_extent($channel,$net) [list $a [expr {$x + 1.1}]]
                triode_load_stack 4 5 $x $bus [expr {$x + 0.8}] [expr {$bus + 0.4}]
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        if {$net eq "vss"} {
            set y1 0.3
            triode_load_stack 2 5 $x 0.3 [expr {$x + 0.8}] 1.7
        }
        if {$net eq "vdd"} {
            set y2 [expr {$height - 0.3}]
            triode_load_stack 2 5 $x [expr {$height - 1.7}] [expr {$x + 0.8}] [expr {$height - 0.3}]
        }
        triode_load_rect metal5 $x $y1 [expr {$x + 0.8}] $y2
        set x [expr {$x + 2.0}]
    }
    foreach {net channel} {repcg 0 repcs 0 srvb 0 ild 1 iserv 3 srva 3} {
        set bus [triode_load_bus $channel $net]
        lassign $triode_load_extent($channel,$net) a b
        set triode_load_extent($channel,$net) [list $a $width]
        triode_load_rect via3 [expr {$width - 1.0}] $bus [expr {$width - 0.2}] [expr {$bus + 0.4}]
        pin $net metal3 [expr {$width - 1.0}] [expr {$bus - 0.3}] $width [expr {$bus + 0.7}]
    }
    foreach key [array names triode_load_extent] {
        lassign [split $key ,] channel net
        set bus [triode_load_bus $channel $net]
        lassign $triode_load_extent($key) a b
        triode_load_rect metal4 $a $bus $b [expr {$bus + 0.4}]
    }
    triode_load_check

    pin vss metal2 0 0 $width 2.0
    pin vdd metal2 0 [expr {$height - 2.0}] $width $height
}
