source [file join [file dirname [info script]] common.tcl]

set W 36.0
set H 45.2
set TP 0.45

# rows of devices and the routing channels between them
set YN1 5.3
set YP2 14.2
set YN3 27.3
set YP4 37.1
set CHANNELS {
    C0 1.6  {SAE SAEB YA OA OB YB}
    C1 6.5  {VSS NA NB SAEB R YA XA OA OB XB YB S TAIL VDD}
    C2 17.8 {VDD YA INP OA OB INN YB SAEB SAE PVAL PRE R Q QB S PVALB PVALI}
    C3 29.5 {VSS LQ LQB KQ KQB Q QB QD PVALB PVALI DOUT UQ UQB TQ TQB VDD}
    C4 38.9 {R S PRE PVALB PVALI Q QB YA YB PVAL}
}

top_cell sense_latch

# routing helpers
# Each net has one Metal3 track per channel. Device terminals reach their
# track on Metal2 and channels are joined by Metal4 links. Every vertical
# piece is kept in a list so that two nets that would touch stop the script.
array set TRACK {}
array set SPAN {}
set VERTICALS {}
set CLASHES {}
foreach {ch y0 nets} $CHANNELS {
    set y $y0
    foreach net $nets {
        set TRACK($ch,$net) $y
        set y [expr {$y + $TP}]
    }
}

proc touch {ch net x} {
    set key $ch,$net
    if {![info exists ::TRACK($key)]} { error "no track for $net in $ch" }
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
# terminal of the net within a via pitch of the first shares its via.
array set VIAS {}
proc stub {x y ch net} {
    set yt $::TRACK($ch,$net)
    set ya [expr {$y < $yt ? $y : $yt - 0.16}]
    set yb [expr {$y < $yt ? $yt + 0.16 : $y}]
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

# Metal4 through the net's tracks in several channels, from y1 to y2 if given
proc link {net x chs {y1 {}} {y2 {}}} {
    set ys {}
    foreach ch $chs {
        set y $::TRACK($ch,$net)
        lappend ys $y
        R via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        touch $ch $net $x
    }
    if {$y1 ne {}} { lappend ys $y1 }
    if {$y2 ne {}} { lappend ys $y2 }
    set ys [lsort -real $ys]
    vertical m4 $net $x [expr {[lindex $ys 0] - 0.16}] [expr {[lindex $ys end] + 0.16}] 0.15
}

proc draw_tracks {} {
    foreach key [array names ::SPAN] {
        lassign $::SPAN($key) lo hi
        set y $::TRACK($key)
        set lo [expr {$lo - 0.16}]
        set hi [expr {max($hi + 0.16, $lo + 0.8)}]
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
R nwell 0.1 12.2 [expr {$W - 0.1}] 17.3
R nwell 0.1 35.7 [expr {$W - 0.1}] [expr {$H - 0.1}]
NTAP 0.4 16.5 [expr {$W - 0.4}] 16.9
PTAP 0.3 28.9 [expr {$W - 0.3}] 29.3
foreach x {0.5 35.5} {
    STACK 1 2 [expr {$x - 0.1}] 16.6 [expr {$x + 0.1}] 16.8
    stub $x 16.7 C2 VDD
    STACK 1 2 [expr {$x - 0.1}] 29.0 [expr {$x + 0.1}] 29.2
    stub $x 29.1 C3 VSS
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
    link VSS $x {C1 C3} 0.6
}
foreach x {0.8 35.2} {
    R via3 [expr {$x - 0.1}] [expr {$H - 0.8}] [expr {$x + 0.1}] [expr {$H - 0.6}]
    link VDD $x {C1 C2 C3} [expr {$H - 0.7}]
}

# links between channels
link SAE 2.4 {C0 C2}
link OA 13.6 {C0 C1 C2}
link OB 22.4 {C0 C1 C2}
link SAEB 18.0 {C0 C1 C2}
link YA 10.6 {C0 C1 C2 C4}
link YB 25.4 {C0 C1 C2 C4}
link R 7.0 {C1 C2 C4}
link S 29.0 {C1 C2 C4}
link Q 16.0 {C2 C3 C4}
link QB 20.0 {C2 C3 C4}
link PVALB 12.2 {C2 C3 C4}
link PVALI 23.8 {C2 C3 C4}
link PRE 14.6 {C2 C4}
link PVAL 33.6 {C2 C4}

# hold capacitors over the tail and cross pair, neutralisers beside the inputs
proc mim_top {x y} {
    R m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    R via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    R via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach {side xc xi xv} [list A 7.5 3.2 5.0 B [MX 7.5] [MX 3.2] [MX 5.0]] {
    DEV CX$side cap_cmim {w 5.1 l 5.1} $xc 10.0
    mim_top $xi 10.0
    R m6 [expr {min($xi, $xc) - 0.82}] 9.18 [expr {max($xi, $xc) + 0.82}] 10.82
    link X$side $xi {C1} 9.9 10.1
    R via4 [expr {$xv - 0.1}] 7.2 [expr {$xv + 0.1}] 7.4
    link VSS $xv {C1} 7.3
}
foreach {side xc xi xv} [list A 7.0 4.0 8.4 B [MX 7.0] [MX 4.0] [MX 8.4]] {
    DEV CK$side cap_cmim {w 2.6 l 2.6} $xc 21.5
    mim_top $xi 21.5
    R m6 [expr {min($xi, $xc) - 0.82}] 20.68 [expr {max($xi, $xc) + 0.82}] 22.32
    R via4 [expr {$xv - 0.1}] 19.9 [expr {$xv + 0.1}] 20.1
    link SAEB $xv {C2} 20.0
}

# inputs from the bit-line trunks above
foreach {net x} {INP 4.0 INN 32.0} {
    set yt $TRACK(C2,$net)
    R via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    touch C2 $net $x
    vertical m4 $net $x [expr {$yt - 0.16}] $H 0.2
    PIN $net m4 [expr {$x - 0.2}] [expr {$H - 1.0}] [expr {$x + 0.2}] $H
}

draw_tracks
if {[llength $CLASHES]} { error [join $CLASHES "\n"] }

# control and output ports on their tracks
foreach {net ch} {SAE C0 PRE C4 PVAL C4 DOUT C3} {
    lassign $SPAN($ch,$net) lo hi
    set y $TRACK($ch,$net)
    PIN $net m3 [expr {$lo - 0.16}] [expr {$y - 0.1}] [expr {$lo + 0.6}] [expr {$y + 0.1}]
}

finish
quit -noprompt
