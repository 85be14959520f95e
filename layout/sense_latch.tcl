source [file join [file dirname [info script]] common.tcl]

set W 36.0
set TP 0.45

# routing channels, bottom up
# A/B is one row with A in the left half and its mirror net B in the right half.
# NET:2 is a second track of NET over the same span. It flanks a pair of nets
# that both cross the centre line, so that both nets of the pair have the same
# neighbours, and a dash (an empty track) keeps the two apart.
set CHANNELS {
    C0 {SAE VSS:2 OA - OB VSS:3 SAEB YA/YB}
    C1 {VSS NA/NB R/S SAEB YA/YB OA/OB VDD:2 XA - XB VDD TAIL}
    C2 {VDD INP INN VDD:2 OA - OB VDD:3 SAEB YA/YB SAE R/S PRE Q - QB PRE:2 PVAL PVALB PVALI}
    C3 {VSS LQ/LQB KQ/KQB Q/QB QD/DOUT PVALB/PVALI UQ/UQB TQ/TQB VDD}
    C4 {R/S Q - QB R:2/S:2 PVALB PVALI PRE:2 YA - YB PRE PVAL}
}
set PAIRS {INP INN XA XB OA OB YA YB NA NB R S Q QB LQ LQB KQ KQB TQ TQB UQ UQB QD DOUT}

top_cell sense_latch

# track heights
array set TRACK {}
array set PARTNER {}
proc lay_channel {ch y} {
    foreach entry [dict get $::CHANNELS $ch] {
        if {$entry eq "-"} {
            set y [expr {$y + $::TP}]
            continue
        }
        set names [split $entry /]
        foreach name $names {
            set ::TRACK($ch,$name) [format %.3f $y]
        }
        if {[llength $names] == 2} {
            lassign $names a b
            set ::PARTNER($ch,$a) $b
            set ::PARTNER($ch,$b) $a
        }
        set y [expr {$y + $::TP}]
    }
    return [format %.3f [expr {$y - $::TP}]]
}

# rows between the channels
set top [lay_channel C0 1.6]
set YN1 [expr {$top + 1.45}]
set top [lay_channel C1 [expr {$YN1 + 1.2}]]
set YP2 [expr {$top + 1.85}]
set top [lay_channel C2 [expr {$YP2 + 3.6}]]
set YN3 [expr {$top + 2.3}]
set top [lay_channel C3 [expr {$YN3 + 2.2}]]
set YP4 [expr {$top + 0.85}]
set top [lay_channel C4 [expr {$YP4 + 1.8}]]
set H [expr {$top + 2.25}]

# routing helpers
# Device terminals reach their track on Metal2 and channels are joined by
# Metal4 links. Every vertical piece is kept in a list so that two nets that
# would touch stop the script.
array set SPAN {}
set VERTICALS {}
set CLASHES {}

