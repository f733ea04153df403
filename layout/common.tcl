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

# a supply stack from metal level bottom to topmetal2 over one rectangle of at
# least 2 by 2 um: topvia1 0.1 um inside it, topmetal1 0.5 um past it, and
# topvia2 over the whole rectangle
proc supply_stack {x1 y1 x2 y2 bottom} {
    stack $x1 $y1 $x2 $y2 $bottom 6
    rect via6 $x1 $y1 $x2 $y2
    rect metal7 $x1 $y1 $x2 $y2
}

# an unlabelled place on a block that the level above wires to, kept in ::pins
proc mark {name layer x1 y1 x2 y2} {
    dict lappend ::pins "[cellname list self] $name" [list $x1 $y1 $x2 $y2 $layer]
}
