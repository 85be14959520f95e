source [file join [file dirname [info script]] common.tcl]

set W 36.0
set H 57.4
set YR 13.0
set RP 2.3
set YP 26.0
set YX [expr {$H - 3.5}]
set XT 4.0
set XB 2.6

set RHIGH {w 2 l 16.5 bar 0 guard 0}
set PSW {w 2 l 0.13 nf 1 topc 0 botc 1}
set NSMALL {w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0}
set NEQ {w 1 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set READ {w 5 l 0.45 nf 2 conn_gates 1 viasrc 70 viadrn 70}
set CEQ {w 8.2 l 8.2}
set CBIT {w 10.33 l 10.33}

top_cell bl_load

proc rx {p} { return [expr {18.0 + ($p - 4.5) * $::RP}] }
proc qx {q} { return [expr {18.0 + ($q - 4) * $::RP}] }

# substrate ties and VSS
set ytie [expr {$YX - 4.4}]
PTAP 0.3 0.3 [expr {$W - 0.3}] 0.9
PTAP 0.3 29.1 [expr {$W - 0.3}] 29.7
PTAP 0.3 $ytie [expr {$W - 0.3}] [expr {$ytie + 0.6}]
PIN VSS m1 0.3 0.3 [expr {$W - 0.3}] 0.9
RR m3 0.3 0.35 0.6 $H
foreach y [list 0.4 29.2 [expr {$ytie + 0.1}]] {
    STACK2 1 3 0.35 $y 0.55 [expr {$y + 0.4}]
}
R m4 17.6 0.35 18.4 [expr {$ytie + 0.55}]
foreach y [list 0.4 29.2 [expr {$ytie + 0.1}]] {
    STACK 1 4 17.7 $y 18.3 [expr {$y + 0.35}]
}

# rhigh row
# The weak units of each side share their centroid with the other side's strong
# unit (WT and SC at 5, WC and ST at 4), so that a gradient along the row cancels
# in both margin reads. The two strong units can only straddle the centre.
set rnames {RD0 RWC3 RWT1 RWC2 RST RSC RWT2 RWT3 RWC1 RD9}
for {set p 0} {$p < 10} {incr p} {
    DEV [lindex $rnames $p] rhigh $RHIGH [rx $p] $YR
}
set ytop [expr {$YR + 8.53}]
set ybot [expr {$YR - 8.53}]

# Magic writes no EXTBlock, and the body of an rhigh leaves its GDS as PolyRes
# without GatPoly, so EXTBlock grown from GatPoly covers the heads only and LVS
# finds no resistor. A mask hint in the generator cell puts EXTBlock over the
# whole resistor, 0.18 um outside its poly. The values go as separate words,
# because Magic saves a quoted list as an empty property.
load [gencell_of rhigh $RHIGH]
property MASKHINTS_EXTBLOCK -1.18 -8.86 1.18 8.86
load $TOP
select top cell
edit

# dummies to VSS
foreach p {0 9} {
    set x [rx $p]
    R m2 [expr {$x - 0.3}] [expr {$ybot - 0.1}] [expr {$x + 0.3}] [expr {$ytop + 0.1}]
    R m2 [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] $ybot
    STACK 1 2 [expr {$x - 0.1}] 0.4 [expr {$x + 0.1}] 0.8
}

# top-head bridges: WT3 on Metal2, WC3 on Metal3 over the WT1 head
R m2 [expr {[rx 6] - 0.9}] [expr {$ytop - 0.18}] [expr {[rx 7] + 0.9}] [expr {$ytop + 0.12}]
foreach p {1 3} {
    R via2 [expr {[rx $p] - 0.1}] [expr {$ytop - 0.14}] [expr {[rx $p] + 0.1}] [expr {$ytop + 0.06}]
}
R m3 [expr {[rx 1] - 0.2}] [expr {$ytop - 0.19}] [expr {[rx 3] + 0.2}] [expr {$ytop + 0.11}]

# bottom tracks
set tracks {
    WT2 1.2 1.5 {2 6}
    BL  1.8 2.1 {4 7}
    BLB 2.4 2.7 {1 5}
    WC2 3.0 3.3 {3 8}
}
foreach {net y1 y2 ps} $tracks {
    set xs {}
    foreach p $ps {
        set x [rx $p]
        lappend xs $x
        R m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$ybot + 0.1}]
        R via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
    if {$net eq "BL"}  { lappend xs $XT }
    if {$net eq "BLB"} { lappend xs [MX $XT] }
    set xs [lsort -real $xs]
    R m3 [expr {[lindex $xs 0] - 0.2}] $y1 [expr {[lindex $xs end] + 0.2}] $y2
}
R via3 [expr {$XT - 0.1}] 1.85 [expr {$XT + 0.1}] 2.05
R via3 [expr {[MX $XT] - 0.1}] 2.45 [expr {[MX $XT] + 0.1}] 2.65

