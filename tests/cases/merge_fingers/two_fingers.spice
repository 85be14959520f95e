* two fingers of one device, and two parallel wire capacitors
.subckt pair A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 Y VSS 1.5e-15
Cw1 VSS Y 0.5f
Cw2 A Y 2e-16
.ends pair
