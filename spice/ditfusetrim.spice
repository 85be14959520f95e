.include efuse_array.spice

.subckt ditfusetrim VDD VSS FSOURCE A_0 A_1 A_2 DIN PGM MARGIN RWL STROBE DOUT_0 DOUT_1 DOUT_2 DOUT_3 DOUT_4
+ DOUT_5 DOUT_6 DOUT_7
xarray VDD VSS FSOURCE A_0 A_1 A_2 DIN PGM MARGIN RWL STROBE DOUT_0 DOUT_1 DOUT_2 DOUT_3 DOUT_4 DOUT_5 DOUT_6
+ DOUT_7 FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE FSOURCE
+ FSOURCE FSOURCE FSOURCE FSOURCE efuse_array
.ends ditfusetrim