proc touch {ch name x} {
    set key $ch,$name
    if {![info exists ::TRACK($key)]} { error "no track for $name in $ch" }
    if {[info exists ::SPAN($key)]} {
        lassign $::SPAN($key) lo hi
        set ::SPAN($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set ::SPAN($key) [list $x $x]
    }
}

proc vertical {layer net x y1 y2 half} {
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach v $::VERTICALS {
        lassign $v l n vx vlo vhi vhalf
        if {$l ne $layer || $n eq $net} continue
        if {abs($vx - $x) < $half + $vhalf + 0.21 && $lo < $vhi + 0.21 && $vlo < $hi + 0.21} {
            lappend ::CLASHES "$layer: $net at x $x meets $n at x $vx"
        }
    }
    lappend ::VERTICALS [list $layer $net $x $lo $hi $half]
    R $layer [expr {$x - $half}] $lo [expr {$x + $half}] $hi
}

# Metal2 from a terminal at y to the net's track, with its via. A second
# terminal of the net within a via pitch of the first shares its via. Where the
# net and its mirror net have tracks at two heights, the nearer one's stub runs
# on to the farther track, so that both carry the same length of Metal2.
array set VIAS {}
proc stub {x y ch net} {
    set yt $::TRACK($ch,$net)
    set yfar $yt
    set other [partner $ch $net]
    if {$other ne {} && abs($::TRACK($ch,$other) - $y) > abs($yt - $y)} { set yfar $::TRACK($ch,$other) }
    set ya [expr {$y < $yfar ? $y : $yfar - 0.16}]
    set yb [expr {$y < $yfar ? $yfar + 0.16 : $y}]
    vertical m2 $net $x $ya $yb 0.1
    set key $ch,$net
    if {![info exists ::VIAS($key)]} { set ::VIAS($key) {} }
    foreach vx $::VIAS($key) {
        if {abs($vx - $x) < 0.42} {
            R m2 [expr {min($vx, $x) - 0.1}] [expr {$yt - 0.16}] [expr {max($vx, $x) + 0.1}] [expr {$yt + 0.16}]
            return
        }
    }
    lappend ::VIAS($key) $x
    R via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    touch $ch $net $x
}

# Metal4 through the net's tracks in several channels, from y1 to y2 if given.
# A channel written C2:2 means the net's second track there.
proc link {net x chs {y1 {}} {y2 {}}} {
    set ys {}
    foreach c $chs {
        lassign [split $c :] ch copy
        set name [expr {$copy eq {} ? $net : "$net:$copy"}]
        set y $::TRACK($ch,$name)
        lappend ys $y
        R via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        touch $ch $name $x
    }
    if {$y1 ne {}} { lappend ys $y1 }
    if {$y2 ne {}} { lappend ys $y2 }
    set ys [lsort -real $ys]
    vertical m4 $net $x [expr {[lindex $ys 0] - 0.16}] [expr {[lindex $ys end] + 0.16}] 0.15
}

proc partner {ch name} {
    if {[info exists ::PARTNER($ch,$name)]} { return $::PARTNER($ch,$name) }
    lassign [split $name :] net copy
    set i [lsearch -exact $::PAIRS $net]
    if {$i < 0} { return {} }
    set other [lindex $::PAIRS [expr {$i ^ 1}]]
    if {$copy ne {}} { append other :$copy }
    if {[info exists ::TRACK($ch,$other)]} { return $other }
    return {}
}

proc union {a b} {
    list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {max([lindex $a 1], [lindex $b 1])}]
}
proc mirror_span {s} { list [MX [lindex $s 1]] [MX [lindex $s 0]] }

# Every track is drawn mirror-symmetric, and a pair gets the union of its own
# span and its partner's mirrored one, so a net whose terminals lie nearer the
# centre carries a dummy length. The StrongARM can't tolerate less: 0.36 fF more
# from SAE to OA than to OB moved the input offset by 3 mV.
proc draw_tracks {} {
    foreach key [array names ::SPAN] {
        lassign [split $key ,] ch name
        lassign [split $name :] net copy
        if {$copy ne {} && [info exists ::SPAN($ch,$net)]} {
            set ::SPAN($key) [union $::SPAN($key) $::SPAN($ch,$net)]
        }
    }
    array set final {}
    foreach key [array names ::SPAN] {
        lassign [split $key ,] ch name
        set other [partner $ch $name]
        if {$other eq {}} {
            set final($key) [union $::SPAN($key) [mirror_span $::SPAN($key)]]
        } else {
            if {![info exists ::SPAN($ch,$other)]} { error "$name has a track in $ch but $other has none" }
            set final($key) [union $::SPAN($key) [mirror_span $::SPAN($ch,$other)]]
        }
    }
    foreach key [array names final] {
        lassign [split $key ,] ch name
        lassign $final($key) lo hi
        set y $::TRACK($key)
        set pad [expr {max(0.16, (0.8 - ($hi - $lo)) / 2)}]
        set lo [expr {$lo - $pad}]
        set hi [expr {$hi + $pad}]
        if {[info exists ::PARTNER($key)] && $lo < $::W / 2 && $hi > [MX $hi] - 0.21} {
            error "$name in $ch reaches its partner across the centre line"
        }
        set ::SPAN($key) [list $lo $hi]
        R m3 $lo [expr {$y - 0.1}] $hi [expr {$y + 0.1}]
    }
}

