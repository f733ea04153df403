# lna_core, drawn from the kit's device generators
# run from build/gds (make layout): writes lna_core_magic.gds, in which each block is
# a cell of its own for the checks of that block alone. resistor_layers.py then adds
# what magic leaves out.

drc off
crashbackups stop
snap internal
set pins [dict create]

# helpers, in um
proc device {instance generator x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $instance {*}$args
    select cell $instance
    move to ${x}um ${y}um
    select cell $instance
    set bounds [box values]
    select clear
    return $bounds
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via stack over one rectangle, from metal level bottom to level top; topmetal1
# reaches 0.6 um past its vias
proc stack {x1 y1 x2 y2 bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
        if {$level == 5} {
            rect via5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
            rect metal6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
    rect metal$top $x1 $y1 $x2 $y2
}

# contacts of one source or drain stripe, from the generator's middle contact
# to the finger's low or high end
proc stripe {x y1 y2 side} {
    if {$side eq "low"} {
        rect ndc [expr {$x + 0.07}] $y1 [expr {$x + 0.23}] [expr {$y2 - 0.18}]
    } else {
        rect ndc [expr {$x + 0.07}] [expr {$y1 + 0.18}] [expr {$x + 0.23}] $y2
    }
    rect metal1 [expr {$x + 0.02}] $y1 [expr {$x + 0.28}] $y2
}

# source and drain stripes of a device drawn with diffcov 20: every other stripe
# contacted on the three fifths nearest its own bus and tabbed to it in metal2, so
# that the stripes of the two nets face each other only over the middle fifth
proc stripes {x y finger count high_first low_bus high_bus} {
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x + 0.51 * $i}]
        set centre [expr {$left + 0.15}]
        if {($i % 2 == 0) == $high_first} {
            set start [expr {round(($y + 0.6 * $finger + 0.355) / 0.005) * 0.005}]
            stripe $left $start [expr {$y + $finger + 0.3}] high
            rect via1 [expr {$centre - 0.1}] [expr {$y + $finger + 0.05}] [expr {$centre + 0.1}] [expr {$y + $finger + 0.25}]
            rect metal2 [expr {$centre - 0.13}] [expr {$y + $finger}] [expr {$centre + 0.13}] $high_bus
        } else {
            set end [expr {round(($y + 0.4 * $finger + 0.385) / 0.005) * 0.005}]
            stripe $left [expr {$y + 0.44}] $end low
            rect via1 [expr {$centre - 0.1}] [expr {$y + 0.49}] [expr {$centre + 0.1}] [expr {$y + 0.69}]
            rect metal2 [expr {$centre - 0.13}] $low_bus [expr {$centre + 0.13}] [expr {$y + 0.74}]
        }
    }
}

# a labelled port, kept in ::pins for the routes of the level above
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    dict lappend ::pins "[cellname list self] $name" [list $x1 $y1 $x2 $y2 $layer]
}

