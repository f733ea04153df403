# lna_core, drawn from the kit's device generators
# run from build/gds (make layout): writes lna_core_magic.gds, and one gds a block
# for the checks of that block alone. resistor_layers.py then adds what magic leaves out.

drc off
crashbackups stop
snap internal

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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# cg stage
proc cg_stage {} {
    load cg_stage
}

# cs stage
proc cs_stage {} {
    load cs_stage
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
    set rowpitch 8.15
    set track(A) {1.1 1.7}
    set track(B) {2.0 2.6}
    set track(C) {2.9 3.2}
    set track(D) {3.5 3.8}
    set track(E) {4.1 4.4}
    set track(F) {4.7 5.0}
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
            if {!$live} {set group X}
            set x [expr {$ax + $s * $pitch}]
            set cx [expr {$x + 0.715}]
            if {$group eq "X"} {
                set name xdummy[incr count]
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
            device $name sg13_lv_pmos $x [expr {$yb + 5.0}] w 2 l 0.13 nf 1 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 0
            set stripe [expr {$yb + 5.38}]
            # source to the bus
            triode_load_rect metal1 [expr {$cx + 0.125}] $yb [expr {$cx + 0.385}] $stripe
            if {$group eq "X"} {
                triode_load_rect metal1 [expr {$cx - 0.125 - 0.26}] $yb [expr {$cx - 0.125}] $stripe
                triode_load_rect metal1 [expr {$cx - 0.385}] [expr {$yb + 7.2}] [expr {$cx + 0.385}] [expr {$yb + 7.61}]
            } else {
                lassign $track($group) t1 t2
                triode_load_rect metal1 [expr {$cx - 0.385}] [expr {$yb + $t1}] [expr {$cx - 0.125}] $stripe
                triode_load_stack 1 2 [expr {$cx - 0.385}] [expr {$yb + $t1}] [expr {$cx - 0.125}] [expr {$yb + $t2}]
            }
        }
        if {$live} {
            # gate line
            triode_load_rect metal1 [expr {$ax + $pitch + 0.585}] [expr {$yb + 7.45}] \
                [expr {$right - $pitch - 0.585}] [expr {$yb + 7.85}]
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
    triode_load_rect metal3 $x [expr {$ay + $rowpitch + 7.45}] [expr {$x + 0.6}] [expr {$ay + $rowpitch * 4}]
    foreach r {1 2} {
        set yb [expr {$ay + $r * $rowpitch}]
        triode_load_stack 1 3 $x [expr {$yb + 7.45}] [expr {$x + 0.6}] [expr {$yb + 7.85}]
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

proc triode_load {} {
    load triode_load
    set width 170.0
    set height 60.0
    set array [triode_load_array 40.0 4.0]
    set centre [expr {40.0 + [lindex $array 0] / 2.0}]
    pin outp metal3 [expr {$centre - 4.0}] 0 [expr {$centre - 2.0}] 1.0
    pin outn metal3 [expr {$centre + 2.0}] 0 [expr {$centre + 4.0}] 1.0
    pin vss metal2 0 0 $width 2.0
    pin vdd metal2 0 [expr {$height - 2.0}] $width $height
    set y 10
    foreach name {repcg repcs ild iserv srva srvb} {
        pin $name metal3 [expr {$width - 1.0}] $y $width [expr {$y + 1.0}]
        set y [expr {$y + 3}]
    }
}

# replica loop
proc replica_loop {} {
    load replica_loop
}

# core
proc lna_core {} {
    load lna_core
}

proc build {} {
    foreach block {cg_stage cs_stage triode_load replica_loop} {
        $block
        gds write ${block}_magic.gds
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
