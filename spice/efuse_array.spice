.include ../build/xschem/column.spice
.include ../build/rtl/efuse_ctrl.spice
.include ../build/layout/program_path.sp

.subckt efuse_array VDD VSS FSOURCE A_0 A_1 A_2 DIN PGM MARGIN RWL STROBE DOUT_0 DOUT_1 DOUT_2 DOUT_3 DOUT_4
+ DOUT_5 DOUT_6 DOUT_7 FT_0 FT_1 FT_2 FT_3 FT_4 FT_5 FT_6 FT_7 FC_0 FC_1 FC_2 FC_3 FC_4 FC_5 FC_6 FC_7

* control
xctrl VDD VSS A_0 A_1 A_2 DIN PGM MARGIN RWL STROBE RWLT RWLC SBT_0 SBT_1 SBT_2 SBT_3 SBT_4 SBT_5 SBT_6 SBT_7 SBC_0
+ SBC_1 SBC_2 SBC_3 SBC_4 SBC_5 SBC_6 SBC_7 WBT_0 WBT_1 WBT_2 WBT_3 WBT_4 WBT_5 WBT_6 WBT_7 WBC_0 WBC_1 WBC_2
+ WBC_3 WBC_4 WBC_5 WBC_6 WBC_7 PCH_0 PCH_1 PCH_2 PCH_3 PCH_4 PCH_5 PCH_6 PCH_7 REFT_0 REFT_1 REFT_2 REFT_3
+ REFT_4 REFT_5 REFT_6 REFT_7 REFC_0 REFC_1 REFC_2 REFC_3 REFC_4 REFC_5 REFC_6 REFC_7 SAE_0 SAE_1 SAE_2 SAE_3
+ SAE_4 SAE_5 SAE_6 SAE_7 PRE_0 PRE_1 PRE_2 PRE_3 PRE_4 PRE_5 PRE_6 PRE_7 PVAL_0 PVAL_1 PVAL_2 PVAL_3 PVAL_4
+ PVAL_5 PVAL_6 PVAL_7 PT_0 PT_1 PT_2 PT_3 PT_4 PT_5 PT_6 PT_7 PC_0 PC_1 PC_2 PC_3 PC_4 PC_5 PC_6 PC_7
+ efuse_ctrl

* program gate guard, current limiter and reference leg
xguard NOVDD FSOURCE VDD VSS supply_guard
xlimiter FSOURCE VDD VSS PS VPG NOVDD program_limiter
xref NREF FSOURCE VSS ref_leg

* columns; r_source is the drawn path from each program device's sources to the PS port,
* which the capacitance-only extraction leaves out

* column 0
xcol0 FT_0 FC_0 PD_0 PDB_0 RWLT RWLC SBT_0 SBC_0 WBT_0 WBC_0 PCH_0 REFT_0 REFC_0 SAE_0 PRE_0 PVAL_0 NREF DOUT_0
+ VDD VSS BL_0 BLB_0 PS_0 column
r_source_0 PS_0 PS {r_path_source}
xshift_t0 PT_0 NOVDD PD_0 VPG VDD VSS level_shifter
xshift_c0 PC_0 NOVDD PDB_0 VPG VDD VSS level_shifter

* column 1
xcol1 FT_1 FC_1 PD_1 PDB_1 RWLT RWLC SBT_1 SBC_1 WBT_1 WBC_1 PCH_1 REFT_1 REFC_1 SAE_1 PRE_1 PVAL_1 NREF DOUT_1
+ VDD VSS BL_1 BLB_1 PS_1 column
r_source_1 PS_1 PS {r_path_source}
xshift_t1 PT_1 NOVDD PD_1 VPG VDD VSS level_shifter
xshift_c1 PC_1 NOVDD PDB_1 VPG VDD VSS level_shifter

* column 2
xcol2 FT_2 FC_2 PD_2 PDB_2 RWLT RWLC SBT_2 SBC_2 WBT_2 WBC_2 PCH_2 REFT_2 REFC_2 SAE_2 PRE_2 PVAL_2 NREF DOUT_2
+ VDD VSS BL_2 BLB_2 PS_2 column
r_source_2 PS_2 PS {r_path_source}
xshift_t2 PT_2 NOVDD PD_2 VPG VDD VSS level_shifter
xshift_c2 PC_2 NOVDD PDB_2 VPG VDD VSS level_shifter

* column 3
xcol3 FT_3 FC_3 PD_3 PDB_3 RWLT RWLC SBT_3 SBC_3 WBT_3 WBC_3 PCH_3 REFT_3 REFC_3 SAE_3 PRE_3 PVAL_3 NREF DOUT_3
+ VDD VSS BL_3 BLB_3 PS_3 column
r_source_3 PS_3 PS {r_path_source}
xshift_t3 PT_3 NOVDD PD_3 VPG VDD VSS level_shifter
xshift_c3 PC_3 NOVDD PDB_3 VPG VDD VSS level_shifter

* column 4
xcol4 FT_4 FC_4 PD_4 PDB_4 RWLT RWLC SBT_4 SBC_4 WBT_4 WBC_4 PCH_4 REFT_4 REFC_4 SAE_4 PRE_4 PVAL_4 NREF DOUT_4
+ VDD VSS BL_4 BLB_4 PS_4 column
r_source_4 PS_4 PS {r_path_source}
xshift_t4 PT_4 NOVDD PD_4 VPG VDD VSS level_shifter
xshift_c4 PC_4 NOVDD PDB_4 VPG VDD VSS level_shifter

* column 5
xcol5 FT_5 FC_5 PD_5 PDB_5 RWLT RWLC SBT_5 SBC_5 WBT_5 WBC_5 PCH_5 REFT_5 REFC_5 SAE_5 PRE_5 PVAL_5 NREF DOUT_5
+ VDD VSS BL_5 BLB_5 PS_5 column
r_source_5 PS_5 PS {r_path_source}
xshift_t5 PT_5 NOVDD PD_5 VPG VDD VSS level_shifter
xshift_c5 PC_5 NOVDD PDB_5 VPG VDD VSS level_shifter

* column 6
xcol6 FT_6 FC_6 PD_6 PDB_6 RWLT RWLC SBT_6 SBC_6 WBT_6 WBC_6 PCH_6 REFT_6 REFC_6 SAE_6 PRE_6 PVAL_6 NREF DOUT_6
+ VDD VSS BL_6 BLB_6 PS_6 column
r_source_6 PS_6 PS {r_path_source}
xshift_t6 PT_6 NOVDD PD_6 VPG VDD VSS level_shifter
xshift_c6 PC_6 NOVDD PDB_6 VPG VDD VSS level_shifter

* column 7
xcol7 FT_7 FC_7 PD_7 PDB_7 RWLT RWLC SBT_7 SBC_7 WBT_7 WBC_7 PCH_7 REFT_7 REFC_7 SAE_7 PRE_7 PVAL_7 NREF DOUT_7
+ VDD VSS BL_7 BLB_7 PS_7 column
r_source_7 PS_7 PS {r_path_source}
xshift_t7 PT_7 NOVDD PD_7 VPG VDD VSS level_shifter
xshift_c7 PC_7 NOVDD PDB_7 VPG VDD VSS level_shifter

* row and reference wires across the eight columns
xwire_rwlt RWLT VSS cparasitic C=120f
xwire_rwlc RWLC VSS cparasitic C=120f
xwire_nref NREF VSS cparasitic C=90f
xwire_vpg VPG VSS cparasitic C=100f
xwire_ps PS VSS cparasitic C=150f
.ends efuse_array
