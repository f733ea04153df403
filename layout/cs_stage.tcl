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
