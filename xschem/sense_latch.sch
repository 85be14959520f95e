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
T {drives R} 1140 -920 0 0 0.15 0.15 {}
T {drives S} 1540 -920 0 0 0.15 0.15 {}
T {R pull-down} 1140 -820 0 0 0.15 0.15 {}
T {S pull-down} 1540 -820 0 0 0.15 0.15 {}
T {preset value and output} 3000 -1260 0 0 0.3 0.3 {}
T {PVALB for the Q stack} 3040 -1190 0 0 0.15 0.15 {}
T {PVALB, pull-down} 3040 -1060 0 0 0.15 0.15 {}
T {PVAL again for the QB stack,
so PVAL sees one gate} 3340 -1190 0 0 0.15 0.15 {}
T {PVAL again, pull-down} 3340 -1060 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} -120 -240 0 0 {name=CXA model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -270 0 0 {name=l189 lab=XA}
C {lab_pin.sym} -120 -210 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 -240 0 0 {name=CXB model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l191 lab=XB}
C {lab_pin.sym} 520 -210 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1000 0 0 {name=MB1NA l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -1030 0 0 {name=l301 lab=YA}
C {lab_pin.sym} 1120 -970 0 0 {name=l302 lab=NA}
C {lab_pin.sym} 1080 -1000 0 0 {name=l303 lab=OA}
C {lab_pin.sym} 1120 -1000 0 0 {name=l304 lab=VSS}
T {NAND with SAE, series pair at
twice the inverter's width} 1140 -1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -640 0 0 {name=MGNA l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -670 0 0 {name=l305 lab=NA}
C {lab_pin.sym} 1120 -610 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 1080 -640 0 0 {name=l307 lab=SAE}
C {lab_pin.sym} 1120 -640 0 0 {name=l308 lab=VSS}
T {capture window: R only while SAE
is high, so a decision that comes
after SAE falls keeps the preset} 1140 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1100 0 0 {name=MGPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -1130 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 1320 -1070 0 0 {name=l310 lab=YA}
C {lab_pin.sym} 1280 -1100 0 0 {name=l311 lab=SAE}
C {lab_pin.sym} 1320 -1100 0 0 {name=l312 lab=VDD}
T {capture window, pull-up,
as MB1PA} 1340 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1000 0 0 {name=MB1NB l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -1030 0 0 {name=l313 lab=YB}
C {lab_pin.sym} 1520 -970 0 0 {name=l314 lab=NB}
C {lab_pin.sym} 1480 -1000 0 0 {name=l315 lab=OB}
C {lab_pin.sym} 1520 -1000 0 0 {name=l316 lab=VSS}
T {NAND with SAE: see MB1NA} 1540 -1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -640 0 0 {name=MGNB l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -670 0 0 {name=l317 lab=NB}
C {lab_pin.sym} 1520 -610 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 1480 -640 0 0 {name=l319 lab=SAE}
C {lab_pin.sym} 1520 -640 0 0 {name=l320 lab=VSS}
T {capture window for S: see MGNA} 1540 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1100 0 0 {name=MGPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -1130 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 1720 -1070 0 0 {name=l322 lab=YB}
C {lab_pin.sym} 1680 -1100 0 0 {name=l323 lab=SAE}
C {lab_pin.sym} 1720 -1100 0 0 {name=l324 lab=VDD}
T {capture window, pull-up,
as MB1PA} 1740 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1160 0 0 {name=MLPQ l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -1190 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 1920 -1130 0 0 {name=l326 lab=UQ}
C {lab_pin.sym} 1880 -1160 0 0 {name=l327 lab=R}
C {lab_pin.sym} 1920 -1160 0 0 {name=l328 lab=VDD}
T {R cuts the pull-up; the stack is
wide so that Q rises fast once a
short set pulse has ended} 1940 -1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -1040 0 0 {name=MPPQ l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 -1070 0 0 {name=l329 lab=UQ}
C {lab_pin.sym} 1800 -1010 0 0 {name=l330 lab=TQ}
C {lab_pin.sym} 1760 -1040 0 0 {name=l331 lab=PRE}
C {lab_pin.sym} 1800 -1040 0 0 {name=l332 lab=VDD}
T {open while PRE is high;
as wide as the rest of the stack} 1820 -1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -1040 0 0 {name=MVPQ l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 -1070 0 0 {name=l333 lab=UQ}
C {lab_pin.sym} 2080 -1010 0 0 {name=l334 lab=TQ}
C {lab_pin.sym} 2040 -1040 0 0 {name=l335 lab=PVALB}
C {lab_pin.sym} 2080 -1040 0 0 {name=l336 lab=VDD}
T {open when the preset value
is the other one; as wide as
the rest of the stack} 2100 -1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -920 0 0 {name=MFPQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -950 0 0 {name=l337 lab=TQ}
C {lab_pin.sym} 1920 -890 0 0 {name=l338 lab=Q}
C {lab_pin.sym} 1880 -920 0 0 {name=l339 lab=QB}
C {lab_pin.sym} 1920 -920 0 0 {name=l340 lab=VDD}
T {feedback next to Q, so Q carries
one drain of the stack; with MFNQ,
sets the regeneration, about 0.15 ns
at ss_cold} 1940 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -760 0 0 {name=MLNQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 -790 0 0 {name=l341 lab=Q}
C {lab_pin.sym} 1800 -730 0 0 {name=l342 lab=LQ}
C {lab_pin.sym} 1760 -760 0 0 {name=l343 lab=R}
C {lab_pin.sym} 1800 -760 0 0 {name=l344 lab=VSS}
T {R pulls Q low; R has opened the
stack, so nothing fights it; 3 um,
in series with MSNQ} 1820 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -760 0 0 {name=MFNQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 -790 0 0 {name=l345 lab=Q}
C {lab_pin.sym} 2080 -730 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 2040 -760 0 0 {name=l347 lab=QB}
C {lab_pin.sym} 2080 -760 0 0 {name=l348 lab=VSS}
T {feedback, pull-down: see MFPQ} 2100 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -920 0 0 {name=MWPQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -950 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 2320 -890 0 0 {name=l350 lab=Q}
C {lab_pin.sym} 2280 -920 0 0 {name=l351 lab=YB}
C {lab_pin.sym} 2320 -920 0 0 {name=l352 lab=VDD}
T {pulls Q up while the other input
is high, so a short set pulse
writes both sides at once} 2340 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -580 0 0 {name=MPNQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 -610 0 0 {name=l353 lab=Q}
C {lab_pin.sym} 1800 -550 0 0 {name=l354 lab=KQ}
C {lab_pin.sym} 1760 -580 0 0 {name=l355 lab=PRE}
C {lab_pin.sym} 1800 -580 0 0 {name=l356 lab=VSS}
T {preset: PRE and the value in series;
2 um, so that a preset flips the latch
within 1 ns at ss_cold against the
charge of the wide pull-up stack} 1820 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -460 0 0 {name=MVNQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1800 -490 0 0 {name=l357 lab=KQ}
C {lab_pin.sym} 1800 -430 0 0 {name=l358 lab=VSS}
C {lab_pin.sym} 1760 -460 0 0 {name=l359 lab=PVALB}
C {lab_pin.sym} 1800 -460 0 0 {name=l360 lab=VSS}
T {preset value} 1820 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -640 0 0 {name=MDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -670 0 0 {name=l361 lab=VDD}
C {lab_pin.sym} 2320 -610 0 0 {name=l362 lab=QD}
C {lab_pin.sym} 2280 -640 0 0 {name=l363 lab=Q}
C {lab_pin.sym} 2320 -640 0 0 {name=l364 lab=VDD}
T {dummy on Q: loads Q as the
output loads QB} 2340 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -520 0 0 {name=MDN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -550 0 0 {name=l365 lab=QD}
C {lab_pin.sym} 2320 -490 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 2280 -520 0 0 {name=l367 lab=Q}
C {lab_pin.sym} 2320 -520 0 0 {name=l368 lab=VSS}
T {pull-down} 2340 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1160 0 0 {name=MLPQB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -1190 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 2620 -1130 0 0 {name=l370 lab=UQB}
C {lab_pin.sym} 2580 -1160 0 0 {name=l371 lab=S}
C {lab_pin.sym} 2620 -1160 0 0 {name=l372 lab=VDD}
T {S cuts the pull-up; the stack is
wide so that QB rises fast once a
short set pulse has ended} 2640 -1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -1040 0 0 {name=MPPQB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 -1070 0 0 {name=l373 lab=UQB}
C {lab_pin.sym} 2500 -1010 0 0 {name=l374 lab=TQB}
C {lab_pin.sym} 2460 -1040 0 0 {name=l375 lab=PRE}
C {lab_pin.sym} 2500 -1040 0 0 {name=l376 lab=VDD}
T {open while PRE is high;
as wide as the rest of the stack} 2520 -1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -1040 0 0 {name=MVPQB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 -1070 0 0 {name=l377 lab=UQB}
C {lab_pin.sym} 2780 -1010 0 0 {name=l378 lab=TQB}
C {lab_pin.sym} 2740 -1040 0 0 {name=l379 lab=PVALI}
C {lab_pin.sym} 2780 -1040 0 0 {name=l380 lab=VDD}
T {open when the preset value
is the other one; as wide as
the rest of the stack} 2800 -1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -920 0 0 {name=MFPQB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -950 0 0 {name=l381 lab=TQB}
C {lab_pin.sym} 2620 -890 0 0 {name=l382 lab=QB}
C {lab_pin.sym} 2580 -920 0 0 {name=l383 lab=Q}
C {lab_pin.sym} 2620 -920 0 0 {name=l384 lab=VDD}
T {feedback next to QB, so QB carries
one drain of the stack; with MFNQB,
sets the regeneration, about 0.15 ns
at ss_cold} 2640 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -760 0 0 {name=MLNQB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 -790 0 0 {name=l385 lab=QB}
C {lab_pin.sym} 2500 -730 0 0 {name=l386 lab=LQB}
C {lab_pin.sym} 2460 -760 0 0 {name=l387 lab=S}
C {lab_pin.sym} 2500 -760 0 0 {name=l388 lab=VSS}
T {S pulls QB low; S has opened the
stack, so nothing fights it; 3 um,
in series with MSNQB} 2520 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -760 0 0 {name=MFNQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 -790 0 0 {name=l389 lab=QB}
C {lab_pin.sym} 2780 -730 0 0 {name=l390 lab=VSS}
C {lab_pin.sym} 2740 -760 0 0 {name=l391 lab=Q}
C {lab_pin.sym} 2780 -760 0 0 {name=l392 lab=VSS}
T {feedback, pull-down: see MFPQB} 2800 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -920 0 0 {name=MWPQB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -950 0 0 {name=l393 lab=VDD}
C {lab_pin.sym} 3020 -890 0 0 {name=l394 lab=QB}
C {lab_pin.sym} 2980 -920 0 0 {name=l395 lab=YA}
C {lab_pin.sym} 3020 -920 0 0 {name=l396 lab=VDD}
T {pulls QB up while the other input
is high, so a short set pulse
writes both sides at once} 3040 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -580 0 0 {name=MPNQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 -610 0 0 {name=l397 lab=QB}
C {lab_pin.sym} 2500 -550 0 0 {name=l398 lab=KQB}
C {lab_pin.sym} 2460 -580 0 0 {name=l399 lab=PRE}
C {lab_pin.sym} 2500 -580 0 0 {name=l400 lab=VSS}
T {preset: PRE and the value in series;
2 um, so that a preset flips the latch
within 1 ns at ss_cold against the
charge of the wide pull-up stack} 2520 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -460 0 0 {name=MVNQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 -490 0 0 {name=l401 lab=KQB}
C {lab_pin.sym} 2500 -430 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 2460 -460 0 0 {name=l403 lab=PVALI}
C {lab_pin.sym} 2500 -460 0 0 {name=l404 lab=VSS}
T {preset value} 2520 -500 0 0 0.15 0.15 {}
T {pull-down} 3040 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -820 0 0 {name=MOP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -850 0 0 {name=l413 lab=VDD}
C {lab_pin.sym} 3020 -790 0 0 {name=l414 lab=DOUT}
C {lab_pin.sym} 2980 -820 0 0 {name=l415 lab=QB}
C {lab_pin.sym} 3020 -820 0 0 {name=l416 lab=VDD}
T {output: a kit cell input and 20 fF of wire;
the NMOS as wide as the PMOS, so a dip of QB
during a short set pulse barely moves DOUT} 3040 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -720 0 0 {name=MON l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -750 0 0 {name=l417 lab=DOUT}
C {lab_pin.sym} 3020 -690 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 2980 -720 0 0 {name=l419 lab=QB}
C {lab_pin.sym} 3020 -720 0 0 {name=l420 lab=VSS}
T {output, pull-down} 3040 -760 0 0 0.15 0.15 {}
T {NOR SR latch with preset} 2000 -1300 0 0 0.3 0.3 {}
T {Q = !(R + QB + PRE.!PVAL), QB = !(S + Q + PRE.PVAL), DOUT = !QB} 1900 -1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -340 0 0 {name=MSNQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1640 -370 0 0 {name=l901 lab=LQ}
C {lab_pin.sym} 1640 -310 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} 1600 -340 0 0 {name=l903 lab=SAE}
C {lab_pin.sym} 1640 -340 0 0 {name=l904 lab=VSS}
T {ends the reset as SAE falls, before
the gated buffer has turned R off,
so a short pulse leaves the latch
about 60 ps more to resolve at ss_cold;
as wide as MLNQ, in series with it} 1660 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -340 0 0 {name=MSNQB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2340 -370 0 0 {name=l905 lab=LQB}
C {lab_pin.sym} 2340 -310 0 0 {name=l906 lab=VSS}
C {lab_pin.sym} 2300 -340 0 0 {name=l907 lab=SAE}
C {lab_pin.sym} 2340 -340 0 0 {name=l908 lab=VSS}
T {ends the set as SAE falls: see MSNQ} 2360 -380 0 0 0.15 0.15 {}
C {ipin.sym} -1300 -1260 0 0 {name=p1 lab=INP}
C {ipin.sym} -1300 -1230 0 0 {name=p2 lab=INN}
C {ipin.sym} -1300 -1200 0 0 {name=p3 lab=SAE}
C {ipin.sym} -1300 -1170 0 0 {name=p4 lab=PRE}
C {ipin.sym} -1300 -1140 0 0 {name=p5 lab=PVAL}
C {opin.sym} -1300 -1110 0 0 {name=p6 lab=DOUT}
C {iopin.sym} -1300 -1080 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1300 -1050 0 0 {name=p8 lab=VSS}