# A MOS of nf fingers of width w at x y. cols names the nets of the
# source and drain columns from left to right. Gate contacts face channel
# gch (above the row when it is "up"), and the columns run to channel sch on
# the other side.
proc MOS {name type w l nf x y cols gate gch sch up} {
    set sign [expr {$up ? 1 : -1}]
    set params [list w $w l $l nf $nf topc $up botc [expr {1 - $up}]]
    # The generator puts the gate via of a 0.5 um device too close to the
    # source and drain vias, so the gate is taken out on Metal1 to a via of its own.
    set narrow [expr {$w < 0.8}]
    if {$narrow} { lappend params viagate 0 }
    DEV $name sg13_lv_$type $params $x $y
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        stub $cx $y $sch [lindex $cols $k]
    }
    set gy [expr {$y + $sign * ($w / 2.0 + 0.125)}]
    set gxs {}
    for {set k 0} {$k < $nf} {incr k} { lappend gxs [expr {$x + ($k - $nf / 2.0 + 0.5) * $pitch}] }
    # the generator leaves 0.08 um of Metal1 between the gate contacts of adjacent fingers
    if {$nf > 1} {
        R m1 [expr {[lindex $gxs 0] - 0.215}] [expr {$gy - 0.105}] [expr {[lindex $gxs end] + 0.215}] [expr {$gy + 0.105}]
    }
    foreach gx $gxs {
        if {$narrow} {
            set vy [expr {$gy + $sign * 0.45}]
            R m1 [expr {$gx - 0.105}] [expr {min($gy, $vy)}] [expr {$gx + 0.105}] [expr {max($gy, $vy)}]
            STACK 1 2 [expr {$gx - 0.1}] [expr {$vy - 0.1}] [expr {$gx + 0.1}] [expr {$vy + 0.1}]
            stub $gx $vy $gch $gate
        } else {
            stub $gx $gy $gch $gate
        }
    }
}
proc N1 {name w x cols gate} { MOS $name nmos $w 0.13 1 $x $::YN1 $cols $gate C0 C1 0 }
proc P2 {name w x cols gate {l 0.13} {nf 1}} { MOS $name pmos $w $l $nf $x $::YP2 $cols $gate C2 C1 1 }
proc N3 {name w x cols gate {nf 1}} { MOS $name nmos $w 0.13 $nf $x $::YN3 $cols $gate C2 C3 0 }
proc P4 {name w x cols gate {nf 1}} { MOS $name pmos $w 0.13 $nf $x $::YP4 $cols $gate C4 C3 1 }

# StrongARM pull-downs, resets and gated buffers
N1 MSEN 1 18.0 {SAEB VSS} SAE
N1 MNA 1 16.6 {OA VSS} OB
N1 MNB 1 19.4 {VSS OB} OA
N1 MROA 0.5 15.4 {OA VSS} SAEB
N1 MROB 0.5 20.6 {VSS OB} SAEB
N1 MRXA 0.5 14.2 {XA VSS} SAEB
N1 MRXB 0.5 21.8 {VSS XB} SAEB
N1 MB1NA 1.4 12.4 {NA YA} OA
N1 MB1NB 1.4 23.6 {YB NB} OB
N1 MGNA 1.4 11.2 {VSS NA} SAE
N1 MGNB 1.4 24.8 {NB VSS} SAE
N1 MB2NA 1.5 8.6 {VSS R} YA
N1 MB2NB 1.5 27.4 {S VSS} YB

# input pair, common-centroid A B B A between dummies, then tail and cross pair
P2 MINP1 3 14.7 {TAIL XA TAIL} INP 0.3 2
P2 MINN1 3 16.9 {TAIL XB TAIL} INN 0.3 2
P2 MINN2 3 19.1 {TAIL XB TAIL} INN 0.3 2
P2 MINP2 3 21.3 {TAIL XA TAIL} INP 0.3 2
P2 MDUML 3 12.9 {VDD VDD} VDD 0.3
P2 MDUMR 3 23.1 {VDD VDD} VDD 0.3
P2 MTAIL1 2 11.3 {VDD TAIL} SAEB
P2 MTAIL2 2 24.7 {TAIL VDD} SAEB
P2 MPA 3 9.9 {OA XA} OB
P2 MPB 3 26.1 {XB OB} OA
P2 MB1PA 1 8.5 {YA VDD} OA
P2 MB1PB 1 27.5 {VDD YB} OB
P2 MGPA 1 7.3 {VDD YA} SAE
P2 MGPB 1 28.7 {YB VDD} SAE
P2 MB2PA 3 5.9 {R VDD} YA
P2 MB2PB 3 30.1 {VDD S} YB
P2 MSEP 2 31.5 {SAEB VDD} SAE

