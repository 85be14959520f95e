* a different gate and a different L: nothing merges
.subckt apart A B Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 Y B VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X2 Y A VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X3 Y A VSS VDD sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X4 Y A VSS VSS sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X5 Y A VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X6 Y A B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
.ends apart
