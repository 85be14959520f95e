source [file join [file dirname [info script]] common.tcl]

set W 36.0
set LEAVES {sense_latch xlatch bl_load xload fuse_pair xpair}
set PORTS {FT FC PD PDB RWLT RWLC SBT SBC WBT WBC PCH REFT REFC SAE PRE PVAL NREF DOUT VDD VSS BL BLB PS}
set XT 4.0
set XC 9.0

# port labels of a leaf, from its .mag (name -> layer)
proc leaf_ports {cell} {
    set file [open $cell.mag]
    set lines [split [read $file] "\n"]
    close $file
    set ports {}
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^rlabel (\S+) .* (\S+)$} $line -> layer name]
            && [string match "port *" [lindex $lines [expr {$i + 1}]]]} {
            dict set ports $name $layer
        }
    }
    return $ports
}

# centre of a leaf's supply rail
# The leaves label a rail at its lower edge, and their rails are 0.6 um tall.
proc rail_y {name net} {
    findlabel $name/$net
    lassign [box values] x1 y1 x2 y2
    return [expr {$y1 + 0.3}]
}

# leaf heights
# The old output goes first, so that a missing leaf leaves no column behind.
file delete -force column.mag column.gds
foreach {cell name} $LEAVES {
    if {![file exists $cell.mag]} { error "column: no $cell.mag in [pwd]" }
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set BOTTOM($name) [expr {min($y1, 0.0)}]
    set HEIGHT($name) [expr {$y2 - $BOTTOM($name)}]
    set LEAFPORTS($name) [leaf_ports $cell]
}

top_cell column

# leaves, bottom up
set y 0.0
foreach {cell name} $LEAVES {
    set Y($name) [expr {$y - $BOTTOM($name)}]
    PLACE $name $cell 0 $Y($name)
    set y [expr {$y + $HEIGHT($name)}]
}

# bit-line seams
# Both are drawn across the seam, so that a leaf's line need not end exactly on
# its edge.
RR m3 [expr {$XC - 0.2}] [expr {$Y(xpair) - 0.4}] [expr {$XC + 0.2}] [expr {$Y(xpair) + 0.5}]
RR m4 [expr {$XT - 0.2}] [expr {$Y(xload) - 0.2}] [expr {$XT + 0.2}] [expr {$Y(xload) + 2.0}]

# VDD
# sense_latch's rails already carry Metal1 to Metal3, so only Via3 is added on
# them, clear of their own via rows. Magic cuts no via into an area under
# 0.2 um, so every via area here is at least 0.21 um on each side.
set ylatch [rail_y xlatch VDD]
set yload [rail_y xload VDD]
RR via3 5.6 [expr {$ylatch - 0.12}] 6.4 [expr {$ylatch + 0.12}]
STACK2 1 4 5.56 [expr {$yload - 0.2}] 6.44 [expr {$yload + 0.2}]
RR m4 5.5 [expr {$ylatch - 0.3}] 6.5 [expr {$yload + 0.3}]

# VSS
# Metal4 straps at both edges join sense_latch's rail, bl_load's lower rail and
# fuse_pair's substrate tie. They keep 0.11 um from the cell edge, so that two
# columns side by side keep their spacing, and 0.21 um from fuse_pair's PD line.
set ylatch [rail_y xlatch VSS]
set yload [rail_y xload VSS]
set ytie [expr {$Y(xpair) + 9.0}]
foreach y [list $ylatch $yload] {
    RR m3 0.11 [expr {$y - 0.17}] 0.4 [expr {$y + 0.17}]
    RR via3 0.15 [expr {$y - 0.12}] 0.36 [expr {$y + 0.12}]
}
RR m1 0.11 [expr {$ytie - 0.3}] 0.42 [expr {$ytie + 0.3}]
foreach m {m2 m3} { RR $m 0.11 [expr {$ytie - 0.3}] 0.4 [expr {$ytie + 0.3}] }
foreach v {via1 via2 via3} { RR $v 0.15 [expr {$ytie - 0.12}] 0.36 [expr {$ytie + 0.12}] }
RR m4 0.11 [expr {$ylatch - 0.3}] 0.38 [expr {$ytie + 0.3}]

# ports, each labelled once on the metal of the leaf that holds it
foreach port $PORTS {
    foreach name {xpair xload xlatch} {
        if {[dict exists $LEAFPORTS($name) $port]} {
            findlabel $name/$port
            PIN $port [dict get $LEAFPORTS($name) $port] {*}[box values]
            break
        }
    }
}

finish 0
quit -noprompt
