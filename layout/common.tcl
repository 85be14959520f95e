# Shared helpers for the drawn column (fuse_pair, bl_load, column).
# Every script runs in build/layout with the kit's magicrc; units are microns.

drc off
crashbackups stop
units microns
snap internal

# layout/ and scripts/ as seen from build/layout
set ::LAYOUT_DIR [file normalize [file dirname [info script]]]
set ::SCRIPTS_DIR [file normalize [file join $::LAYOUT_DIR .. scripts]]

# Start an empty top cell and make it the edit cell.
proc top_cell {name} {
    set ::TOP $name
    # the old output would be read back in by load
    file delete -force $name.mag $name.gds
    if {[cellname list exists $name] != 0} { cellname delete $name }
    load $name
    select top cell
    edit
}

# Paint or erase one rectangle.
proc R {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}
proc E {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    erase $layer
}

# A stack of vias over one rectangle, from metal $lo up to metal $hi
# (1..6, 6 = TopMetal1).  Each metal is painted 0.06 um past the vias (the
# 0.05 um end-cap enclosure), TopMetal1 0.42 um past its TopVia1 cuts.
proc STACK {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set g [expr {$m == 6 ? 0.34 : 0.06}]
        R m$m [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    for {set m $lo} {$m < $hi} {incr m} { R via$m $x1 $y1 $x2 $y2 }
}

# The kit's device generators; each parameter set is made once.
array set ::GENCELLS {}
proc gencell_of {dev params} {
    set key "$dev $params"
    if {![info exists ::GENCELLS($key)]} {
        set ::GENCELLS($key) [magic::gencell_makecell sg13g2::$dev {*}$params]
        load $::TOP
        select top cell
        edit
    }
    return $::GENCELLS($key)
}

# Place device NAME (instance of a generator cell) with its origin (the
# device's centre) at x y, in orientation orient (0, h, v, 180, 90, ...).
proc DEV {name dev params x y {orient 0}} {
    set g [gencell_of $dev $params]
    box 0 0 0 0
    getcell $g $orient child 0 0 parent ${x}um ${y}um
    identify $name
    return $g
}

# Place a finished cell (a .mag in the current directory) with its origin at x y.
proc PLACE {name cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# Mirror images about the column's centre line x = W/2 (W set by the script).
proc MX {x} { return [expr {$::W - $x}] }
# Paint a rectangle and its mirror image.
proc RR {layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    R $layer [MX $x2] $y1 [MX $x1] $y2
}
proc STACK2 {lo hi x1 y1 x2 y2} {
    STACK $lo $hi $x1 $y1 $x2 $y2
    STACK $lo $hi [MX $x2] $y1 [MX $x1] $y2
}

# A port: paint the rectangle on layer, label it with the net name and make it a port.
set ::PORTNUM 0
proc PIN {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [incr ::PORTNUM]
    select clear
}

# A substrate tie strip: p+ diffusion with contacts and Metal1.
proc PTAP {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    R m1 $x1 $y1 $x2 $y2
}

# An n-well tie strip inside an nwell: n+ diffusion with contacts and Metal1.
proc NTAP {x1 y1 x2 y2} {
    R nsd $x1 $y1 $x2 $y2
    R nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    R m1 $x1 $y1 $x2 $y2
}

# Write CELL.mag (and every generator cell it uses) and CELL.gds, then add the
# resistor layers that Magic leaves out (see scripts/gds_resistor_layers.py).
proc finish {{subcells 1}} {
    select top cell
    save $::TOP
    if {$subcells} {
        # the generator cells, beside the top cell
        writeall force
    }
    gds write $::TOP.gds
    set fix [file join $::SCRIPTS_DIR gds_resistor_layers.py]
    exec python3 $fix $::TOP.gds
}
