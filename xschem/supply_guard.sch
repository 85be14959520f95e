v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up, about 200 kohm: 18 uA with VDD up,
about 45 ns on NOVDD with its load} -40 -420 0 0 0.15 0.15 {}
T {1 by 36 um units, about 51 kohm each} 30 -380 0 0 0.15 0.15 {}
T {holds NOVDD near VSS against 18 uA
with its gate at 1.08 V} 340 -40 0 0 0.15 0.15 {}
T {wire past sixteen shifters,
about 0.5 mm} 630 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 -360 0 0 {name=RU1 w=1e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -390 0 0 {name=l1 lab=FSOURCE}
C {lab_pin.sym} 0 -330 0 0 {name=l2 lab=NR1}
C {sg13g2_pr/rhigh.sym} 0 -270 0 0 {name=RU2 w=1e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -300 0 0 {name=l3 lab=NR1}
C {lab_pin.sym} 0 -240 0 0 {name=l4 lab=NR2}
C {sg13g2_pr/rhigh.sym} 0 -180 0 0 {name=RU3 w=1e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -210 0 0 {name=l5 lab=NR2}
C {lab_pin.sym} 0 -150 0 0 {name=l6 lab=NR3}
C {sg13g2_pr/rhigh.sym} 0 -90 0 0 {name=RU4 w=1e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -120 0 0 {name=l7 lab=NR3}
C {lab_pin.sym} 0 -60 0 0 {name=l8 lab=NOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MG l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=NOVDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=NOVDD}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=VSS}
T {about 0.86 pF against about 0.3 pF of clamp gates
and wire: NOVDD follows a 10 ns FSOURCE edge at once,
where the pull-up alone lags by about 45 ns} 840 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CF model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l15 lab=FSOURCE}
C {lab_pin.sym} 900 -270 0 0 {name=l16 lab=NOVDD}
C {opin.sym} -600 -400 0 0 {name=p1 lab=NOVDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=FSOURCE}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
