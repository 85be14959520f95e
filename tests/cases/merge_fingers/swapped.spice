* three fingers, the middle one with source and drain swapped, beside a resistor and a MIM
.subckt swapped N1 N2 G VSS
X0 N1 G N2 VSS sg13_lv_pmos ad=0.3p pd=1u as=0.5p ps=2u w=2u l=0.13u pre_layout=0
X1 N2 G N1 VSS sg13_lv_pmos ad=0.7p pd=3u as=0.2p ps=6u w=2u l=0.13u pre_layout=0
X2 N1 G
+ N2 VSS sg13_lv_pmos ad=0.1p pd=0.5u as=0.1p ps=0.5u w=2u l=0.13u pre_layout=0
X3 N1 N2 VSS rhigh l=16.5u w=2u
X4 N2 VSS cap_cmim l=5.1u w=5.1u
Rfloat0 net_1 0 1e15
.ends swapped
