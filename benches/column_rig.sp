* column rig: column 0 with its control, shifters, guard and reference behind kit pin drivers

.include ../build/xschem/column.spice
.include ../build/rtl/efuse_ctrl.spice
.include ../build/layout/program_path.sp

* supplies, as in the array rig
* the other seven columns' read current (about 2 mA at tt) would move VDD by 1 mV, so it is left out
r_vdd vdd_source vdd 0.5
x_decap vdd 0 cparasitic C=20p
r_fsource fsource_set fsource 1
v_amm_fsource fsource fsource_pin 0

* pins through kit buffers
x_drive_a_0 a_0 pin_a_0 vdd 0 sg13g2_buf_2
x_drive_a_1 a_1 pin_a_1 vdd 0 sg13g2_buf_2
x_drive_a_2 a_2 pin_a_2 vdd 0 sg13g2_buf_2
x_drive_din din pin_din vdd 0 sg13g2_buf_2
x_drive_pgm pgm pin_pgm vdd 0 sg13g2_buf_2
x_drive_margin margin pin_margin vdd 0 sg13g2_buf_2
x_drive_rwl rwl pin_rwl vdd 0 sg13g2_buf_2
x_drive_strobe strobe pin_strobe vdd 0 sg13g2_buf_2

* control
xctrl vdd 0 a_0 a_1 a_2 din pgm margin rwl strobe rwlt rwlc sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0
+ sbc_1 sbc_2 sbc_3 sbc_4 sbc_5 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2
+ wbc_3 wbc_4 wbc_5 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_5 pch_6 pch_7 reft_0 reft_1 reft_2 reft_3
+ reft_4 reft_5 reft_6 reft_7 refc_0 refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3
+ sae_4 sae_5 sae_6 sae_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4
+ pval_5 pval_6 pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6 pc_7
+ efuse_ctrl

* program gate guard and reference leg
xguard novdd fsource_pin vdd 0 supply_guard
xref nref fsource_pin 0 ref_leg

* program current limiter, metered at its supplies
v_amm_limiter_fsource fsource_pin fsource_limiter 0
v_amm_limiter_vdd vdd vdd_limiter 0
xlimiter fsource_limiter vdd_limiter 0 ps vpg novdd program_limiter

* column 0
xcol ft fc pd pdb rwlt rwlc sbt_0 sbc_0 wbt_0 wbc_0 pch_0 reft_0 refc_0 sae_0 pre_0 pval_0 nref dout
+ vdd 0 bl blb ps_0 column
* the drawn path from the program devices' sources to PS, left out of the capacitance-only extraction
r_source_0 ps_0 ps {r_path_source}
xshift_t pt_0 novdd pd vpg vdd 0 level_shifter
xshift_c pc_0 novdd pdb vpg vdd 0 level_shifter

* dout load
x_load load dout vdd 0 sg13g2_inv_1

* row and reference wires across the eight columns, as in the array
xwire_rwlt rwlt 0 cparasitic C=120f
xwire_rwlc rwlc 0 cparasitic C=120f
xwire_nref nref 0 cparasitic C=90f

* loads of columns 1 to 7 and their shifters: each is the charge of one edge on one column or
* shifter at tt over the edge's swing, on the extracted column where it has the port
* read-device gates and wiring, 21 fF a column
x_rows_rwlt rwlt 0 cparasitic C=147f
x_rows_rwlc rwlc 0 cparasitic C=147f
* reference-select junctions and wiring, 57 fF a column over a 0.2 V step
x_rows_nref nref 0 cparasitic C=400f
* clamp gates, 5.5 fF a shifter as FSOURCE lifts NOVDD to 0.7 V with VDD absent, where the
* clamps turn on (7.2 fF over the whole 3.3 V)
x_rows_novdd novdd 0 cparasitic C=77f
* program-device sources, 132 fF a column over a 0.3 V step on the schematic
x_rows_ps ps 0 cparasitic C=920f
* high rails, 10.8 fF a shifter over a 0 to 3.3 V ramp with IN low
x_rows_vpg vpg 0 cparasitic C=150f

* each column's own controls and shifter inputs
.subckt column_load sbt sbc wbt wbc pch reft refc sae pre pval pt pc
x_sbt sbt 0 cparasitic C=14f
x_sbc sbc 0 cparasitic C=16f
x_wbt wbt 0 cparasitic C=10f
x_wbc wbc 0 cparasitic C=8f
x_pch pch 0 cparasitic C=14f
x_reft reft 0 cparasitic C=57f
x_refc refc 0 cparasitic C=57f
x_sae sae 0 cparasitic C=42f
x_pre pre 0 cparasitic C=40f
x_pval pval 0 cparasitic C=21f
* shifter inputs, 14 fF each
x_pt pt 0 cparasitic C=14f
x_pc pc 0 cparasitic C=14f
.ends column_load

x_column_1 sbt_1 sbc_1 wbt_1 wbc_1 pch_1 reft_1 refc_1 sae_1 pre_1 pval_1 pt_1 pc_1 column_load
x_column_2 sbt_2 sbc_2 wbt_2 wbc_2 pch_2 reft_2 refc_2 sae_2 pre_2 pval_2 pt_2 pc_2 column_load
x_column_3 sbt_3 sbc_3 wbt_3 wbc_3 pch_3 reft_3 refc_3 sae_3 pre_3 pval_3 pt_3 pc_3 column_load
x_column_4 sbt_4 sbc_4 wbt_4 wbc_4 pch_4 reft_4 refc_4 sae_4 pre_4 pval_4 pt_4 pc_4 column_load
x_column_5 sbt_5 sbc_5 wbt_5 wbc_5 pch_5 reft_5 refc_5 sae_5 pre_5 pval_5 pt_5 pc_5 column_load
x_column_6 sbt_6 sbc_6 wbt_6 wbc_6 pch_6 reft_6 refc_6 sae_6 pre_6 pval_6 pt_6 pc_6 column_load
x_column_7 sbt_7 sbc_7 wbt_7 wbc_7 pch_7 reft_7 refc_7 sae_7 pre_7 pval_7 pt_7 pc_7 column_load
