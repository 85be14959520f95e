source [file join [file dirname [info script]] common.tcl]

set W 36.0
set XM [expr {$W / 2}]
set XC 9.0
set YR 4.2

# program row: Activ from Y0 to Y0 + 10, strips at pitch SP about the centre line
set Y0 13.1
set SP 1.17
set NS 28

# links: lower head, body, upper head
set XL 9.0
set HW 5.5
set YH1 25.34
set YB 28.3
set YH2 [expr {$YB + 2.0}]
set YTOP 33.5

set READ {w 5 l 0.45 nf 2 conn_gates 1 viasrc 70 viadrn 70}
set PROG {w 10 l 0.45 nf 28 ccols 2 conn_gates 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

# strip k (0 to NS) and gate j (0 to NS - 1) centres; the left half is the true side
proc sx {k} { return [expr {$::XM + ($k - $::NS / 2) * $::SP}] }
proc gx {j} { return [expr {[sx $j] + $::SP / 2}] }
proc uy {u} { return [expr {$::Y0 + $u}] }

# a box over strip k
proc SR {layer k half u1 u2} {
    set x [sx $k]
    R $layer [expr {$x - $half}] [uy $u1] [expr {$x + $half}] [uy $u2]
}

top_cell fuse_pair

# devices
# Both program devices are one row of 28 fingers, which shares the middle
# source strip and keeps one thick-oxide area over both. The generator centres
# the row on a bounding box that holds its top gate contacts, so its origin
# lies 5.095 um above the bottom of Activ.
DEV MP sg13_hv_nmos $PROG $XM [uy 5.095]
DEV MRT sg13_hv_nmos $READ $XC $YR
DEV MRC sg13_hv_nmos $READ [MX $XC] $YR

# strips and bands
# Even strips are PS, odd ones NT (true) or NC (complement). Metal1 to Metal4 run along every strip with two cut columns on each level;
# Metal5 lies in bands across the row, PS, drain, PS, drain from the bottom,
# and each strip's Metal4 takes Via4 only under a band of its own net. The
# inner bands end 0.32 um inside their TopMetal1 teeth, which shortens the run
# along a strip to its next band of its own.
set BANDS {
    ps    -3.3  1.02
    drain  1.26 4.64
    ps     4.88 8.26
    drain  8.5  12.0
}
for {set k 0} {$k <= $NS} {incr k} {
    SR m1 $k 0.475 0.07 9.93
    SR m2 $k 0.465 0.07 9.85
    SR m3 $k 0.465 0.07 9.85
    foreach v {via1 via2 via3} { SR $v $k 0.45 0.2 9.72 }
    if {$k % 2 == 0} {
        lassign {ps -3.3 9.85} net m4a m4b
    } else {
        lassign {drain 0.07 12.0} net m4a m4b
    }
    SR m4 $k 0.465 $m4a $m4b
    foreach {band u1 u2} $BANDS {
        if {$band eq $net} { SR via4 $k 0.45 [expr {max($u1, $m4a) + 0.1}] [expr {min($u2, $m4b) - 0.1}] }
    }
}
foreach {band u1 u2} $BANDS {
    if {$band eq "ps"} {
        R m5 0.12 [uy $u1] [expr {$W - 0.12}] [uy $u2]
    } else {
        RR m5 0.12 [uy $u1] [expr {$XM - 0.12}] [uy $u2]
    }
}

# TopMetal1 over the row
# PS takes the bottom strap and the upper PS tooth, joined by a spine on the
# centre line; each drain takes its lower tooth and the top plate, joined by a
# spine at the cell's edge. Teeth and spines are 3 um wide.
lassign {-3.7 -0.7 0.94 3.94 5.58 8.58 10.22} s1a s1b d1a d1b s2a s2b d2a
PIN PS m6 0.82 [uy $s1a] [expr {$W - 0.82}] [uy $s1b]
R m6 [expr {$XM - 1.5}] [uy $s1b] [expr {$XM + 1.5}] [uy $s2a]
R m6 5.46 [uy $s2a] [MX 5.46] [uy $s2b]
RR m6 0.82 [uy $d1a] 14.86 [uy $d1b]
RR m6 0.82 [uy $d1a] 3.82 [uy $d2a]
RR m6 0.82 [uy $d2a] [expr {$XM - 0.82}] $YB
R via5 1.14 [uy -3.3] [expr {$W - 1.14}] [uy [expr {$s1b - 0.32}]]
RR via5 1.14 [uy [expr {$d1a + 0.32}]] 14.54 [uy [expr {$d1b - 0.32}]]
R via5 5.78 [uy [expr {$s2a + 0.32}]] [MX 5.78] [uy [expr {$s2b - 0.32}]]
RR via5 1.14 [uy [expr {$d2a + 0.32}]] [expr {$XM - 1.14}] [uy 11.9]

# program gates, joined over their top contacts
set ygate [uy 10.22]
RR m1 [expr {[gx 0] - 0.205}] [expr {$ygate - 0.105}] [expr {[gx 13] + 0.205}] [expr {$ygate + 0.105}]
for {set j 0} {$j < $NS / 2} {incr j} {
    RR via1 [expr {[gx $j] - 0.105}] [expr {$ygate - 0.105}] [expr {[gx $j] + 0.105}] [expr {$ygate + 0.105}]
}
PIN PD m2 [expr {[gx 0] - 0.205}] [expr {$ygate - 0.145}] [expr {[gx 13] + 0.205}] [expr {$ygate + 0.145}]
PIN PDB m2 [MX [expr {[gx 13] + 0.205}]] [expr {$ygate - 0.145}] [MX [expr {[gx 0] - 0.205}]] [expr {$ygate + 0.145}]

# links
# Each head is a poly plate as wide as the via stack above it, which holds the
# cuts that 40 mA needs on every level; the body has no metal over it.
foreach x [list $XL [MX $XL]] {
    R rsil [expr {$x - 0.25}] $YB [expr {$x + 0.25}] $YH2
    foreach {y1 y2} [list $YH1 $YB $YH2 [expr {$YH2 + $YB - $YH1}]] {
        set x1 [expr {$x - $HW}]
        set x2 [expr {$x + $HW}]
        set c1 [expr {$y1 == $YH1 ? $y1 + 0.1 : $y1 + 0.2}]
        set c2 [expr {$y1 == $YH1 ? $y2 - 0.2 : $y2 - 0.1}]
        R poly $x1 $y1 $x2 $y2
        R pc [expr {$x1 + 0.1}] $c1 [expr {$x2 - 0.1}] $c2
        foreach m {m1 m2 m3 m4 m5} { R $m $x1 $y1 $x2 $y2 }
        foreach v {via1 via2 via3 via4} { R $v [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] }
        if {$y1 == $YH1} {
            R via5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.32}]
        } else {
            R via5 [expr {$x1 + 0.1}] [expr {$y1 + 0.32}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }
}

# FT and FC straps over the upper heads
PIN FT m6 1.0 $YH2 17.0 $YTOP
PIN FC m6 19.0 $YH2 35.0 $YTOP

# NT down to the read devices, on the Metal4 of the drain strip above them
RR m4 [expr {[sx 7] - 0.3}] [expr {$YR - 0.5}] [expr {[sx 7] + 0.3}] [uy 0.1]
foreach dx {-0.83 0.83} {
    STACK2 2 4 [expr {$XC + $dx - 0.1}] [expr {$YR - 0.5}] [expr {$XC + $dx + 0.1}] [expr {$YR + 0.5}]
}
RR m4 [expr {$XC - 0.93}] [expr {$YR - 0.5}] [expr {[sx 7] + 0.3}] [expr {$YR + 0.5}]

# bit lines
RR via2 [expr {$XC - 0.1}] [expr {$YR - 1.2}] [expr {$XC + 0.1}] [expr {$YR + 1.2}]
RR m3 [expr {$XC - 0.2}] 0 [expr {$XC + 0.2}] [expr {$YR + 1.3}]
PIN BL m3 [expr {$XC - 0.2}] 0 [expr {$XC + 0.2}] 0.5
PIN BLB m3 [MX [expr {$XC + 0.2}]] 0 [MX [expr {$XC - 0.2}]] 0.5

# read gates
set gy [expr {$YR + 2.72}]
RR via2 [expr {$XC - 0.3}] [expr {$gy - 0.145}] [expr {$XC + 0.3}] [expr {$gy + 0.145}]
RR m3 [expr {$XC - 0.3}] [expr {$gy - 0.145}] [expr {$XC + 0.3}] 7.8
PIN RWLT m3 0.6 7.4 [expr {$W / 2 - 0.3}] 7.8
PIN RWLC m3 [expr {$W / 2 + 0.3}] 7.4 [expr {$W - 0.6}] 7.8

# substrate tie and VSS
PTAP 0.3 8.6 [expr {$W - 0.3}] 9.4
STACK2 1 5 12.6 8.7 15.4 9.3
RR m5 12.54 4.3 15.46 9.36
RR via5 12.6 4.4 15.4 7.3
PIN VSS m6 0.82 4.0 [expr {$W - 0.82}] 7.7

finish
quit -noprompt
