v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {fuse_pair.sym} 0 0 0 0 {name=xpair}
C {lab_pin.sym} 150 -50 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 150 -30 0 0 {name=l2 lab=BLB}
C {lab_pin.sym} -150 -50 0 0 {name=l3 lab=RWLT}
C {lab_pin.sym} -150 -30 0 0 {name=l4 lab=RWLC}
C {lab_pin.sym} -150 -10 0 0 {name=l5 lab=PD}
C {lab_pin.sym} -150 10 0 0 {name=l6 lab=PDB}
C {lab_pin.sym} 150 -10 0 0 {name=l7 lab=FT}
C {lab_pin.sym} 150 10 0 0 {name=l8 lab=FC}
C {lab_pin.sym} 150 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 150 50 0 0 {name=l30 lab=PS}
C {bl_load.sym} 0 -400 0 0 {name=xload}
C {lab_pin.sym} 150 -460 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 150 -440 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} -150 -460 0 0 {name=l12 lab=SBT}
C {lab_pin.sym} -150 -440 0 0 {name=l13 lab=SBC}
C {lab_pin.sym} -150 -420 0 0 {name=l14 lab=WBT}
C {lab_pin.sym} -150 -400 0 0 {name=l15 lab=WBC}
C {lab_pin.sym} -150 -380 0 0 {name=l16 lab=PCH}
C {lab_pin.sym} -150 -360 0 0 {name=l17 lab=REFT}
C {lab_pin.sym} -150 -340 0 0 {name=l18 lab=REFC}
C {lab_pin.sym} 150 -420 0 0 {name=l19 lab=NREF}
C {lab_pin.sym} 150 -400 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 150 -380 0 0 {name=l21 lab=VSS}
C {sense_latch.sym} 600 -200 0 0 {name=xlatch}
C {lab_pin.sym} 450 -240 0 0 {name=l22 lab=BL}
C {lab_pin.sym} 450 -220 0 0 {name=l23 lab=BLB}
C {lab_pin.sym} 450 -200 0 0 {name=l24 lab=SAE}
C {lab_pin.sym} 450 -180 0 0 {name=l25 lab=PRE}
C {lab_pin.sym} 450 -160 0 0 {name=l26 lab=PVAL}
C {lab_pin.sym} 750 -240 0 0 {name=l27 lab=DOUT}
C {lab_pin.sym} 750 -220 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 750 -200 0 0 {name=l29 lab=VSS}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=FT}
C {iopin.sym} -700 -670 0 0 {name=p2 lab=FC}
C {ipin.sym} -700 -640 0 0 {name=p3 lab=PD}
C {ipin.sym} -700 -610 0 0 {name=p4 lab=PDB}
C {ipin.sym} -700 -580 0 0 {name=p5 lab=RWLT}
C {ipin.sym} -700 -550 0 0 {name=p6 lab=RWLC}
C {ipin.sym} -700 -520 0 0 {name=p7 lab=SBT}
C {ipin.sym} -700 -490 0 0 {name=p8 lab=SBC}
C {ipin.sym} -700 -460 0 0 {name=p9 lab=WBT}
C {ipin.sym} -700 -430 0 0 {name=p10 lab=WBC}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=PCH}
C {ipin.sym} -700 -370 0 0 {name=p12 lab=REFT}
C {ipin.sym} -700 -340 0 0 {name=p13 lab=REFC}
C {ipin.sym} -700 -310 0 0 {name=p14 lab=SAE}
C {ipin.sym} -700 -280 0 0 {name=p15 lab=PRE}
C {ipin.sym} -700 -250 0 0 {name=p16 lab=PVAL}
C {iopin.sym} -700 -220 0 0 {name=p17 lab=NREF}
C {opin.sym} -700 -190 0 0 {name=p18 lab=DOUT}
C {iopin.sym} -700 -160 0 0 {name=p19 lab=VDD}
C {iopin.sym} -700 -130 0 0 {name=p20 lab=VSS}
C {iopin.sym} -700 -100 0 0 {name=p21 lab=BL}
C {iopin.sym} -700 -70 0 0 {name=p22 lab=BLB}
C {iopin.sym} -700 -40 0 0 {name=p23 lab=PS}
