# lna_core, drawn from the kit's device generators
# run from build/gds (make layout): writes lna_core_magic.gds, and one gds a block
# for the checks of that block alone. resistor_layers.py then adds what magic leaves out.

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

# a labelled port, kept in ::pins for the routes of the level above
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    dict lappend ::pins "[cellname list self] $name" [list $x1 $y1 $x2 $y2 $layer]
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
proc triode_load {} {
    load triode_load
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