# cg stage
proc cg_stage_ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc cg_stage {} {
    load cg_stage
    set width 157.0
    set height 68.6

    # vss strip
    pin vss metal2 0 0 $width 2.5

    # m1 comb with m1r beside it, inside one gate ring and one substrate ring
    set mx 146.8
    set my 7.0
    set px 118.6
    # diffcov 20 leaves the generator's contacts on the middle fifth of each finger
    device xm1 sg13_lv_nmos $mx $my w 11.5 l 0.13 nf 12 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov 20
    device xm1r sg13_lv_nmos [expr {$mx - 2.61}] $my w 11.5 l 0.13 nf 1 guard 0 viagate 0
    # dummy gates carry no diffusion and hang on the gate ring
    foreach centre [list [expr {$mx - 0.17}] [expr {$mx + 6.59}]] {
        rect poly [expr {$centre - 0.065}] [expr {$my + 0.3}] [expr {$centre + 0.065}] [expr {$my + 11.94}]
        foreach base [list $my [expr {$my + 11.94}]] {
            rect poly [expr {$centre - 0.15}] $base [expr {$centre + 0.15}] [expr {$base + 0.3}]
            rect pc [expr {$centre - 0.08}] [expr {$base + 0.07}] [expr {$centre + 0.08}] [expr {$base + 0.23}]
        }
    }
    # gate ring
    rect metal1 [expr {$mx - 1.2}] [expr {$my - 0.5}] [expr {$mx + 7.62}] [expr {$my + 0.23}]
    rect metal1 [expr {$mx - 1.2}] [expr {$my + 12.01}] [expr {$mx + 7.62}] [expr {$my + 12.74}]
    rect metal1 [expr {$mx - 1.2}] [expr {$my - 0.5}] [expr {$mx - 0.6}] [expr {$my + 12.74}]
    rect metal1 [expr {$mx + 7.02}] [expr {$my - 0.5}] [expr {$mx + 7.62}] [expr {$my + 12.74}]
    # source stripes contacted on the lower three fifths and out at the bottom to rfin,
    # drain stripes on the upper three fifths and out at the top to outp. the stripes of
    # the two nets then face each other only over the middle fifth.
    stripes $mx $my 11.5 13 0 [expr {$my - 1.8}] [expr {$my + 14.0}]
    rect metal2 [expr {$px + 2.7}] 3.2 $width 5.2
    rect metal2 [expr {$mx - 0.2}] [expr {$my + 14.0}] 155.5 [expr {$my + 16.0}]
    # outp riser and rfin pin
    rect metal3 154.0 [expr {$my + 14.0}] 155.5 [expr {$height - 1.0}]
    rect via2 154.1 [expr {$my + 14.1}] 155.4 [expr {$my + 15.9}]
    pin outp metal3 154.0 [expr {$height - 1.0}] 155.5 $height
    rect via2 155.6 3.3 156.9 5.1
    pin rfin metal3 155.5 3.2 $width 5.2
    # m1r: gate to the right stripe (icg), left stripe is rs1
    set rx [expr {$mx - 2.61}]
    rect metal1 [expr {$rx + 0.51}] [expr {$my + 0.07}] [expr {$rx + 0.81}] [expr {$my + 0.44}]
    rect metal1 [expr {$rx + 0.51}] [expr {$my + 11.8}] [expr {$rx + 0.81}] [expr {$my + 12.17}]
    rect metal2 [expr {$rx + 0.56}] [expr {$my + 11.84}] [expr {$rx + 0.76}] 24.4
    # substrate ring, tied down to the vss strip
    set rl 143.2
    set rr 155.52
    set rb 5.4
    set rt 20.84
    cg_stage_ptap $rl $rb $rr [expr {$rb + 0.5}]
    cg_stage_ptap $rl [expr {$rt - 0.5}] $rr $rt
    cg_stage_ptap $rl $rb [expr {$rl + 0.5}] $rt
    cg_stage_ptap [expr {$rr - 0.5}] $rb $rr $rt
    rect metal1 [expr {$rr - 0.6}] 0.6 $rr $rb
    rect via1 [expr {$rr - 0.6}] 0.7 $rr 1.9
    # vg1 from the left rail over m1r
    stack [expr {$mx - 1.2}] 12.5 [expr {$mx - 0.6}] 13.5 1 3
    rect metal3 96.3 12.5 [expr {$mx - 0.6}] 13.5

    # rb and reference units in one row, dummies at the ends
    # order: dummy rb1 rr1 rr2 rb2 rr3 rr4 rb3 dummy, so both sets share a centre
    set py 4.4
    # separate units 0.7 apart, since the extblock that is added later grows by 0.18 around each
    set pitch 2.7
    foreach unit {0 1 2 3 4 5 6 7 8} name {xrd1 xrb1 xrr1 xrr2 xrb2 xrr3 xrr4 xrb3 xrd2} {
        device $name rppd [expr {$px + $pitch * $unit}] $py w 2 l 3.75 bar 0 vias 0 guard 0
    }
    set bottom [expr {$py + 0.07}]
    set top [expr {$py + 4.38}]
    foreach unit {1 4 7} {
        set ux [expr {$px + $pitch * $unit}]
        rect metal1 [expr {$ux + 0.02}] 3.9 [expr {$ux + 1.98}] [expr {$bottom + 0.16}]
        rect via1 [expr {$ux + 0.3}] 3.9 [expr {$ux + 1.7}] [expr {$bottom + 0.16}]
    }
    foreach pair {{2 3} {5 6}} {
        set ux [expr {$px + $pitch * [lindex $pair 0]}]
        rect metal1 [expr {$ux + 0.02}] $bottom [expr {$ux + $pitch + 1.98}] [expr {$bottom + 0.16}]
    }
    foreach unit {0 8} {
        set ux [expr {$px + $pitch * $unit}]
        rect metal1 [expr {$ux + 0.5}] 0.6 [expr {$ux + 1.5}] [expr {$bottom + 0.16}]
        rect via1 [expr {$ux + 0.5}] 0.7 [expr {$ux + 1.5}] 1.9
    }
    cg_stage_ptap [expr {$px - 0.9}] 9.6 [expr {$px + 23.6}] 10.2
    rect metal1 [expr {$px - 0.9}] 0.6 [expr {$px - 0.3}] 10.2
    rect via1 [expr {$px - 0.9}] 0.7 [expr {$px - 0.3}] 1.9
    foreach unit {0 1 4 6 7 8} {
        set ux [expr {$px + $pitch * $unit}]
        rect metal1 [expr {$ux + 0.5}] $top [expr {$ux + 1.5}] 9.6
    }
    foreach unit {2 3 5} {
        set ux [expr {$px + $pitch * $unit}]
        rect metal1 [expr {$ux + 0.02}] $top [expr {$ux + 1.98}] 9.34
        rect via1 [expr {$ux + 0.3}] [expr {$top - 0.04}] [expr {$ux + 1.7}] 9.34
    }
    rect metal2 [expr {$px + $pitch * 3 + 0.3}] [expr {$top - 0.04}] [expr {$px + $pitch * 5 + 1.7}] 9.34
    # rs1 over to m1r
    set ux [expr {$px + $pitch * 2}]
    rect metal2 [expr {$ux + 0.3}] [expr {$top - 0.04}] [expr {$ux + 1.7}] 9.34
    rect metal2 [expr {$ux + 0.7}] 9.0 [expr {$ux + 1.3}] 11.0
    rect metal2 [expr {$ux + 0.7}] 10.4 [expr {$rx + 0.25}] 11.0

    # icg to the left edge, under the capacitor bank
    rect metal2 115.8 23.8 145.0 24.4
    stack 115.8 23.8 116.6 24.6 2 4
    rect metal4 115.8 3.0 116.6 24.6
    rect via3 115.8 3.0 116.6 4.2
    rect metal3 0 3.0 116.6 4.2
    pin icg metal3 0 3.0 1.2 4.2

    # rhigh units 0.7 apart, all with the free ends at the bottom
    set hy 27.0
    set hpitch 1.2
    set hx 137.0
    foreach unit {0 1 2 3} name {xrf_1 xrf_2 xrg_1 xrg_2} {
        device $name rhigh [expr {$hx + $hpitch * $unit}] $hy w 0.5 l 10 bar 0 vias 0 guard 0
    }
    set sx 145.2
    foreach unit {0 1} name {xrs2_1 xrs2_2} {
        device $name rhigh [expr {$sx + $hpitch * $unit}] $hy w 0.5 l 10 bar 0 vias 0 guard 0
    }
    set tx 148.5
    foreach unit {0 1 2 3} name {xrs1_1 xrs1_2 xrs1_3 xrs1_4} {
        device $name rhigh [expr {$tx + $hpitch * $unit}] $hy w 0.5 l 10 bar 0 vias 0 guard 0
    }
    set low [expr {$hy + 0.07}]
    set high [expr {$hy + 10.63}]
    foreach {start joined} [list $hx {0 1} $hx {2 3} $sx {0 1} $tx {1 2}] {
        set first [expr {$start + $hpitch * [lindex $joined 0]}]
        set last [expr {$start + $hpitch * [lindex $joined 1]}]
        rect metal1 [expr {$first + 0.02}] $high [expr {$last + 0.48}] [expr {$high + 0.16}]
    }
    foreach {first last} [list $tx [expr {$tx + $hpitch}] [expr {$tx + 2 * $hpitch}] [expr {$tx + 3 * $hpitch}]] {
        rect metal1 [expr {$first + 0.02}] $low [expr {$last + 0.48}] [expr {$low + 0.16}]
    }
    cg_stage_ptap 136.5 24.8 153.0 25.3
    rect metal1 152.4 20.84 153.0 24.8
    # icg end of xrf
    rect metal1 [expr {$hx - 0.05}] 26.4 [expr {$hx + 0.55}] [expr {$low + 0.16}]
    rect via1 [expr {$hx - 0.05}] 26.45 [expr {$hx + 0.55}] 27.15
    rect metal2 [expr {$hx - 0.05}] 23.8 [expr {$hx + 0.55}] 27.15
    # vb1 between xrf and xrg, down to its pin and up to xcb
    set bx [expr {$hx + $hpitch}]
    rect metal1 [expr {$bx + 0.02}] 26.4 [expr {$bx + $hpitch + 0.48}] [expr {$low + 0.16}]
    stack [expr {$bx + 0.5}] 26.45 [expr {$bx + 1.2}] 27.15 1 4
    rect metal4 [expr {$bx + 0.5}] 0 [expr {$bx + 1.2}] 40.2
    rect via3 [expr {$bx + 0.5}] 0.2 [expr {$bx + 1.2}] 1.0
    pin vb1 metal3 [expr {$bx + 0.25}] 0 [expr {$bx + 1.45}] 1.2
    stack 138.4 38.6 140.0 40.2 4 6
    rect metal6 137.9 38.1 140.5 42.5
    # vg1 end of xrg, down to the m1 gate line
    set gx [expr {$hx + 3 * $hpitch}]
    rect metal1 [expr {$gx - 0.05}] 26.4 [expr {$gx + 0.55}] [expr {$low + 0.16}]
    stack [expr {$gx - 0.05}] 26.45 [expr {$gx + 0.55}] 27.15 1 4
    rect metal4 [expr {$gx - 0.05}] 12.5 [expr {$gx + 0.55}] 27.15
    rect via3 [expr {$gx - 0.05}] 12.6 [expr {$gx + 0.55}] 13.4

    # supply compensation: xms, xrs2 and xcs1 beside xrs1
    device xms sg13_lv_nmos 143.0 28.0 w 2 l 0.5 nf 1 guard 0 viagate 0
    rect metal2 143.05 23.8 143.25 28.4
    rect metal1 143.36 27.7 143.82 28.23
    rect metal2 143.93 26.2 144.13 28.4
    rect metal2 143.93 26.2 145.75 26.8
    rect metal1 145.15 26.3 145.75 [expr {$low + 0.16}]
    rect via1 145.15 26.3 145.75 26.9
    rect metal1 [expr {$sx + $hpitch + 0.02}] 25.3 [expr {$sx + $hpitch + 0.48}] [expr {$low + 0.16}]
    rect metal1 143.3 30.51 143.9 31.5
    rect via1 143.3 30.9 143.9 31.5
    rect metal2 143.3 30.9 143.9 38.8
    # sense line, from xrs1 over to xcs1
    rect metal1 [expr {$tx - 0.05}] $high [expr {$tx + 0.55}] 38.8
    rect via1 [expr {$tx - 0.05}] 38.2 [expr {$tx + 0.55}] 38.8
    rect metal2 136.2 38.2 [expr {$tx + 0.55}] 38.8
    rect metal2 136.2 32.8 137.8 38.8
    stack 136.2 32.8 137.8 34.6 2 6
    device xcs1 cap_cmim 124.0 26.0 w 10 l 10
    rect metal6 134.4 32.3 138.3 35.1
    rect metal5 126.0 37.2 133.0 40.9
    # outp end of xrs1
    set ox [expr {$tx + 3 * $hpitch}]
    rect metal1 [expr {$ox - 0.05}] $high [expr {$ox + 0.55}] 38.8
    rect via1 [expr {$ox - 0.05}] 38.2 [expr {$ox + 0.55}] 38.8
    rect metal2 [expr {$ox - 0.05}] 38.2 155.5 38.8
    rect via2 154.0 38.2 155.5 38.8

    # capacitor banks: xcg beside the m1 gate line, xcb above the bias devices
    device xcg cap_cmim 1.0 4.0 w 30 l 30 nx 3 ny 2
    foreach column {0 1} {
        set edge [expr {1.0 + 31.8 * $column}]
        rect metal6 [expr {$edge + 30.4}] 18.0 [expr {$edge + 32.6}] 21.0
        rect metal6 [expr {$edge + 30.4}] 50.0 [expr {$edge + 32.6}] 53.0
        rect metal5 [expr {$edge + 31.2}] 4.3 [expr {$edge + 31.8}] 67.3
    }
    rect metal5 1.0 35.5 95.8 36.1
    foreach x {8.0 40.0 72.0} {
        rect metal5 $x 0.5 [expr {$x + 2.0}] 4.4
        stack $x 0.5 [expr {$x + 2.0}] 2.0 2 5
    }
    rect metal6 95.0 12.0 97.9 14.0
    stack 96.3 12.5 97.9 13.5 3 6
    device xcb cap_cmim 98.0 40.9 w 25.5 l 25.5 nx 2
    rect metal6 123.9 50.0 126.1 53.0
    rect metal5 124.7 40.9 125.3 67.6
    rect metal5 95.8 45.0 98.0 65.0
}