# switch row, drains facing out
# The same rule as the rhigh row: the weak switch of each side sits at the
# centroid of the other side's strong switches (WT and SC at 4, WC and ST at 5).
set slots {
    1 MST1 0   2 MSC1 0   3 MSC2 0   4 MWT 0
    5 MWC h    6 MST2 h   7 MSC3 h   8 MST3 h
}
foreach {q name o} $slots {
    DEV $name sg13_lv_pmos $PSW [qx $q] $YP $o
}
R nwell 7.6 [expr {$YP - 1.215}] [expr {$W - 7.6}] 28.8
NTAP 7.9 27.7 [expr {$W - 7.9}] 28.3
PIN VDD m1 0.3 27.65 [expr {$W - 0.3}] 28.35
foreach {q name o} $slots {
    set xs [expr {[qx $q] + ($o eq "h" ? -0.255 : 0.255)}]
    R m1 [expr {$xs - 0.09}] [expr {$YP + 0.9}] [expr {$xs + 0.09}] 27.7
}

# gate lines
set glines {SBT 22.4 22.7 {1 6 8}  SBC 22.95 23.25 {2 3 7}  WBT 23.5 23.8 {4}  WBC 24.05 24.35 {5}}
foreach {net y1 y2 qs} $glines {
    PIN $net m3 8.4 $y1 [expr {$W - 8.4}] $y2
    foreach q $qs {
        set x [qx $q]
        R m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$YP - 0.98}]
        R via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

# drain tracks, each to its rhigh top head
set dtracks {ST1 25.35 25.55 {1 6 8} 4   SC1 25.8 26.0 {2 3 7} 5
             WT1 26.25 26.45 {4} 2     WC1 26.7 26.9 {5} 8}