# MSEP has no mirror device, so its gate and drain stubs are copied on the left
# to give XA and INP the crossings that XB and INN get.
stub 4.5 [expr {$YP2 + 1.125}] C2 SAE
stub 4.755 $YP2 C1 SAEB

# SR latch, pull-downs and output stages
N3 MFNQ 2 16.6 {Q VSS} QB
N3 MFNQB 2 19.4 {VSS QB} Q
N3 MLNQ 1.5 15.0 {Q LQ Q} R 2
N3 MLNQB 1.5 21.0 {QB LQB QB} S 2
N3 MSNQ 1.5 13.0 {VSS LQ VSS} SAE 2
N3 MSNQB 1.5 23.0 {VSS LQB VSS} SAE 2
N3 MPNQ 2 11.6 {Q KQ} PRE
N3 MPNQB 2 24.4 {KQB QB} PRE
N3 MVNQ 2 10.4 {KQ VSS} PVALB
N3 MVNQB 2 25.6 {VSS KQB} PVALI
N3 MDN 1.5 8.6 {VSS QD VSS} Q 2
N3 MON 1.5 27.4 {VSS DOUT VSS} QB 2
N3 MVBN 0.5 6.2 {PVALB VSS} PVAL
N3 MVIN 0.5 29.8 {VSS PVALI} PVALB

# SR latch, pull-up stacks and output stages
P4 MFPQ 2 16.6 {Q TQ Q} QB 2
P4 MFPQB 2 19.4 {QB TQB QB} Q 2
P4 MPPQ 2 14.4 {TQ UQ TQ UQ TQ} PRE 4
P4 MPPQB 2 21.6 {TQB UQB TQB UQB TQB} PRE 4
P4 MVPQ 2 11.8 {TQ UQ TQ UQ TQ} PVALB 4
P4 MVPQB 2 24.2 {TQB UQB TQB UQB TQB} PVALI 4
P4 MLPQ 2 9.2 {VDD UQ VDD UQ VDD} R 4
P4 MLPQB 2 26.8 {VDD UQB VDD UQB VDD} S 4
P4 MWPQ 2 7.1 {Q VDD Q} YB 2
P4 MWPQB 2 28.9 {QB VDD QB} YA 2
P4 MDP 1.5 5.3 {VDD QD VDD} Q 2
P4 MOP 1.5 30.7 {VDD DOUT VDD} QB 2
P4 MVBP 1 3.9 {PVALB VDD} PVAL
P4 MVIP 1 32.1 {VDD PVALI} PVALB

# wells and substrate ties
R nwell 0.1 [expr {$YP2 - 2.0}] [expr {$W - 0.1}] [expr {$YP2 + 3.1}]
R nwell 0.1 [expr {$YP4 - 1.4}] [expr {$W - 0.1}] [expr {$H - 0.1}]
NTAP 0.4 [expr {$YP2 + 2.3}] [expr {$W - 0.4}] [expr {$YP2 + 2.7}]
PTAP 0.3 [expr {$YN3 + 1.6}] [expr {$W - 0.3}] [expr {$YN3 + 2.0}]
foreach x {0.5 35.5} {
    STACK 1 2 [expr {$x - 0.1}] [expr {$YP2 + 2.4}] [expr {$x + 0.1}] [expr {$YP2 + 2.6}]
    stub $x [expr {$YP2 + 2.5}] C2 VDD
    STACK 1 2 [expr {$x - 0.1}] [expr {$YN3 + 1.7}] [expr {$x + 0.1}] [expr {$YN3 + 1.9}]
    stub $x [expr {$YN3 + 1.8}] C3 VSS
}

# rails
PTAP 0.3 0.3 [expr {$W - 0.3}] 0.9
NTAP 0.4 [expr {$H - 1.0}] [expr {$W - 0.4}] [expr {$H - 0.4}]
STACK 1 3 0.4 0.5 [expr {$W - 0.4}] 0.7
STACK 1 3 0.4 [expr {$H - 0.8}] [expr {$W - 0.4}] [expr {$H - 0.6}]
PIN VSS m1 0.3 0.3 [expr {$W - 0.3}] 0.9
PIN VDD m1 0.4 [expr {$H - 1.0}] [expr {$W - 0.4}] [expr {$H - 0.4}]
foreach x {1.5 34.5} {
    R via3 [expr {$x - 0.1}] 0.5 [expr {$x + 0.1}] 0.7
    link VSS $x {C0:2 C0:3 C1 C3} 0.6
}
foreach x {0.8 35.2} {
    R via3 [expr {$x - 0.1}] [expr {$H - 0.8}] [expr {$x + 0.1}] [expr {$H - 0.6}]
    link VDD $x {C1 C1:2 C2 C2:2 C2:3 C3} [expr {$H - 0.7}]
}

