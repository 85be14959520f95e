source [file join [file dirname [info script]] common.tcl]

set W 36.0
set XC 9.0
set YR 4.2
set YP 15.5
set YL 23.5

set READ {w 5 l 0.45 nf 2 conn_gates 1 viasrc 70 viadrn 70}
set PROG {w 10 l 0.45 nf 8 conn_gates 1 viasrc -40 viadrn +40}

top_cell fuse_pair

# true side left, complement mirrored about W/2
DEV MPT sg13_hv_nmos $PROG $XC $YP
DEV MPC sg13_hv_nmos $PROG [MX $XC] $YP
DEV MRT sg13_hv_nmos $READ $XC $YR
DEV MRC sg13_hv_nmos $READ [MX $XC] $YR

# links
# The heads are drawn 1.6 um wide with eight contacts each, because the
# generator's 0.5 um head has a single contact that would fail before the body.
foreach x [list $XC [MX $XC]] {
    R rsil [expr {$x - 0.25}] $YL [expr {$x + 0.25}] [expr {$YL + 2.0}]
    R poly [expr {$x - 0.8}] [expr {$YL - 1.1}] [expr {$x + 0.8}] $YL
    R poly [expr {$x - 0.8}] [expr {$YL + 2.0}] [expr {$x + 0.8}] [expr {$YL + 3.1}]
    R pc [expr {$x - 0.7}] [expr {$YL - 1.0}] [expr {$x + 0.7}] [expr {$YL - 0.2}]
    R pc [expr {$x - 0.7}] [expr {$YL + 2.2}] [expr {$x + 0.7}] [expr {$YL + 3.0}]
}

PTAP 0.3 8.6 [expr {$W - 0.3}] 9.4

# VSS return to the TopMetal1 strap
set vy1 [expr {$YP - 4.6}]
set vy2 [expr {$YP - 0.84}]
RR m2 [expr {$XC - 3.42}] $vy1 [expr {$XC + 3.42}] $vy2
RR via2 [expr {$XC - 3.3}] [expr {$vy1 + 0.1}] [expr {$XC + 3.3}] [expr {$vy2 - 0.1}]
foreach m {m3 m4 m5} { RR $m 3.0 8.6 15.0 $vy2 }
RR via1 3.2 8.7 14.8 9.3
RR via2 3.2 8.7 14.8 9.3
RR via3 3.1 8.7 14.9 [expr {$vy2 - 0.1}]
RR via4 3.1 8.7 14.9 [expr {$vy2 - 0.1}]
RR via5 3.2 8.8 14.8 [expr {$vy2 - 0.2}]
PIN VSS m6 0 6.4 $W 14.9

# NT to the link's lower head
set ny1 [expr {$YP + 0.84}]
set ny2 [expr {$YP + 4.6}]
RR m2 [expr {$XC - 3.42}] $ny1 [expr {$XC + 3.42}] $ny2
RR m3 [expr {$XC - 3.42}] $ny1 [expr {$XC + 3.42}] $ny2
RR via2 [expr {$XC - 3.3}] [expr {$ny1 + 0.1}] [expr {$XC + 3.3}] [expr {$ny2 - 0.1}]
RR m3 [expr {$XC - 1.0}] $ny2 [expr {$XC + 1.0}] [expr {$YL - 0.0}]
STACK2 1 3 [expr {$XC - 0.7}] [expr {$YL - 1.0}] [expr {$XC + 0.7}] [expr {$YL - 0.2}]

# NT to the read device's outer fingers, on Metal4 around the VSS plates
foreach dx {-0.83 0.83} {
    STACK2 2 4 [expr {$XC + $dx - 0.1}] [expr {$YR - 0.5}] [expr {$XC + $dx + 0.1}] [expr {$YR + 0.5}]
}
RR m4 1.5 [expr {$YR - 0.5}] [expr {$XC + 0.93}] [expr {$YR + 0.5}]
RR m4 1.5 [expr {$YR - 0.5}] 2.5 [expr {$ny1 + 1.66}]
RR m4 1.5 [expr {$ny1 + 0.66}] [expr {$XC - 2.5}] [expr {$ny1 + 1.66}]
RR via3 [expr {$XC - 3.3}] [expr {$ny1 + 0.66}] [expr {$XC - 2.5}] [expr {$ny1 + 1.66}]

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

# program gates
set gy [expr {$YP + 5.22}]
STACK2 2 4 [expr {$XC - 3.25}] [expr {$gy - 0.145}] [expr {$XC - 2.85}] [expr {$gy + 0.145}]
PIN PD m4 0.6 20.4 [expr {$W / 2 - 0.3}] 21.0
PIN PDB m4 [expr {$W / 2 + 0.3}] 20.4 [expr {$W - 0.6}] 21.0

# FT and FC straps over the upper heads
set hy1 [expr {$YL + 2.2}]
set hy2 [expr {$YL + 3.0}]
RR via1 [expr {$XC - 0.7}] $hy1 [expr {$XC + 0.7}] $hy2
foreach m {m2 m3 m4 m5} { RR $m [expr {$XC - 2.0}] $hy1 [expr {$XC + 2.0}] [expr {$hy1 + 4.0}] }
foreach v {via2 via3 via4} { RR $v [expr {$XC - 1.9}] [expr {$hy1 + 0.05}] [expr {$XC + 1.9}] [expr {$hy1 + 3.95}] }
RR via5 [expr {$XC - 1.9}] [expr {$hy1 + 0.1}] [expr {$XC + 1.9}] [expr {$hy1 + 3.9}]
PIN FT m6 1.0 24.5 17.0 33.5
PIN FC m6 19.0 24.5 35.0 33.5

finish
quit -noprompt
