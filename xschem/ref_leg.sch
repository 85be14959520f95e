v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two strings of two 1.1 kohm rppd units in parallel} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RR1 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=NREF}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=NR1}
T {1.1 kohm unit, 2 um wide:
rppd +-10 percent sets the threshold} 20 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RR2 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=NR1}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=FSOURCE}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RR3 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l5 lab=NREF}
C {lab_pin.sym} 200 -370 0 0 {name=l6 lab=NR2}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RR4 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l7 lab=NR2}
C {lab_pin.sym} 200 -270 0 0 {name=l8 lab=FSOURCE}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RD1 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 400 -370 0 0 {name=l10 lab=VSS}
T {dummies at both ends of the row} 420 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RD2 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 600 -370 0 0 {name=l12 lab=VSS}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=NREF}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=FSOURCE}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=VSS}