# links between channels
# SAE goes up at two mirrored places clear of the inner input devices, because
# one link beside them coupled SAE into OA and OB unequally.
foreach x {12.0 24.0} { link SAE $x {C0 C2} }
link OA 13.6 {C0 C1 C2}
link OB 22.4 {C0 C1 C2}
link SAEB 18.0 {C0 C1 C2}
# YA's link runs on to YB's height in C4 to be as long as YB's
link YA 10.6 {C0 C1 C2 C4} $TRACK(C4,YB)
link YB 25.4 {C0 C1 C2 C4}
link R 7.0 {C1 C2 C4 C4:2}
link S 29.0 {C1 C2 C4 C4:2}
link Q 16.0 {C2 C3 C4}
link QB 20.0 {C2 C3 C4}
link PVALB 12.2 {C2 C3 C4}
link PVALI 23.8 {C2 C3 C4}
link PRE 14.6 {C2 C2:2 C4 C4:2}
link PVAL 18.0 {C2 C4}

# hold capacitors over C1, neutralisers over C2
proc mim_top {x y} {
    R m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    R via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    R via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
set yc [expr {($TRACK(C1,XA) + $TRACK(C1,XB)) / 2.0}]
foreach {side xc xi xv} [list A 7.5 3.2 5.0 B [MX 7.5] [MX 3.2] [MX 5.0]] {
    DEV CX$side cap_cmim {w 5.1 l 5.1} $xc $yc
    mim_top $xi $yc
    R m6 [expr {min($xi, $xc) - 0.82}] [expr {$yc - 0.82}] [expr {max($xi, $xc) + 0.82}] [expr {$yc + 0.82}]
    link X$side $xi {C1} $yc
    set yv [expr {$yc - 2.7}]
    R via4 [expr {$xv - 0.1}] [expr {$yv - 0.1}] [expr {$xv + 0.1}] [expr {$yv + 0.1}]
    link VSS $xv {C1} $yv
}
set yv $TRACK(C2,SAEB)
set yc [expr {$yv + 1.5}]
foreach {side xc xi xv} [list A 7.0 4.0 8.4 B [MX 7.0] [MX 4.0] [MX 8.4]] {
    DEV CK$side cap_cmim {w 2.6 l 2.6} $xc $yc
    mim_top $xi $yc
    R m6 [expr {min($xi, $xc) - 0.82}] [expr {$yc - 0.82}] [expr {max($xi, $xc) + 0.82}] [expr {$yc + 0.82}]
    # Via4 sits on Via3 here, and the Metal4 is lengthened to its minimum area
    R via4 [expr {$xv - 0.1}] [expr {$yv - 0.1}] [expr {$xv + 0.1}] [expr {$yv + 0.1}]
    link SAEB $xv {C2} [expr {$yv + 0.3}]
}

# inputs from the bit-line trunks above, both down to the lower input track
set ylow [expr {min($TRACK(C2,INP), $TRACK(C2,INN)) - 0.16}]
foreach {net x} {INP 4.0 INN 32.0} {
    set yt $TRACK(C2,$net)
    R via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    touch C2 $net $x
    vertical m4 $net $x $ylow $H 0.2
    PIN $net m4 [expr {$x - 0.2}] [expr {$H - 1.0}] [expr {$x + 0.2}] $H
}

draw_tracks
if {[llength $CLASHES]} { error [join $CLASHES "\n"] }

# control and output ports on their tracks
foreach {net ch} {SAE C0 PRE C4 PVAL C4 DOUT C3} {
    lassign $SPAN($ch,$net) lo hi
    set y $TRACK($ch,$net)
    PIN $net m3 $lo [expr {$y - 0.1}] [expr {$lo + 0.76}] [expr {$y + 0.1}]
}

finish
quit -noprompt
