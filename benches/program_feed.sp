* program feed: the FSOURCE strap and the drawn path from FT or FC to the program device's drain

.include ../build/layout/program_path.sp
* a TopMetal2 strap of 10 um by 300 um from the FSOURCE pad across the eight columns, 0.33 ohm
.param r_fsource_strap=0.33
.param r_feed={r_fsource_strap + r_path_top + r_path_drain}