# cs stage
proc cs_stage {} {
    load cs_stage
    set width 106.0
    set height 62.0

    # vss strip over its substrate ties
    pin vss metal2 0 0 $width 2.5
    rect psd 1.0 0.6 25.0 1.9
    rect psc 1.17 0.77 24.83 1.73
    rect metal1 1.0 0.6 25.0 1.9
    rect via1 1.0 0.6 25.0 1.9

    # m2 eight instances in a row, a dummy at each end, every gate row strapped in metal
    set finger 6.333
    set ny 6.0
    set first 3.11
    set pitch 2.63
    set top [expr {$ny + $finger + 0.51}]
    foreach x [list 1.3 [expr {$first + 8 * $pitch}]] name {xm2_dummy1 xm2_dummy2} {
        device $name sg13_lv_nmos $x $ny w $finger l 0.13 nf 1 guard 0 viagate 0
        rect metal1 [expr {$x + 0.51}] [expr {$ny + 0.07}] [expr {$x + 0.81}] [expr {$ny + 0.44}]
        rect metal1 [expr {$x + 0.51}] [expr {$ny + $finger}] [expr {$x + 0.81}] [expr {$top + 0.16}]
        foreach stripe {0 1} {
            set centre [expr {$x + 0.15 + 0.51 * $stripe}]
            rect metal2 [expr {$centre - 0.145}] 2.0 [expr {$centre + 0.145}] [expr {$ny + $finger + 0.34}]
        }
    }
    for {set unit 0} {$unit < 8} {incr unit} {
        set x [expr {$first + $pitch * $unit}]
        device xm2_[expr {$unit + 1}] sg13_lv_nmos $x $ny w $finger l 0.13 nf 3 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov 20
        # bottom gate row down to the g2 line; the top rows of each pair of instances
        # share one strap between them, in metal2 so that it sits a layer above the stripes
        rect metal1 [expr {$x - 0.55}] [expr {$ny + 0.07}] [expr {$x + 0.3}] [expr {$ny + 0.23}]
        rect metal1 [expr {$x - 0.55}] 5.3 [expr {$x - 0.25}] [expr {$ny + 0.23}]
        if {$unit % 2 == 0} {
            rect metal1 [expr {$x + 1.5}] $top [expr {$x + $pitch + 0.3}] [expr {$top + 0.16}]
        } else {
            rect metal1 [expr {$x - 0.55}] [expr {$top - 0.1}] [expr {$x - 0.25}] [expr {$top + 0.26}]
            rect via1 [expr {$x - 0.5}] [expr {$ny - 0.05}] [expr {$x - 0.3}] [expr {$ny + 0.15}]
            rect via1 [expr {$x - 0.5}] [expr {$top - 0.02}] [expr {$x - 0.3}] [expr {$top + 0.18}]
            rect metal2 [expr {$x - 0.55}] [expr {$ny - 0.1}] [expr {$x - 0.25}] [expr {$top + 0.23}]
        }
        # drain stripes contacted on the upper three fifths and out at the top to cas,
        # source stripes on the lower three fifths and out at the bottom to vss
        stripes $x $ny $finger 4 1 2.0 14.6
    }
    # g2 line, up to the bottom plates of cc
    rect metal1 [expr {$first - 0.55}] 5.3 26.4 5.7
    rect metal1 25.2 5.3 26.4 9.5
    stack 25.2 8.0 26.4 9.5 1 5
    rect metal5 25.2 8.0 27.2 9.5
    # cas line
    rect metal2 $first 13.6 [expr {$first + 7 * $pitch + 1.83}] 14.6

    # m2c: two instances above m2, sources down to cas, drains up to outn
    set cy 15.6
    set cfinger 22.0
    set cx {9.88 13.73}
    set ctop [expr {$cy + $cfinger + 0.51}]
    foreach x $cx name {xm2c xm2c_2} {
        # diffcov 20 leaves the generator's contacts on the middle fifth of each finger.
        # drain stripes are contacted on the upper three fifths and leave at the top,
        # source stripes on the lower three fifths and leave at the bottom, so that the
        # stripes of outn and cas face each other only over the middle fifth.
        device $name sg13_lv_nmos $x $cy w $cfinger l 0.13 nf 5 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov 20
        stripes $x $cy $cfinger 6 1 14.0 39.0
    }
    # vb2 straps joined on the right
    set right [expr {[lindex $cx 1] + 2.85}]
    rect metal1 [expr {[lindex $cx 0] + 0.15}] [expr {$cy + 0.07}] [expr {$right + 0.85}] [expr {$cy + 0.23}]
    rect metal1 [expr {[lindex $cx 0] + 0.15}] $ctop [expr {$right + 0.85}] [expr {$ctop + 0.16}]
    rect metal1 [expr {$right + 0.25}] [expr {$cy + 0.07}] [expr {$right + 0.85}] [expr {$ctop + 0.16}]
    stack [expr {$right + 0.25}] 27.0 [expr {$right + 0.85}] 27.6 1 3
    rect metal3 [expr {$right + 0.25}] 27.0 [expr {$right + 0.85}] 61.0
    # outn
    rect metal2 [lindex $cx 0] 39.0 [expr {$right}] 41.0
    rect via2 10.0 39.1 13.0 40.9
    rect metal3 10.0 39.0 13.0 [expr {$height - 1.0}]
    pin outn metal3 10.0 [expr {$height - 1.0}] 13.0 $height
    # substrate tie beside m2c, down to vss in metal4
    rect psd 8.2 15.0 8.8 38.5
    rect psc 8.37 15.17 8.63 38.33
    rect metal1 8.2 15.0 8.8 38.5
    stack 8.2 15.0 8.8 15.6 1 4
    rect metal4 8.2 0.5 8.8 15.6
    stack 8.2 0.5 8.8 2.0 2 4

    # rfin to the top plates of cc
    pin rfin metal3 0 3.2 1.2 5.2
    rect metal3 0 3.2 26.4 4.4
    stack 24.8 3.2 26.4 5.2 3 6
    rect metal6 24.3 2.7 28.8 7.0

    # cc, the two columns of bottom plates joined by one short link away from the top plate joins
    device xcc cap_cmim 27.0 3.5 w 26 l 26 nx 2 ny 2
    rect metal6 [expr {27.0 + 26.4}] 15.0 [expr {27.0 + 28.6}] 18.0
    rect metal6 [expr {27.0 + 26.4}] 43.0 [expr {27.0 + 28.6}] 46.0
    rect metal5 [expr {27.0 + 27.2}] 8.0 [expr {27.0 + 27.8}] 9.5

    # xrh from vctl to g2
    device xrh rhigh 84.0 8.0 w 0.5 l 10 bar 0 vias 0 guard 0
    rect metal1 83.95 7.4 84.55 8.23
    stack 83.95 7.4 84.55 8.0 1 5
    rect metal5 81.5 7.4 84.55 8.0
    rect metal1 83.95 18.63 84.55 19.4
    stack 83.95 18.8 84.55 19.4 1 3
    rect metal3 83.95 18.8 $width 19.8
    pin vctl metal3 [expr {$width - 1.2}] 18.8 $width 19.8

    # xcv at vb2
    device xcv cap_cmim 85.0 40.0 w 18 l 18
    rect metal3 [expr {$right + 0.25}] 60.0 $width 61.0
    pin vb2 metal3 [expr {$width - 1.2}] 60.0 $width 61.0
    stack 90.0 60.0 91.6 61.0 3 6
    rect metal6 89.5 57.0 92.1 61.5
    rect metal5 97.0 0.5 99.0 40.0
    stack 97.0 0.5 99.0 2.0 2 5
}

