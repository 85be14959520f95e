v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BL loads} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MWT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -830 0 0 {name=l1 lab=WT1}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=WBT}
C {lab_pin.sym} 20 -770 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=VDD}
T {switch unit: about 400 ohm, 3.5 percent of Rs;
same unit in both legs so each carries the same current} 40 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 -680 0 0 {name=RWT1 w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -710 0 0 {name=l5 lab=WT1}
C {lab_pin.sym} 0 -650 0 0 {name=l6 lab=WT2}
T {Rs unit: 11.5 kohm, 33 um2 for matching} 20 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 -580 0 0 {name=RWT2 w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -610 0 0 {name=l7 lab=WT2}
C {lab_pin.sym} 0 -550 0 0 {name=l8 lab=WT3}
C {sg13g2_pr/rhigh.sym} 0 -480 0 0 {name=RWT3 w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l9 lab=WT3}
C {lab_pin.sym} 0 -450 0 0 {name=l10 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MST1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -830 0 0 {name=l11 lab=ST1}
C {lab_pin.sym} 280 -800 0 0 {name=l12 lab=SBT}
C {lab_pin.sym} 320 -770 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 320 -800 0 0 {name=l14 lab=VDD}
T {three weak units in parallel} 340 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=MST2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -830 0 0 {name=l15 lab=ST1}
C {lab_pin.sym} 480 -800 0 0 {name=l16 lab=SBT}
C {lab_pin.sym} 520 -770 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 520 -800 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=MST3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -830 0 0 {name=l19 lab=ST1}
C {lab_pin.sym} 680 -800 0 0 {name=l20 lab=SBT}
C {lab_pin.sym} 720 -770 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 720 -800 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/rhigh.sym} 300 -680 0 0 {name=RST w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -710 0 0 {name=l23 lab=ST1}
C {lab_pin.sym} 300 -650 0 0 {name=l24 lab=BL}
T {one Rs unit: strong load} 320 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MPT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l25 lab=BL}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=PCH}
C {lab_pin.sym} 20 -270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l28 lab=VSS}
T {precharge to VSS; small to keep the bit line light} 40 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MXT1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 0 0 {name=l29 lab=BL}
C {lab_pin.sym} 280 -300 0 0 {name=l30 lab=REFT}
C {lab_pin.sym} 320 -270 0 0 {name=l31 lab=NREF}
C {lab_pin.sym} 320 -300 0 0 {name=l32 lab=VSS}
T {three read-device units: same VGS and VDS
as the read device at the threshold} 340 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MXT2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -330 0 0 {name=l33 lab=BL}
C {lab_pin.sym} 480 -300 0 0 {name=l34 lab=REFT}
C {lab_pin.sym} 520 -270 0 0 {name=l35 lab=NREF}
C {lab_pin.sym} 520 -300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MXT3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -330 0 0 {name=l37 lab=BL}
C {lab_pin.sym} 680 -300 0 0 {name=l38 lab=REFT}
C {lab_pin.sym} 720 -270 0 0 {name=l39 lab=NREF}
C {lab_pin.sym} 720 -300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MET l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 0 {name=l41 lab=BL}
C {lab_pin.sym} -20 -100 0 0 {name=l42 lab=REFT}
C {lab_pin.sym} 20 -70 0 0 {name=l43 lab=ET}
C {lab_pin.sym} 20 -100 0 0 {name=l44 lab=VSS}
T {adds the equalising capacitor on the reference side} 40 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CET model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l45 lab=ET}
C {lab_pin.sym} 300 -70 0 0 {name=l46 lab=VSS}
T {about twice the bit line: the reference side has
a third of the tested side's resistance} 320 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MDT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 0 {name=l47 lab=ET}
C {lab_pin.sym} 580 -100 0 0 {name=l48 lab=PCH}
C {lab_pin.sym} 620 -70 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l50 lab=VSS}
T {empties the capacitor between reads} 640 -120 0 0 0.15 0.15 {}
T {BLB loads} 1400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -800 0 0 {name=MWC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -830 0 0 {name=l51 lab=WC1}
C {lab_pin.sym} 1380 -800 0 0 {name=l52 lab=WBC}
C {lab_pin.sym} 1420 -770 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 -800 0 0 {name=l54 lab=VDD}
T {switch unit: about 400 ohm, 3.5 percent of Rs;
same unit in both legs so each carries the same current} 1440 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 -680 0 0 {name=RWC1 w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -710 0 0 {name=l55 lab=WC1}
C {lab_pin.sym} 1400 -650 0 0 {name=l56 lab=WC2}
T {Rs unit: 11.5 kohm, 33 um2 for matching} 1420 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 -580 0 0 {name=RWC2 w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -610 0 0 {name=l57 lab=WC2}
C {lab_pin.sym} 1400 -550 0 0 {name=l58 lab=WC3}
C {sg13g2_pr/rhigh.sym} 1400 -480 0 0 {name=RWC3 w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -510 0 0 {name=l59 lab=WC3}
C {lab_pin.sym} 1400 -450 0 0 {name=l60 lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -800 0 0 {name=MSC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -830 0 0 {name=l61 lab=SC1}
C {lab_pin.sym} 1680 -800 0 0 {name=l62 lab=SBC}
C {lab_pin.sym} 1720 -770 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1720 -800 0 0 {name=l64 lab=VDD}
T {three weak units in parallel} 1740 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -800 0 0 {name=MSC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -830 0 0 {name=l65 lab=SC1}
C {lab_pin.sym} 1880 -800 0 0 {name=l66 lab=SBC}
C {lab_pin.sym} 1920 -770 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1920 -800 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=MSC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -830 0 0 {name=l69 lab=SC1}
C {lab_pin.sym} 2080 -800 0 0 {name=l70 lab=SBC}
C {lab_pin.sym} 2120 -770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2120 -800 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1700 -680 0 0 {name=RSC w=2e-6 l=16.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -710 0 0 {name=l73 lab=SC1}
C {lab_pin.sym} 1700 -650 0 0 {name=l74 lab=BLB}
T {one Rs unit: strong load} 1720 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -330 0 0 {name=l75 lab=BLB}
C {lab_pin.sym} 1380 -300 0 0 {name=l76 lab=PCH}
C {lab_pin.sym} 1420 -270 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1420 -300 0 0 {name=l78 lab=VSS}
T {precharge to VSS; small to keep the bit line light} 1440 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -300 0 0 {name=MXC1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -330 0 0 {name=l79 lab=BLB}
C {lab_pin.sym} 1680 -300 0 0 {name=l80 lab=REFC}
C {lab_pin.sym} 1720 -270 0 0 {name=l81 lab=NREF}
C {lab_pin.sym} 1720 -300 0 0 {name=l82 lab=VSS}
T {three read-device units: same VGS and VDS
as the read device at the threshold} 1740 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -300 0 0 {name=MXC2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -330 0 0 {name=l83 lab=BLB}
C {lab_pin.sym} 1880 -300 0 0 {name=l84 lab=REFC}
C {lab_pin.sym} 1920 -270 0 0 {name=l85 lab=NREF}
C {lab_pin.sym} 1920 -300 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -300 0 0 {name=MXC3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -330 0 0 {name=l87 lab=BLB}
C {lab_pin.sym} 2080 -300 0 0 {name=l88 lab=REFC}
C {lab_pin.sym} 2120 -270 0 0 {name=l89 lab=NREF}
C {lab_pin.sym} 2120 -300 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MEC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -130 0 0 {name=l91 lab=BLB}
C {lab_pin.sym} 1380 -100 0 0 {name=l92 lab=REFC}
C {lab_pin.sym} 1420 -70 0 0 {name=l93 lab=EC}
C {lab_pin.sym} 1420 -100 0 0 {name=l94 lab=VSS}
T {adds the equalising capacitor on the reference side} 1440 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -100 0 0 {name=CEC model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l95 lab=EC}
C {lab_pin.sym} 1700 -70 0 0 {name=l96 lab=VSS}
T {about twice the bit line: the reference side has
a third of the tested side's resistance} 1720 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MDC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -130 0 0 {name=l97 lab=EC}
C {lab_pin.sym} 1980 -100 0 0 {name=l98 lab=PCH}
C {lab_pin.sym} 2020 -70 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l100 lab=VSS}
T {empties the capacitor between reads} 2040 -120 0 0 0.15 0.15 {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=BL}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=BLB}
C {ipin.sym} -700 -840 0 0 {name=p3 lab=SBT}
C {ipin.sym} -700 -810 0 0 {name=p4 lab=SBC}
C {ipin.sym} -700 -780 0 0 {name=p5 lab=WBT}
C {ipin.sym} -700 -750 0 0 {name=p6 lab=WBC}
C {ipin.sym} -700 -720 0 0 {name=p7 lab=PCH}
C {ipin.sym} -700 -690 0 0 {name=p8 lab=REFT}
C {ipin.sym} -700 -660 0 0 {name=p9 lab=REFC}
C {iopin.sym} -700 -630 0 0 {name=p10 lab=NREF}
C {iopin.sym} -700 -600 0 0 {name=p11 lab=VDD}
C {iopin.sym} -700 -570 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CBT model=cap_cmim w=10.33e-6 l=10.33e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=lCBT1 lab=BL}
C {lab_pin.sym} 900 -70 0 0 {name=lCBT2 lab=VSS}
T {640 fF against the latch's kick: keeps the
margin threshold within 3 percent of its DC crossing} 920 -120 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=CBC model=cap_cmim w=10.33e-6 l=10.33e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=lCBC1 lab=BLB}
C {lab_pin.sym} 2300 -70 0 0 {name=lCBC2 lab=VSS}
T {640 fF against the latch's kick: keeps the
margin threshold within 3 percent of its DC crossing} 2320 -120 0 0 0 0.15 0.15 {}
