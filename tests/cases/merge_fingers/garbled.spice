* a finger whose width is cut off
.subckt garbled A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1.u.3 l=0.13u pre_layout=0
.ends garbled