foreach {net y1 y2 qs p} $dtracks {
    set xs {}
    foreach q $qs {
        set o [expr {$q > 4 ? 1 : -1}]
        set xd [expr {[qx $q] + 0.255 * $o}]
        lappend xs $xd
        R via2 [expr {$xd - 0.1}] $y1 [expr {$xd + 0.1}] $y2
    }
    set x [rx $p]
    lappend xs $x
    R m2 [expr {$x - 0.15}] [expr {$ytop - 0.1}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
    R via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    set xs [lsort -real $xs]
    R m3 [expr {[lindex $xs 0] - 0.15}] $y1 [expr {[lindex $xs end] + 0.15}] $y2
}

# bit-line trunks
RR m4 [expr {$XT - 0.2}] 0 [expr {$XT + 0.2}] $H
PIN BL m4 [expr {$XT - 0.2}] 0 [expr {$XT + 0.2}] 1.0
PIN BLB m4 [MX [expr {$XT + 0.2}]] 0 [MX [expr {$XT - 0.2}]] 1.0

# side bands: precharge, equaliser switch and its discharge
RR m3 0.9 3.65 1.2 9.2
PIN PCH m3 0.9 3.65 [expr {$W - 0.9}] 3.95
RR m3 1.4 11.4 1.7 [expr {$YX - 3.2}]
PIN REFT m3 1.4 [expr {$YX - 3.6}] [expr {$W / 2 - 0.3}] [expr {$YX - 3.2}]
PIN REFC m3 [expr {$W / 2 + 0.3}] [expr {$YX - 3.6}] [expr {$W - 1.4}] [expr {$YX - 3.2}]
RR m3 3.1 5.0 3.4 13.1

proc band_nmos {name params y dnet snet gnet} {
    global XB XT
    set wide [string match "*w 1 *" $params]
    DEV $name sg13_lv_nmos $params $XB $y h
    DEV [string map {T C} $name] sg13_lv_nmos $params [MX $XB] $y 0
    set yc [expr {$y - 0.095}]
    if {$wide} {
        set yd [expr {$y + 0.16}]
        set ys [expr {$y - 0.375}]
        set yg [expr {$y + 0.625}]
    } else {
        set yd $yc
        set ys $yc
        set yg [expr {$y + 0.375}]
    }
    set xd [expr {$XB + 0.255}]
    set xs [expr {$XB - 0.255}]

    # drain
    RR via1 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
    if {$dnet eq "BL"} {
        RR m2 [expr {$xd - 0.15}] [expr {$yd - 0.1}] [expr {$XT + 0.16}] [expr {$yd + 0.1}]
        RR via2 [expr {$XT - 0.1}] [expr {$yd - 0.1}] [expr {$XT + 0.1}] [expr {$yd + 0.1}]
        RR via3 [expr {$XT - 0.1}] [expr {$yd - 0.1}] [expr {$XT + 0.1}] [expr {$yd + 0.1}]
        RR m3 [expr {$XT - 0.2}] [expr {$yd - 0.2}] [expr {$XT + 0.2}] [expr {$yd + 0.2}]
    } else {
        RR m2 [expr {$xd - 0.15}] [expr {$yd - 0.1}] 3.5 [expr {$yd + 0.1}]
        RR via2 3.15 [expr {$yd - 0.1}] 3.35 [expr {$yd + 0.1}]
    }

    # source
    RR via1 [expr {$xs - 0.1}] [expr {$ys - 0.1}] [expr {$xs + 0.1}] [expr {$ys + 0.1}]
    if {$snet eq "VSS"} {
        RR m2 0.3 [expr {$ys - 0.1}] [expr {$xs + 0.15}] [expr {$ys + 0.1}]
        RR via2 0.35 [expr {$ys - 0.1}] 0.55 [expr {$ys + 0.1}]
    } else {
        RR m2 [expr {$xs - 0.15}] [expr {$ys - 0.1}] 3.5 [expr {$ys + 0.1}]
        RR via2 3.15 [expr {$ys - 0.1}] 3.35 [expr {$ys + 0.1}]
    }

    # gate
    set gx [expr {$gnet eq "PCH" ? 0.9 : 1.4}]
    if {$wide} {
        # A via on this gate pad would crowd the drain via, so the gate leaves
        # on Metal1 and drops to Metal2 clear of the source.
        RR m1 1.65 [expr {$yg - 0.1}] [expr {$XB + 0.13}] [expr {$yg + 0.1}]
        RR m1 1.65 [expr {$yg - 0.15}] 2.0 [expr {$yg + 0.15}]
        RR via1 1.75 [expr {$yg - 0.1}] 1.95 [expr {$yg + 0.1}]
        RR m2 $gx [expr {$yg - 0.15}] 2.05 [expr {$yg + 0.15}]
    } else {
        RR m2 $gx [expr {$yg - 0.1}] [expr {$XB + 0.1}] [expr {$yg + 0.1}]
    }
    RR via2 [expr {$gx + 0.05}] [expr {$yg - 0.1}] [expr {$gx + 0.25}] [expr {$yg + 0.1}]
}
band_nmos MPT $NSMALL 6.0 BL VSS PCH
band_nmos MDT $NSMALL 8.5 ET VSS PCH
band_nmos MET $NEQ 11.0 BL ET REFT

# MIM columns
# Each side's equaliser unit sits below its four bit-line units, all on one
# Metal5 plate at VSS.
set XE 7.265
set YE 5.3
set XM 6.2
set YM {15.9 27.1 38.3 49.5}
DEV CET cap_cmim $CEQ $XE $YE
DEV CEC cap_cmim $CEQ [MX $XE] $YE
set i 0
foreach y $YM {
    incr i
    DEV CBT$i cap_cmim $CBIT $XM $y
    DEV CBC$i cap_cmim $CBIT [MX $XM] $y
}
set m5top [expr {[lindex $YM end] + 5.765}]
RR m5 [expr {$XM - 5.765}] [expr {[lindex $YM 0] - 5.765}] [expr {$XM + 5.765}] $m5top
RR m5 [expr {$XE - 4.7}] [expr {$YE + 4.6}] [expr {$XE + 4.7}] [expr {[lindex $YM 0] - 5.7}]
RR m6 [expr {$XM - 4.965}] [expr {[lindex $YM 0] - 4.965}] [expr {$XM + 4.965}] [expr {[lindex $YM end] + 4.965}]

# plates to VSS from the centre line
R m4 10.6 31.0 [expr {$W - 10.6}] 31.8
RR via4 10.8 31.1 11.7 31.7

# BL onto the top plates, through a Metal5 island beside the plate
set yd [lindex $YM 2]
RR m6 11.0 [expr {$yd - 0.82}] 13.39 [expr {$yd + 0.82}]
RR via5 12.45 [expr {$yd - 0.31}] 13.07 [expr {$yd + 0.31}]
RR m4 [expr {$XT - 0.2}] [expr {$yd - 0.3}] 13.07 [expr {$yd + 0.3}]
RR via4 12.66 [expr {$yd - 0.1}] 12.86 [expr {$yd + 0.1}]

# ET onto the equaliser's top plate, the same way, then down to the ET bus
RR m6 0.85 [expr {$YE - 0.82}] 3.6 [expr {$YE + 0.82}]
RR via5 1.17 [expr {$YE - 0.31}] 1.79 [expr {$YE + 0.31}]
RR m4 1.2 [expr {$YE - 0.3}] 3.45 [expr {$YE + 0.3}]
RR via4 1.38 [expr {$YE - 0.1}] 1.58 [expr {$YE + 0.1}]
RR via3 3.15 [expr {$YE - 0.1}] 3.35 [expr {$YE + 0.1}]

# reference select, under fuse_pair's read devices
set xunits {6.6 9.0 11.4}
set i 0
foreach xu $xunits {
    incr i
    DEV MXT$i sg13_hv_nmos $READ $xu $YX
    DEV MXC$i sg13_hv_nmos $READ [MX $xu] $YX
    foreach dx {-0.83 0.83} {
        STACK2 2 4 [expr {$xu + $dx - 0.1}] [expr {$YX - 0.5}] [expr {$xu + $dx + 0.1}] [expr {$YX + 0.5}]
    }
    RR via2 [expr {$xu - 0.1}] [expr {$YX - 1.2}] [expr {$xu + 0.1}] [expr {$YX + 1.2}]
    RR m3 [expr {$xu - 0.2}] [expr {$YX - 1.3}] [expr {$xu + 0.2}] $H
    set gy [expr {$YX - 2.72}]
    RR via2 [expr {$xu - 0.3}] [expr {$gy - 0.145}] [expr {$xu + 0.3}] [expr {$gy + 0.145}]
    RR m3 [expr {$xu - 0.3}] [expr {$YX - 3.6}] [expr {$xu + 0.3}] [expr {$gy + 0.145}]
}

# NREF
set yn [expr {$m5top + 0.635}]
RR m4 5.6 [expr {$YX - 0.56}] 12.4 [expr {$yn + 1.1}]
RR via4 5.7 [expr {$yn + 0.1}] 12.3 [expr {$yn + 1.0}]
PIN NREF m5 0 $yn $W [expr {$yn + 1.1}]

# bars up into fuse_pair
RR m3 [expr {$XT - 0.2}] [expr {$H - 0.4}] 11.6 $H
RR via3 [expr {$XT - 0.1}] [expr {$H - 0.3}] [expr {$XT + 0.1}] [expr {$H - 0.1}]

finish
quit -noprompt
