v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lv inverse of IN} -360 -360 0 0 0.15 0.15 {}
T {inv_1 size, enough for two hv gates} -260 -300 0 0 0.15 0.15 {}
T {inv_1 size} -260 -200 0 0 0.15 0.15 {}
T {cross-coupled latch on FSOURCE} 0 -420 0 0 0.15 0.15 {}
T {long and narrow, so the pull-down wins
at sf_cold with its gate at 1.08 V} 40 -340 0 0 0.15 0.15 {}
T {same as MP1} 340 -340 0 0 0.15 0.15 {}
T {wide: overpowers MP1 with VGS 1.08 V
against VSG 3.6 V} 40 -180 0 0 0.15 0.15 {}
T {same as MN1} 340 -180 0 0 0.15 0.15 {}
T {hold-off: with VDD missing, LAT low
forces LATB high and OUT low} 340 -40 0 0 0.15 0.15 {}
T {output inverter on FSOURCE} 600 -420 0 0 0.15 0.15 {}
T {charges the 80 um program gate
(about 250 fF) in a few ns} 640 -340 0 0 0.15 0.15 {}
T {discharges the program gate} 640 -180 0 0 0.15 0.15 {}
T {program gate clamps} 900 -220 0 0 0.15 0.15 {}
T {holds an unselected gate at VSS
when FSOURCE is low or falling} 940 -180 0 0 0.15 0.15 {}
T {hold-off: stronger than MPO, so OUT
stays low during an early FSOURCE} 940 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -260 0 0 {name=MPI l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -290 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -260 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -280 -230 0 0 {name=l3 lab=INB}
C {lab_pin.sym} -280 -260 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -160 0 0 {name=MNI l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -190 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -320 -160 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -280 -130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -160 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=FSOURCE}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=LAT}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=LATB}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=FSOURCE}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=FSOURCE}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=LATB}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=LAT}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=FSOURCE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MN1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -170 0 0 {name=l17 lab=LATB}
C {lab_pin.sym} -20 -140 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20 -110 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -140 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -140 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -170 0 0 {name=l21 lab=LAT}
C {lab_pin.sym} 280 -140 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 320 -110 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -140 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=LAT}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=NOVDD}
C {lab_pin.sym} 320 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=FSOURCE}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=LATB}
C {lab_pin.sym} 620 -270 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=FSOURCE}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -140 0 0 {name=MNO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -170 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 580 -140 0 0 {name=l34 lab=LATB}
C {lab_pin.sym} 620 -110 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -140 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -140 0 0 {name=MC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -170 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 880 -140 0 0 {name=l38 lab=INB}
C {lab_pin.sym} 920 -110 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -140 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=NOVDD}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=VSS}
T {bleeder, about 1 Mohm: OUT starts
at VSS with no supply at all} 1180 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 -140 0 0 {name=RB w=0.5e-6 l=360e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -170 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1200 -110 0 0 {name=l46 lab=VSS}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=NOVDD}
C {opin.sym} -600 -340 0 0 {name=p3 lab=OUT}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=FSOURCE}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
