# lna_core, drawn from the kit's device generators, one file a block
# run from build/gds (make layout): writes lna_core_magic.gds, in which each block is
# a cell of its own for the checks of that block alone. resistor_layers.py then adds
# what magic leaves out.

drc off
crashbackups stop
snap internal
set pins [dict create]

set here [file dirname [file normalize [info script]]]
foreach block {common cg_stage cs_stage triode_load replica_loop} {
    source [file join $here $block.tcl]
}

# a block placed with its bounding box's lower-left corner at x y; keeps its offset.
# with base set, the block's own y = 0 goes to y, for blocks whose returns reach
# below their vss strip to the rail under the core
proc lna_core_place {block instance x y {base 0}} {
    load $block
    select top cell
    set bounds [box values]
    load lna_core
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $block
    identify $instance
    set dx [expr {$x - [lindex $bounds 0]}]
    set dy [expr {$base ? $y : $y - [lindex $bounds 1]}]
    if {$base} {
        box values ${x}um ${y}um ${x}um ${y}um
        select cell $instance
        move to ${x}um [expr {$y + [lindex $bounds 1]}]um
        select clear
    }
    dict set ::placed $instance [list $block $dx $dy \
        [expr {$x + [lindex $bounds 2] - [lindex $bounds 0]}] [expr {$dy + [lindex $bounds 3]}]]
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
    lna_core_place replica_loop xrep $replica_x 0 1
    set top [expr {max([lna_core_top xload], [lna_core_top xrep])}]
    set right [lna_core_right xrep]

    # vss: the bottom strips joined, and the load's strip reached along the left edge
    rect metal2 0 0 $right 2.0
    lassign [lna_core_port xload vss] x1 y1 x2 y2
    rect metal2 -4.0 $y1 $x1 $y2
    rect metal2 -4.0 0 -2.0 $y2
    rect metal2 -4.0 0 0 2.0

    # vss rail in topmetal2 under the core, 6 um for the 10 mA of the stages and
    # replicas; stacks from the metal2 strip every 5 um, clear of rfin, vb1 and
    # the replica block, which has its own
    rect metal7 -4.0 -7.0 $right -1.0
    for {set x -4.0} {$x < $right - 2.0} {set x [expr {$x + 5.0}]} {
        set clear 1
        foreach {k1 k2} {137.5 141.0 157.0 161.4 270.5 306.0} {
            if {$x + 2.0 > $k1 - 0.5 && $x < $k2 + 0.5} {set clear 0}
        }
        if {$clear} {
            rect metal2 $x -3.2 [expr {$x + 2.0}] 0
            supply_stack $x -3.2 [expr {$x + 2.0}] -1.2 2
        }
    }
    pin vss metal7 [expr {$right / 2.0 - 5.0}] -7.0 [expr {$right / 2.0 + 5.0}] -5.0

    # the load block's returns down to the rail in topmetal2, east of the cs
    # stage's input caps, whose top plates are rfin
    lassign [lna_core_port xload vss] x1 y1 x2 y2
    set x [expr {$x2 + 5.0}]
    rect metal2 $x2 $y1 [expr {$x + 2.0}] $y2
    supply_stack $x $y1 [expr {$x + 2.0}] $y2 2
    rect metal7 $x -7.0 [expr {$x + 2.4}] $y2

    # vdd: one rail along the top, over the load's strip and down to the replica's
    lassign [lna_core_port xload vdd] x1 y1 x2 y2
    rect metal2 $x1 [expr {$top - 2.0}] $right $top
    lassign [lna_core_port xrep vdd] x1 y1 x2 y2
    rect metal2 [expr {$right - 2.0}] $y1 $right $top
    rect metal2 $x1 $y1 [expr {$x1 + 2.0}] $top

    # vdd rail in topmetal2 over the top edge, where the load array's trunk
    # arrives; the metal2 rail joins it by stacks above the blocks
    rect metal7 [lindex [lna_core_port xload vdd] 0] [expr {$top - 4.0}] $right [expr {$top + 2.5}]
    foreach x [list [expr {$right - 12.0}] [expr {$right - 52.0}]] {
        rect metal2 $x $top [expr {$x + 2.0}] [expr {$top + 2.5}]
        supply_stack $x [expr {$top + 0.5}] [expr {$x + 2.0}] [expr {$top + 2.5}] 2
    }
    lassign [lna_core_centre [lna_core_port xload outp]] xp
    lassign [lna_core_centre [lna_core_port xload outn]] xn
    set x [expr {($xp + $xn) / 2.0}]
    pin vdd metal7 [expr {$x - 5.0}] [expr {$top + 0.5}] [expr {$x + 5.0}] [expr {$top + 2.5}]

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

    # replica drain currents from the load array in topmetal2, apart from the
    # sense lines above; repcs runs lower and turns down first
    foreach {net dx} {repcs 0.0 repcg 5.3} {
        lassign [lna_core_port xload ${net}_force] x1 y1 x2 y2
        lassign [lna_core_port xrep ${net}_force] u1 v1 u2 v2
        set xt [expr {$u1 + $dx}]
        rect metal7 $x1 $y1 [expr {$xt + 2.0}] $y2
        rect metal7 $xt $v1 [expr {$xt + 2.0}] $y2
        if {$dx > 0} {
            rect metal7 $u1 $v1 [expr {$xt + 2.0}] $v2
        }
    }

    # vb2 cap to vdd, in the gap above the replica loads
    set cap_x [expr {$xv - 1.5 - 20.2}]
    device xcvb cap_cmim $cap_x $cap_y w 19 l 19
    rect metal5 [expr {$cap_x + 19.0}] $cap_y [expr {$xv + 0.5}] [expr {$cap_y + 1.0}]
    lna_core_via 4 5 $xv [expr {$cap_y + 0.5}]
    stack [expr {$cap_x + 9.0}] [expr {$top - 2.0}] [expr {$cap_x + 11.0}] [expr {$top - 1.0}] 2 6
    rect metal6 [expr {$cap_x + 8.5}] [expr {$cap_y + 19.0}] [expr {$cap_x + 11.5}] [expr {$top - 0.5}]

    # phase trim on outp in the channel beside the outp riser: its metal5 plate
    # joins the xcb bank's vss plates below, its topmetal1 plate the riser
    lassign [lna_core_port xcg outp] rx1 ry1 rx2 ry2
    set tx [expr {$rx1 - 7.0}]
    set ty [expr {$ry2 + 1.0}]
    device xct cap_cmim $tx $ty w 2 l 2
    rect metal5 $tx [expr {$ry2 - 1.6}] [expr {$tx + 3.2}] [expr {$ty + 0.1}]
    stack $rx1 [expr {$ty + 1.0}] $rx2 [expr {$ty + 2.2}] 3 6
    rect metal6 [expr {$tx + 0.78}] [expr {$ty + 0.78}] $rx1 [expr {$ty + 2.42}]

    # antenna diode on vg1, the M1 gate: the p+ diode in the load array's well,
    # its ring tied to the array's vdd strap; vg1 comes up on topmetal1 from the
    # top right plate of the xcg bank and crosses the channel clear of outp and
    # outn. it carries no DC current
    lassign [lna_core_port xload vdd_strap] sx1 sy1
    set dx [expr {$sx1 - 2.6}]
    set dy [expr {$sy1 + 0.5}]
    device xda dpantenna $dx $dy w 0.45 l 0.45
    rect nwell [expr {$dx + 1.5}] $dy [expr {$sx1 + 0.5}] [expr {$dy + 2.09}]
    rect metal1 [expr {$dx + 1.55}] [expr {$dy + 0.8}] [expr {$sx1 + 0.5}] [expr {$dy + 1.29}]
    set vx [expr {$dx - 3.0}]
    stack $vx [expr {$dy + 0.545}] [expr {$vx + 1.0}] [expr {$dy + 1.545}] 2 6
    rect metal2 $vx [expr {$dy + 0.845}] [expr {$dx + 1.2}] [expr {$dy + 1.245}]
    lassign [lna_core_port xcg vg1_plate] px1 py1 px2
    rect metal6 $px1 $py1 $px2 [expr {$dy + 2.045}]
    rect metal6 $px1 [expr {$dy + 0.045}] [expr {$vx + 1.5}] [expr {$dy + 2.045}]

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
