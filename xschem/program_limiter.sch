v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense, about 3.7 ohm: 120 mV at 33 mA;
rppd, the tightest of the kit's resistors
over its corners, drifts 170 ppm/K} -60 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS w=104e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {fsource divider, about 1 Mohm:
at most 4 uA at 3.6 V, none at VSS} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RD1 w=0.5e-6 l=180e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=FSOURCE}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=FD}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RD2 w=0.5e-6 l=180e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=FD}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=VSS}
T {turns on once FSOURCE passes
about twice its threshold, 1.4 to 1.8 V} 1140 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MDET l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l7 lab=DETB}
C {lab_pin.sym} 1180 0 0 0 {name=l8 lab=FD}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=VSS}
T {weak pull-up, about 1 uA;
draws nothing while FSOURCE is low} 1540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MDP l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1620 30 0 0 {name=l13 lab=DETB}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=DETB}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 2020 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=EN}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=DETB}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MEBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MEBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 820 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l30 lab=VSS}
T {reference switch: 0.3 kohm
against 245 kohm, 0.1 % of VREF} 1140 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 1220 330 0 0 {name=l33 lab=RTOP}
C {lab_pin.sym} 1220 300 0 0 {name=l34 lab=VDD}
T {ten equal units: VREF is VDD/10
whatever the rhigh corner} 1540 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RR1 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l35 lab=RTOP}
C {lab_pin.sym} 1600 330 0 0 {name=l36 lab=R1}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=RR2 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l37 lab=R1}
C {lab_pin.sym} 2000 330 0 0 {name=l38 lab=R2}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RR3 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=R2}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=R3}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=RR4 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l41 lab=R3}
C {lab_pin.sym} 400 630 0 0 {name=l42 lab=R4}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=RR5 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l43 lab=R4}
C {lab_pin.sym} 800 630 0 0 {name=l44 lab=R5}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=RR6 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l45 lab=R5}
C {lab_pin.sym} 1200 630 0 0 {name=l46 lab=R6}
C {sg13g2_pr/rhigh.sym} 1600 600 0 0 {name=RR7 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l47 lab=R6}
C {lab_pin.sym} 1600 630 0 0 {name=l48 lab=R7}
C {sg13g2_pr/rhigh.sym} 2000 600 0 0 {name=RR8 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l49 lab=R7}
C {lab_pin.sym} 2000 630 0 0 {name=l50 lab=R8}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=RR9 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l51 lab=R8}
C {lab_pin.sym} 0 930 0 0 {name=l52 lab=VREF}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=RR10 w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l53 lab=VREF}
C {lab_pin.sym} 400 930 0 0 {name=l54 lab=VSS}
T {bias switch} 740 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} 820 930 0 0 {name=l57 lab=BTOP}
C {lab_pin.sym} 820 900 0 0 {name=l58 lab=VDD}
T {bias diode, about 10 uA} 1140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 870 0 0 {name=l59 lab=BTOP}
C {lab_pin.sym} 1180 900 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 1220 930 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 1220 900 0 0 {name=l62 lab=BTOP}
T {about 54 kohm} 1540 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 900 0 0 {name=RB w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 1600 930 0 0 {name=l64 lab=VSS}
T {tail, three bias units, about 30 uA} 1940 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MT l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 870 0 0 {name=l65 lab=BTOP}
C {lab_pin.sym} 1980 900 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 2020 930 0 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 2020 900 0 0 {name=l68 lab=BTOP}
T {pmos pair for an input near VSS;
moderate inversion keeps 0.1 V
of linear range for the turn-on step} -60 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MA l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l69 lab=TAIL}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=PS}
C {lab_pin.sym} 20 1230 0 0 {name=l71 lab=DA}
C {lab_pin.sym} 20 1200 0 0 {name=l72 lab=VDD}
T {same as MA} 340 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MBR l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l73 lab=TAIL}
C {lab_pin.sym} 380 1200 0 0 {name=l74 lab=VREF}
C {lab_pin.sym} 420 1230 0 0 {name=l75 lab=DB}
C {lab_pin.sym} 420 1200 0 0 {name=l76 lab=VDD}
T {mirror inputs, K = 14} 740 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MLA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 0 {name=l77 lab=DA}
C {lab_pin.sym} 780 1200 0 0 {name=l78 lab=DA}
C {lab_pin.sym} 820 1230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l80 lab=VSS}
T {same as MLA} 1140 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MLB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 0 {name=l81 lab=DB}
C {lab_pin.sym} 1180 1200 0 0 {name=l82 lab=DB}
C {lab_pin.sym} 1220 1230 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l84 lab=VSS}
T {holds the pull-down off when disabled} 1540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 0 {name=l85 lab=DB}
C {lab_pin.sym} 1580 1200 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1620 1230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l88 lab=VSS}
T {pull-down, 14 times the reference side} 1940 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MPL l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.76p ad=4.76p ps=28.68u pd=28.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1170 0 0 {name=l89 lab=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l90 lab=DB}
C {lab_pin.sym} 2020 1230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l92 lab=VSS}
T {cascode: keeps X below 0.5 V
while VPG swings to 3.6 V} -60 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MCAS l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=6.8p ad=3.4p ps=41.36u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 0 {name=l93 lab=VPG}
C {lab_pin.sym} -20 1500 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 20 1530 0 0 {name=l95 lab=X}
C {lab_pin.sym} 20 1500 0 0 {name=l96 lab=VSS}
T {pull-up, 14 times the sense side} 340 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MUA l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.76p ad=4.76p ps=28.68u pd=28.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1470 0 0 {name=l97 lab=XU}
C {lab_pin.sym} 380 1500 0 0 {name=l98 lab=DA}
C {lab_pin.sym} 420 1530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l100 lab=VSS}
T {same as MCAS} 740 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MUC l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=6.8p ad=3.4p ps=41.36u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1470 0 0 {name=l101 lab=BUP}
C {lab_pin.sym} 780 1500 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 820 1530 0 0 {name=l103 lab=XU}
C {lab_pin.sym} 820 1500 0 0 {name=l104 lab=VSS}
T {wide, so the mirror stays saturated
with 0.75 V across MUP at ss_hot,
where the loop gain is least} 1140 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MUD l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
as=24.48p ad=20.4p ps=158.16u pd=124.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1470 0 0 {name=l105 lab=FSOURCE}
C {lab_pin.sym} 1180 1500 0 0 {name=l106 lab=BUP}
C {lab_pin.sym} 1220 1530 0 0 {name=l107 lab=BUP}
C {lab_pin.sym} 1220 1500 0 0 {name=l108 lab=FSOURCE}
T {same as MUD} 1540 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MUP l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
as=24.48p ad=20.4p ps=158.16u pd=124.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1470 0 0 {name=l109 lab=FSOURCE}
C {lab_pin.sym} 1580 1500 0 0 {name=l110 lab=BUP}
C {lab_pin.sym} 1620 1530 0 0 {name=l111 lab=VPG}
C {lab_pin.sym} 1620 1500 0 0 {name=l112 lab=FSOURCE}
T {compensation, about 1.4 pF: the loop's
dominant pole, 68 degrees at ff_cold} 1940 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=CL model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l113 lab=VPG}
C {lab_pin.sym} 2000 1530 0 0 {name=l114 lab=VSS}
T {holds VPG at VSS while VDD is missing} -60 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 0 {name=l115 lab=VPG}
C {lab_pin.sym} -20 1800 0 0 {name=l116 lab=NOVDD}
C {lab_pin.sym} 20 1830 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l118 lab=VSS}
T {holds VPG at VSS while disabled,
so no program gate can rise} 340 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MCE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1770 0 0 {name=l119 lab=VPG}
C {lab_pin.sym} 380 1800 0 0 {name=l120 lab=ENB}
C {lab_pin.sym} 420 1830 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l122 lab=VSS}
T {bleeder, about 2 Mohm: VPG starts
at VSS with no supply at all} 2340 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2400 1500 0 0 {name=RBL w=0.5e-6 l=720e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l200 lab=VPG}
C {lab_pin.sym} 2400 1530 0 0 {name=l201 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=FSOURCE}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=PS}
C {opin.sym} -600 -280 0 0 {name=p5 lab=VPG}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=NOVDD}
