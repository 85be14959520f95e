v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {true link} -40 -420 0 0 0.3 0.3 {}
T {complement link} 460 -420 0 0 0.3 0.3 {}
T {4 squares of rsil, about 46 ohm intact;
program current melts the body} 60 -390 0 0 0.15 0.15 {}
T {4 squares of rsil, about 46 ohm intact;
program current melts the body} 560 -390 0 0 0.15 0.15 {}
T {140 um: above 25 mA at ss_hot and 3.0 V with the
limiter open, after its sense resistor and the path} 60 -160 0 0 0.15 0.15 {}
T {140 um: above 25 mA at ss_hot and 3.0 V with the
limiter open, after its sense resistor and the path} 560 -160 0 0 0.15 0.15 {}
T {thick oxide: the cell node sees FSOURCE;
10 um keeps Ron under 1 kohm at ss_cold} -80 20 0 0 0.15 0.15 {}
T {thick oxide: the cell node sees FSOURCE;
10 um keeps Ron under 1 kohm at ss_cold} 420 20 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 -360 0 0 {name=RLT w=0.5e-6 l=2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -390 0 0 {name=l1 lab=FT}
C {lab_pin.sym} 0 -330 0 0 {name=l2 lab=NT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MPT l=0.45u w=140u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X
as=53.6p ad=50.4p ps=160.72u pd=150.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -190 0 0 {name=l3 lab=NT}
C {lab_pin.sym} -20 -160 0 0 {name=l4 lab=PD}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=PS}
C {lab_pin.sym} 20 -160 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 20 0 0 {name=MRT l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -10 0 0 {name=l7 lab=BL}
C {lab_pin.sym} -120 20 0 0 {name=l8 lab=RWLT}
C {lab_pin.sym} -80 50 0 0 {name=l9 lab=NT}
C {lab_pin.sym} -80 20 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/rsil.sym} 500 -360 0 0 {name=RLC w=0.5e-6 l=2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -390 0 0 {name=l11 lab=FC}
C {lab_pin.sym} 500 -330 0 0 {name=l12 lab=NC}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=MPC l=0.45u w=140u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X
as=53.6p ad=50.4p ps=160.72u pd=150.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -190 0 0 {name=l13 lab=NC}
C {lab_pin.sym} 480 -160 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 520 -130 0 0 {name=l15 lab=PS}
C {lab_pin.sym} 520 -160 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 20 0 0 {name=MRC l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -10 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 380 20 0 0 {name=l18 lab=RWLC}
C {lab_pin.sym} 420 50 0 0 {name=l19 lab=NC}
C {lab_pin.sym} 420 20 0 0 {name=l20 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=RWLT}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=RWLC}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PDB}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=FT}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=FC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VSS}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=PS}
