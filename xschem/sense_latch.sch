v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM} -650 -1260 0 0 0.3 0.3 {}
T {tail switch, on while SAE is high;
wide so the tail sits near VDD} 240 -1190 0 0 0.15 0.15 {}
T {input pair: 3.6 um2 for 1.6 mV sigma of dVT
(kit 2.2 mV um); the kit's 2 nm length mismatch
adds as much again, and a longer L
would cost speed and kickback} -340 -1060 0 0 0.15 0.15 {}
T {input pair: see MINP} 440 -1020 0 0 0.15 0.15 {}
T {kick neutraliser, top plate on INP: SAEB falls
as the tail rises and takes back the gate charge
that the pair injects; 2.6 um (10 fF) puts the
margin-read threshold within 7 % of its DC
crossing at every corner (2.4 um: 13 % low at
ff_cold, 2.8 um: 17 % high at ss_cold); a PMOS
capacitor of 5.2 um held 9 %} -560 -880 0 0 0.15 0.15 {}
T {kick neutraliser for INN: see CKA} 740 -860 0 0 0.15 0.15 {}
T {cross-coupled PMOS: its dVT reaches the
input at about 0.6, the largest single
term; a larger device raises that factor} 40 -850 0 0 0.15 0.15 {}
T {cross-coupled PMOS: see MPA} 440 -850 0 0 0.15 0.15 {}
T {cross-coupled NMOS: regenerates;
small, to keep OA and OB light} 40 -650 0 0 0.15 0.15 {}
T {cross-coupled NMOS: see MNA} 440 -650 0 0 0.15 0.15 {}
T {resets XA to VSS while SAE is low} -340 -440 0 0 0.15 0.15 {}
T {resets XB to VSS while SAE is low} 660 -440 0 0 0.15 0.15 {}
T {resets OA: both outputs low
is the SR latch's hold state} 40 -460 0 0 0.15 0.15 {}
T {resets OB: see MROA} 440 -440 0 0 0.15 0.15 {}
T {SAE inverse for the tail, the resets
and the neutralisers} -910 -1190 0 0 0.15 0.15 {}
T {SAE inverse, pull-down} -910 -1060 0 0 0.15 0.15 {}
T {MIM, about 40 fF: holds the split of XA and XB
once the input pair falls into triode, which
roughly halves the share of MPA and MPB} -340 -170 0 0 0.15 0.15 {}
T {MIM for XB: see CXA} 540 -170 0 0 0.15 0.15 {}
T {equal buffers} 1100 -1260 0 0 0.3 0.3 {}
T {first stage small: it is OA's only load
besides the latch itself} 1140 -1190 0 0 0.15 0.15 {}
T {first stage for OB: see MB1PA} 1540 -1190 0 0 0.15 0.15 {}
T {first stage, pull-down} 1140 -1060 0 0 0.15 0.15 {}
T {first stage, pull-down} 1540 -1060 0 0 0.15 0.15 {}
T {drives R} 1140 -920 0 0 0.15 0.15 {}
T {drives S} 1540 -920 0 0 0.15 0.15 {}
T {R pull-down} 1140 -820 0 0 0.15 0.15 {}
T {S pull-down} 1540 -820 0 0 0.15 0.15 {}
T {NOR SR latch with preset} 2000 -1260 0 0 0.3 0.3 {}
T {Q = !(R + QB + PRE.!PVAL)} 1900 -1200 0 0 0.15 0.15 {}
T {QB = !(S + Q + PRE.PVAL)} 2400 -1200 0 0 0.15 0.15 {}
T {series stack of three;
wide for the rising edge} 2040 -1140 0 0 0.15 0.15 {}
T {feedback} 2040 -1010 0 0 0.15 0.15 {}
T {open while PRE is high} 1840 -920 0 0 0.15 0.15 {}
T {open when the preset
value is the other one} 2160 -920 0 0 0.15 0.15 {}
T {R pulls Q low} 1840 -740 0 0 0.15 0.15 {}
T {feedback, small} 2160 -740 0 0 0.15 0.15 {}
T {preset: PRE and the value
in series, so PRE alone
never disturbs the latch} 1920 -580 0 0 0.15 0.15 {}
T {preset value} 1920 -450 0 0 0.15 0.15 {}
T {series stack of three;
wide for the rising edge} 2540 -1140 0 0 0.15 0.15 {}
T {feedback} 2540 -1010 0 0 0.15 0.15 {}
T {open while PRE is high} 2340 -920 0 0 0.15 0.15 {}
T {open when the preset
value is the other one} 2660 -920 0 0 0.15 0.15 {}
T {S pulls QB low} 2340 -740 0 0 0.15 0.15 {}
T {feedback, small} 2660 -740 0 0 0.15 0.15 {}
T {preset: PRE and the value
in series, so PRE alone
never disturbs the latch} 2420 -580 0 0 0.15 0.15 {}
T {preset value} 2420 -450 0 0 0.15 0.15 {}
T {preset value and output} 3000 -1260 0 0 0.3 0.3 {}
T {PVALB for the Q stack} 3040 -1190 0 0 0.15 0.15 {}
T {PVALB, pull-down} 3040 -1060 0 0 0.15 0.15 {}
T {PVAL again for the QB stack,
so PVAL sees one gate} 3340 -1190 0 0 0.15 0.15 {}
T {PVAL again, pull-down} 3340 -1060 0 0 0.15 0.15 {}
T {output: a kit cell input and 20 fF of wire} 3040 -900 0 0 0.15 0.15 {}
T {output, pull-down} 3040 -780 0 0 0.15 0.15 {}
T {dummy on Q: loads Q as the
output loads QB} 3340 -900 0 0 0.15 0.15 {}
T {dummy, pull-down} 3340 -780 0 0 0.15 0.15 {}
T {estimated wire loads} 1100 -460 0 0 0.3 0.3 {}
T {1 fF on each net inside the cell} 1140 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -1130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -1070 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} 180 -1100 0 0 {name=l3 lab=SAEB}
C {lab_pin.sym} 220 -1100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -940 0 0 {name=MINP l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -970 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 20 -910 0 0 {name=l6 lab=XA}
C {lab_pin.sym} -20 -940 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 20 -940 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -940 0 0 {name=MINN l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -970 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 420 -910 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 380 -940 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 420 -940 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -300 -760 0 0 {name=CKA model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -790 0 0 {name=l13 lab=INP}
C {lab_pin.sym} -300 -730 0 0 {name=l14 lab=SAEB}
C {sg13g2_pr/cap_cmim.sym} 700 -760 0 0 {name=CKB model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -790 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 700 -730 0 0 {name=l18 lab=SAEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=MPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -790 0 0 {name=l21 lab=XA}
C {lab_pin.sym} 20 -730 0 0 {name=l22 lab=OA}
C {lab_pin.sym} -20 -760 0 0 {name=l23 lab=OB}
C {lab_pin.sym} 20 -760 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -760 0 0 {name=MPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -790 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 420 -730 0 0 {name=l26 lab=OB}
C {lab_pin.sym} 380 -760 0 0 {name=l27 lab=OA}
C {lab_pin.sym} 420 -760 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -590 0 0 {name=l29 lab=OA}
C {lab_pin.sym} 20 -530 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 -560 0 0 {name=l31 lab=OB}
C {lab_pin.sym} 20 -560 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -590 0 0 {name=l33 lab=OB}
C {lab_pin.sym} 420 -530 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 380 -560 0 0 {name=l35 lab=OA}
C {lab_pin.sym} 420 -560 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=MRXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -410 0 0 {name=l37 lab=XA}
C {lab_pin.sym} -280 -350 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -320 -380 0 0 {name=l39 lab=SAEB}
C {lab_pin.sym} -280 -380 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MRXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -410 0 0 {name=l41 lab=XB}
C {lab_pin.sym} 720 -350 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 680 -380 0 0 {name=l43 lab=SAEB}
C {lab_pin.sym} 720 -380 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MROA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -410 0 0 {name=l45 lab=OA}
C {lab_pin.sym} 20 -350 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -20 -380 0 0 {name=l47 lab=SAEB}
C {lab_pin.sym} 20 -380 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MROB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -410 0 0 {name=l49 lab=OB}
C {lab_pin.sym} 420 -350 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 380 -380 0 0 {name=l51 lab=SAEB}
C {lab_pin.sym} 420 -380 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 -1100 0 0 {name=MSEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -630 -1130 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -630 -1070 0 0 {name=l54 lab=SAEB}
C {lab_pin.sym} -670 -1100 0 0 {name=l55 lab=SAE}
C {lab_pin.sym} -630 -1100 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 -1000 0 0 {name=MSEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -630 -1030 0 0 {name=l57 lab=SAEB}
C {lab_pin.sym} -630 -970 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} -670 -1000 0 0 {name=l59 lab=SAE}
C {lab_pin.sym} -630 -1000 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1100 0 0 {name=MB1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -1130 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1120 -1070 0 0 {name=l62 lab=YA}
C {lab_pin.sym} 1080 -1100 0 0 {name=l63 lab=OA}
C {lab_pin.sym} 1120 -1100 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1000 0 0 {name=MB1NA l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -1030 0 0 {name=l65 lab=YA}
C {lab_pin.sym} 1120 -970 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1080 -1000 0 0 {name=l67 lab=OA}
C {lab_pin.sym} 1120 -1000 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -860 0 0 {name=MB2PA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -890 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1120 -830 0 0 {name=l70 lab=R}
C {lab_pin.sym} 1080 -860 0 0 {name=l71 lab=YA}
C {lab_pin.sym} 1120 -860 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -760 0 0 {name=MB2NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -790 0 0 {name=l73 lab=R}
C {lab_pin.sym} 1120 -730 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1080 -760 0 0 {name=l75 lab=YA}
C {lab_pin.sym} 1120 -760 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1100 0 0 {name=MB1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -1130 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1520 -1070 0 0 {name=l78 lab=YB}
C {lab_pin.sym} 1480 -1100 0 0 {name=l79 lab=OB}
C {lab_pin.sym} 1520 -1100 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1000 0 0 {name=MB1NB l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -1030 0 0 {name=l81 lab=YB}
C {lab_pin.sym} 1520 -970 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1480 -1000 0 0 {name=l83 lab=OB}
C {lab_pin.sym} 1520 -1000 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -860 0 0 {name=MB2PB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -890 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1520 -830 0 0 {name=l86 lab=S}
C {lab_pin.sym} 1480 -860 0 0 {name=l87 lab=YB}
C {lab_pin.sym} 1520 -860 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -760 0 0 {name=MB2NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -790 0 0 {name=l89 lab=S}
C {lab_pin.sym} 1520 -730 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1480 -760 0 0 {name=l91 lab=YB}
C {lab_pin.sym} 1520 -760 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1100 0 0 {name=MLPQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -1130 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2020 -1070 0 0 {name=l94 lab=UQ}
C {lab_pin.sym} 1980 -1100 0 0 {name=l95 lab=R}
C {lab_pin.sym} 2020 -1100 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -980 0 0 {name=MFPQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -1010 0 0 {name=l97 lab=UQ}
C {lab_pin.sym} 2020 -950 0 0 {name=l98 lab=TQ}
C {lab_pin.sym} 1980 -980 0 0 {name=l99 lab=QB}
C {lab_pin.sym} 2020 -980 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -860 0 0 {name=MPPQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1900 -890 0 0 {name=l101 lab=TQ}
C {lab_pin.sym} 1900 -830 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 1860 -860 0 0 {name=l103 lab=PRE}
C {lab_pin.sym} 1900 -860 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -860 0 0 {name=MVPQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 -890 0 0 {name=l105 lab=TQ}
C {lab_pin.sym} 2140 -830 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 2100 -860 0 0 {name=l107 lab=PVALB}
C {lab_pin.sym} 2140 -860 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -680 0 0 {name=MLNQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1900 -710 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 1900 -650 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1860 -680 0 0 {name=l111 lab=R}
C {lab_pin.sym} 1900 -680 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -680 0 0 {name=MFNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 -710 0 0 {name=l113 lab=Q}
C {lab_pin.sym} 2140 -650 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2100 -680 0 0 {name=l115 lab=QB}
C {lab_pin.sym} 2140 -680 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -520 0 0 {name=MPNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1900 -550 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 1900 -490 0 0 {name=l118 lab=KQ}
C {lab_pin.sym} 1860 -520 0 0 {name=l119 lab=PRE}
C {lab_pin.sym} 1900 -520 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -420 0 0 {name=MVNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1900 -450 0 0 {name=l121 lab=KQ}
C {lab_pin.sym} 1900 -390 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1860 -420 0 0 {name=l123 lab=PVALB}
C {lab_pin.sym} 1900 -420 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -1100 0 0 {name=MLPQB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -1130 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2520 -1070 0 0 {name=l126 lab=UQB}
C {lab_pin.sym} 2480 -1100 0 0 {name=l127 lab=S}
C {lab_pin.sym} 2520 -1100 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -980 0 0 {name=MFPQB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -1010 0 0 {name=l129 lab=UQB}
C {lab_pin.sym} 2520 -950 0 0 {name=l130 lab=TQB}
C {lab_pin.sym} 2480 -980 0 0 {name=l131 lab=Q}
C {lab_pin.sym} 2520 -980 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -860 0 0 {name=MPPQB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 -890 0 0 {name=l133 lab=TQB}
C {lab_pin.sym} 2400 -830 0 0 {name=l134 lab=QB}
C {lab_pin.sym} 2360 -860 0 0 {name=l135 lab=PRE}
C {lab_pin.sym} 2400 -860 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -860 0 0 {name=MVPQB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2640 -890 0 0 {name=l137 lab=TQB}
C {lab_pin.sym} 2640 -830 0 0 {name=l138 lab=QB}
C {lab_pin.sym} 2600 -860 0 0 {name=l139 lab=PVALI}
C {lab_pin.sym} 2640 -860 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -680 0 0 {name=MLNQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 -710 0 0 {name=l141 lab=QB}
C {lab_pin.sym} 2400 -650 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2360 -680 0 0 {name=l143 lab=S}
C {lab_pin.sym} 2400 -680 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -680 0 0 {name=MFNQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2640 -710 0 0 {name=l145 lab=QB}
C {lab_pin.sym} 2640 -650 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 2600 -680 0 0 {name=l147 lab=Q}
C {lab_pin.sym} 2640 -680 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -520 0 0 {name=MPNQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 -550 0 0 {name=l149 lab=QB}
C {lab_pin.sym} 2400 -490 0 0 {name=l150 lab=KQB}
C {lab_pin.sym} 2360 -520 0 0 {name=l151 lab=PRE}
C {lab_pin.sym} 2400 -520 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -420 0 0 {name=MVNQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 -450 0 0 {name=l153 lab=KQB}
C {lab_pin.sym} 2400 -390 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2360 -420 0 0 {name=l155 lab=PVALI}
C {lab_pin.sym} 2400 -420 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1100 0 0 {name=MVBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -1130 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 3020 -1070 0 0 {name=l158 lab=PVALB}
C {lab_pin.sym} 2980 -1100 0 0 {name=l159 lab=PVAL}
C {lab_pin.sym} 3020 -1100 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -1000 0 0 {name=MVBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -1030 0 0 {name=l161 lab=PVALB}
C {lab_pin.sym} 3020 -970 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 2980 -1000 0 0 {name=l163 lab=PVAL}
C {lab_pin.sym} 3020 -1000 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1100 0 0 {name=MVIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -1130 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 3320 -1070 0 0 {name=l166 lab=PVALI}
C {lab_pin.sym} 3280 -1100 0 0 {name=l167 lab=PVALB}
C {lab_pin.sym} 3320 -1100 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -1000 0 0 {name=MVIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -1030 0 0 {name=l169 lab=PVALI}
C {lab_pin.sym} 3320 -970 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 3280 -1000 0 0 {name=l171 lab=PVALB}
C {lab_pin.sym} 3320 -1000 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -820 0 0 {name=MOP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -850 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 3020 -790 0 0 {name=l174 lab=DOUT}
C {lab_pin.sym} 2980 -820 0 0 {name=l175 lab=QB}
C {lab_pin.sym} 3020 -820 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -720 0 0 {name=MON l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -750 0 0 {name=l177 lab=DOUT}
C {lab_pin.sym} 3020 -690 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 2980 -720 0 0 {name=l179 lab=QB}
C {lab_pin.sym} 3020 -720 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -820 0 0 {name=MDP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -850 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 3320 -790 0 0 {name=l182 lab=QD}
C {lab_pin.sym} 3280 -820 0 0 {name=l183 lab=Q}
C {lab_pin.sym} 3320 -820 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -720 0 0 {name=MDN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -750 0 0 {name=l185 lab=QD}
C {lab_pin.sym} 3320 -690 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 3280 -720 0 0 {name=l187 lab=Q}
C {lab_pin.sym} 3320 -720 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -120 -240 0 0 {name=CXA model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -270 0 0 {name=l189 lab=XA}
C {lab_pin.sym} -120 -210 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 -240 0 0 {name=CXB model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l191 lab=XB}
C {lab_pin.sym} 520 -210 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -340 0 0 {name=CWTAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -370 0 0 {name=l193 lab=TAIL}
C {lab_pin.sym} 1100 -310 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 -340 0 0 {name=CWSAEB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 -370 0 0 {name=l195 lab=SAEB}
C {lab_pin.sym} 1260 -310 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 -340 0 0 {name=CWXA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l197 lab=XA}
C {lab_pin.sym} 1420 -310 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 -340 0 0 {name=CWXB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 0 {name=l199 lab=XB}
C {lab_pin.sym} 1580 -310 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1740 -340 0 0 {name=CWOA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1740 -370 0 0 {name=l201 lab=OA}
C {lab_pin.sym} 1740 -310 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -340 0 0 {name=CWOB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 -370 0 0 {name=l203 lab=OB}
C {lab_pin.sym} 1900 -310 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=CWYA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l205 lab=YA}
C {lab_pin.sym} 1100 -170 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 -200 0 0 {name=CWYB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 0 {name=l207 lab=YB}
C {lab_pin.sym} 1260 -170 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 -200 0 0 {name=CWR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l209 lab=R}
C {lab_pin.sym} 1420 -170 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 -200 0 0 {name=CWS model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 0 {name=l211 lab=S}
C {lab_pin.sym} 1580 -170 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1740 -200 0 0 {name=CWQ model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1740 -230 0 0 {name=l213 lab=Q}
C {lab_pin.sym} 1740 -170 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=CWQB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l215 lab=QB}
C {lab_pin.sym} 1900 -170 0 0 {name=l216 lab=VSS}
C {ipin.sym} -1300 -1260 0 0 {name=p1 lab=INP}
C {ipin.sym} -1300 -1230 0 0 {name=p2 lab=INN}
C {ipin.sym} -1300 -1200 0 0 {name=p3 lab=SAE}
C {ipin.sym} -1300 -1170 0 0 {name=p4 lab=PRE}
C {ipin.sym} -1300 -1140 0 0 {name=p5 lab=PVAL}
C {opin.sym} -1300 -1110 0 0 {name=p6 lab=DOUT}
C {iopin.sym} -1300 -1080 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1300 -1050 0 0 {name=p8 lab=VSS}
