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
    # rb's return, 1.3 mA at tt and 2.2 mA at ff, 1.08 V, 125 C, straight down
    # from each unit's end to the vss strip on a 1 um metal3 drop; the ring's
    # 0.6 um metal1 would carry 0.3 mA
    foreach unit {1 4 7} {
        set ux [expr {$px + $pitch * $unit}]
        stack [expr {$ux + 0.5}] 9.6 [expr {$ux + 1.5}] 10.15 1 3
        rect metal3 [expr {$ux + 0.5}] 1.5 [expr {$ux + 1.5}] 10.15
        rect via2 [expr {$ux + 0.5}] 1.6 [expr {$ux + 1.5}] 2.3
        rect metal2 [expr {$ux + 0.5}] 1.6 [expr {$ux + 1.5}] 2.5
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
    # a place on the top right xcg plate (topmetal1, vg1), below its top edge at 66.5,
    # where the top reaches vg1 for the antenna diode
    mark vg1_plate metal6 91.0 60.0 93.0 66.5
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