# triode load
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
    set track(A) {1.1 1.7}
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
    return [list $width [expr {4 * $rowpitch}] [array get join]]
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
    lassign [triode_load_array $ax $ay] arraywidth arrayheight joins
    set centre [expr {$ax + $arraywidth / 2.0}]
    set right [expr {$ax + $arraywidth}]
    pin outp metal3 [expr {$centre - 4.0}] 0 [expr {$centre - 2.0}] 1.0
    pin outn metal3 [expr {$centre + 2.0}] 0 [expr {$centre + 4.0}] 1.0

    # channels: base and buses from the bottom
    foreach {channel base nets} {
        0 37.5 {repcg vss repcs vdd srvb sensea senseb}
        1 51.2 {ild sinka sinkb sensea senseb}
        2 61.3 {tail srva mirror first starve either vss}
        3 75.0 {iserv sensea tap senseb starve vdd mirror first srva}
        4 90.3 {first sensea vss vdd tap mirror starve}
        5 104.6 {vdd tap senseb zero srva srvb}
    } {
        set triode_load_channels($channel) [list [expr {$base + $lift}] $nets]
    }
    # array to channel 0
    array set join $joins
    foreach {group net} {C repcg D repcs E sensea F senseb G srvb} {
        lassign $join($group) x y
        set x [expr {$x + ($group eq "G" ? 0.3 : 0.4)}]
        triode_load_drop $net 0 $x [expr {$y - 0.4}]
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
    foreach {dev net} [list $xin1 sensea $xin2 tap $xsense senseb $xsensea sensea $xstarve starve] {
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
    triode_load_drop sensea 4 [dict get $xclamp cx] [triode_load_gate $xclamp [dict get $xclamp cx]]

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
    triode_load_drop senseb 5 $rx(18) $top(18)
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
                                         xct 96.0 9.5 vdd tap xcs 110.0 6 tap senseb} {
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
    foreach net {vss vdd sensea senseb srvb starve mirror first srva tap} {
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

# replica loop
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
    set ym2r $cy
    set xm2r $cx

    # cascode over the cs replica, sharing cas
    set m2c [replica_loop_mos xm2cr sg13_lv_nmos 18.0 21.0 22 0.13 10]
    lassign $m2c cx cy
    foreach y [list [expr {$cy - 8.0}] [expr {$cy - 4.0}]] {
        replica_loop_strap $y [expr {$cx - 2.8}] [expr {$cx + 2.8}] [replica_loop_strips $m2c 0]
    }
    foreach y [list [expr {$cy + 4.0}] [expr {$cy + 8.0}]] {
        replica_loop_strap $y $trepcs [expr {$cx + 2.8}] [replica_loop_strips $m2c 1]
        replica_loop_via via3 $trepcs $y
    }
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
    foreach y [list [expr {$cy + 1.2}] [expr {$cy + 3.2}]] {
        replica_loop_strap $y $trepcg [expr {$cx + 3.2}] [replica_loop_strips $m1r 1]
        replica_loop_via via3 $trepcg $y
    }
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
    replica_loop_trunk $tvss 0.6 144.0
    replica_loop_via via2 $tvss 1.0
    replica_loop_via via3 $tvss 1.0
    rect metal3 [expr {$tvss - 0.4}] 0.6 [expr {$tvss + 0.4}] 1.4
    replica_loop_trunk $tvb1 8.0 [expr {$yvb1 + 0.25}]
    replica_loop_via via3 $tvb1 8.5
    pin vb1 metal3 0 8.0 [expr {$tvb1 + 0.4}] 9.0
    replica_loop_trunk $tvb2 10.0 [expr {$yvb2 + 0.25}]
    replica_loop_via via3 $tvb2 10.5
    pin vb2 metal3 0 10.0 [expr {$tvb2 + 0.4}] 11.0
    replica_loop_trunk $trepcs 36.5 176.0
    replica_loop_via via3 $trepcs 175.5
    pin repcs metal3 0 175.0 [expr {$trepcs + 0.4}] 176.0
    replica_loop_trunk $trepcg 65.5 179.0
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

# core
# a block placed with its bounding box's lower-left corner at x y; keeps its offset
proc lna_core_place {block instance x y} {
    load $block
    select top cell
    set bounds [box values]
    load lna_core
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $block
    identify $instance
    set dx [expr {$x - [lindex $bounds 0]}]
    set dy [expr {$y - [lindex $bounds 1]}]
    dict set ::placed $instance [list $block $dx $dy \
        [expr {$x + [lindex $bounds 2] - [lindex $bounds 0]}] [expr {$y + [lindex $bounds 3] - [lindex $bounds 1]}]]
}

# a placed block's port, in the core's coordinates
proc lna_core_port {instance port} {
    lassign [dict get $::placed $instance] block dx dy
    lassign [lindex [dict get $::pins "$block $port"] 0] x1 y1 x2 y2 layer
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] $layer]
}

proc lna_core_top {instance} {
    return [lindex [dict get $::placed $instance] 4]
}

proc lna_core_right {instance} {
    return [lindex [dict get $::placed $instance] 3]
}

# a wire between two points, on one layer, width across its run
proc lna_core_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# a one-um via stack around x y
proc lna_core_via {low high x y} {
    stack [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $low $high
}

proc lna_core_centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc lna_core {} {
    load lna_core
    set ::placed [dict create]

    # floorplan: the stages side by side with rfin between them, the load array
    # above with its outputs over the stage drains, the replica loop to the right
    set gap 3.0
    lna_core_place cg_stage xcg 0 0
    lna_core_place cs_stage xcs [expr {[lna_core_right xcg] + $gap}] 0
    set stages [expr {max([lna_core_top xcg], [lna_core_top xcs])}]
    lassign [lna_core_centre [lna_core_port xcg outp]] outp_x
    lassign [lna_core_centre [lna_core_port xcs outn]] outn_x
    load triode_load
    lassign [dict get $::pins "triode_load outp"] load_outp
    lassign [dict get $::pins "triode_load outn"] load_outn
    set load_middle [expr {([lindex $load_outp 0] + [lindex $load_outn 2]) / 2.0}]
    load lna_core
    set channel 6.0
    lna_core_place triode_load xload [expr {($outp_x + $outn_x) / 2.0 - $load_middle}] [expr {$stages + $channel}]
    set replica_x [expr {[lna_core_right xcs] + 10.0}]
    lna_core_place replica_loop xrep $replica_x 0
    set top [expr {max([lna_core_top xload], [lna_core_top xrep])}]
    set right [lna_core_right xrep]

    # vss: the bottom strips joined, and the load's strip reached along the left edge
    rect metal2 0 0 $right 2.0
    lassign [lna_core_port xload vss] x1 y1 x2 y2
    rect metal2 -4.0 $y1 $x1 $y2
    rect metal2 -4.0 0 -2.0 $y2
    rect metal2 -4.0 0 0 2.0
    pin vss metal2 -4.0 0 -2.0 2.0

    # vdd: one rail along the top, over the load's strip and down to the replica's
    lassign [lna_core_port xload vdd] x1 y1 x2 y2
    rect metal2 $x1 [expr {$top - 2.0}] $right $top
    lassign [lna_core_port xrep vdd] x1 y1 x2 y2
    rect metal2 [expr {$right - 2.0}] $y1 $right $top
    rect metal2 $x1 $y1 [expr {$x1 + 2.0}] $top
    pin vdd metal2 [expr {$right - 2.0}] [expr {$top - 2.0}] $right $top

    # rfin: the two stage pins joined, and taken down to the bottom edge
    lassign [lna_core_port xcg rfin] x1 y1
    lassign [lna_core_port xcs rfin] - - x2 y2
    rect metal3 $x1 $y1 $x2 $y2
    rect metal3 [expr {$x2 - $gap - 1.0}] -8.0 $x2 $y2
    pin rfin metal3 [expr {$x2 - $gap - 1.0}] -8.0 $x2 -7.0

    # outputs: straight up to the load array, one jog each at mid-channel
    foreach {stage net} {xcg outp xcs outn} {
        lassign [lna_core_centre [lna_core_port $stage $net]] xs ys
        lassign [lna_core_centre [lna_core_port xload $net]] xl yl
        set width [expr {[lindex [lna_core_port xload $net] 2] - [lindex [lna_core_port xload $net] 0]}]
        set ym [expr {$stages + $channel / 2.0}]
        lna_core_wire metal3 $width $xs [lindex [lna_core_port $stage $net] 1] $xs $ym
        lna_core_wire metal3 $width $xs $ym $xl $ym
        lna_core_wire metal3 $width $xl $ym $xl [lindex [lna_core_port xload $net] 3]
        pin $net metal3 [expr {$xl - $width / 2.0}] [expr {$ym - $width / 2.0}] [expr {$xl + $width / 2.0}] [expr {$ym + $width / 2.0}]
    }

    # vb1: down from the cg stage, along a metal4 track under the core, up to the replicas
    lassign [lna_core_centre [lna_core_port xcg vb1]] x y
    lassign [lna_core_centre [lna_core_port xrep vb1]] - yr
    set xr [expr {$replica_x - 4.0}]
    lna_core_wire metal3 1.0 $x $y $x -5.0
    lna_core_via 3 4 $x -5.0
    lna_core_wire metal4 1.0 $x -5.0 $xr -5.0
    lna_core_via 3 4 $xr -5.0
    lna_core_wire metal3 1.0 $xr -5.0 $xr $yr
    lna_core_wire metal3 1.0 $xr $yr $replica_x $yr

    # loopa: the cs bias and the replica loop's output, jogged in the gap between them
    lassign [lna_core_centre [lna_core_port xcs vctl]] x y
    lassign [lna_core_centre [lna_core_port xrep loopa]] - yr
    set xj [expr {$replica_x - 7.5}]
    lna_core_wire metal3 1.0 $x $y $xj $y
    lna_core_via 3 4 $xj $y
    lna_core_wire metal4 1.0 $xj $y $xj $yr
    lna_core_via 3 4 $xj $yr
    lna_core_wire metal3 1.0 $xj $yr $replica_x $yr
    pin loopa metal4 [expr {$xj - 0.5}] [expr {($y + $yr) / 2.0 - 0.5}] [expr {$xj + 0.5}] [expr {($y + $yr) / 2.0 + 0.5}]

    # vb2: the cs cascode and the replica, and up to its cap to vdd
    lassign [lna_core_centre [lna_core_port xcs vb2]] x y
    lassign [lna_core_centre [lna_core_port xrep vb2]] - yr
    set xv [expr {$replica_x - 2.0}]
    set cap_y [expr {[lna_core_top xrep] - 16.0}]
    lna_core_wire metal3 1.0 $x $y $xv $y
    lna_core_via 3 4 $xv $y
    lna_core_wire metal4 1.0 $xv $yr $xv $cap_y
    lna_core_via 3 4 $xv $yr
    lna_core_wire metal3 1.0 $xv $yr $replica_x $yr
    pin vb2 metal4 [expr {$xv - 0.5}] [expr {$y + 2.0}] [expr {$xv + 0.5}] [expr {$y + 3.0}]

    # replica loads: east from the array, up the gap, into the replica's pins
    set load_right [lna_core_right xload]
    foreach {net track} {repcg 12.0 repcs 10.0} {
        lassign [lna_core_centre [lna_core_port xload $net]] x y
        lassign [lna_core_centre [lna_core_port xrep $net]] - yr
        set xt [expr {$load_right + $track}]
        lna_core_wire metal3 1.0 $x $y $xt $y
        lna_core_via 3 4 $xt $y
        lna_core_wire metal4 1.0 $xt $y $xt $yr
        lna_core_via 3 4 $xt $yr
        lna_core_wire metal3 1.0 $xt $yr $replica_x $yr
    }

    # vb2 cap to vdd, in the gap above the replica loads
    set cap_x [expr {$xv - 1.5 - 20.2}]
    device xcvb cap_cmim $cap_x $cap_y w 19 l 19
    rect metal5 [expr {$cap_x + 19.0}] $cap_y [expr {$xv + 0.5}] [expr {$cap_y + 1.0}]
    lna_core_via 4 5 $xv [expr {$cap_y + 0.5}]
    stack [expr {$cap_x + 9.0}] [expr {$top - 2.0}] [expr {$cap_x + 11.0}] [expr {$top - 1.0}] 2 6
    rect metal6 [expr {$cap_x + 8.5}] [expr {$cap_y + 19.0}] [expr {$cap_x + 11.5}] [expr {$top - 0.5}]

    # servo and bias ports: east from the array, then up to the top edge
    set track 1.5
    foreach net {srvb ild iserv srva} {
        lassign [lna_core_centre [lna_core_port xload $net]] x y
        set xt [expr {$load_right + $track}]
        lna_core_wire metal3 1.0 $x $y $xt $y
        lna_core_via 3 4 $xt $y
        lna_core_wire metal4 1.0 $xt $y $xt [expr {$top + 3.0}]
        pin $net metal4 [expr {$xt - 0.5}] [expr {$top + 2.0}] [expr {$xt + 0.5}] [expr {$top + 3.0}]
        set track [expr {$track + 1.5}]
    }

    # ports at the side edges
    lassign [lna_core_port xcg icg] x1 y1 x2 y2
    rect metal3 -6.0 $y1 $x2 $y2
    pin icg metal3 -6.0 $y1 -5.0 $y2
    foreach net {loopb iota} {
        lassign [lna_core_port xrep $net] x1 y1 x2 y2
        rect metal3 $x1 $y1 [expr {$right + 2.0}] $y2
        pin $net metal3 [expr {$right + 1.0}] $y1 [expr {$right + 2.0}] $y2
    }
    puts "CORE [list $right $top]"
}

# one gds write only: a second write in the same session left the pSD out of
# resistor cells that the first had written
proc build {} {
    foreach block {cg_stage cs_stage triode_load replica_loop} {
        $block
    }
    lna_core
    gds write lna_core_magic.gds
}

if {[catch build problem]} {
    puts "LAYOUT FAILED: $problem"
} else {
    puts "LAYOUT WRITTEN"
}
quit -noprompt
