* patterns: blank screen, program, verify and read of a pattern on a fresh array

.include ../build/benches/patterns_pins.sp
.include fuse_model.sp
.include ../spice/efuse_array.spice

* supplies
v_vdd vdd_source 0 {vdd}
r_vdd vdd_source vdd 0.5
x_decap vdd 0 cparasitic C=20p
r_fsource fsource_set fsource 1

* pins through kit buffers
x_drive_a_0 a_0 pin_a_0 vdd 0 sg13g2_buf_2
x_drive_a_1 a_1 pin_a_1 vdd 0 sg13g2_buf_2
x_drive_a_2 a_2 pin_a_2 vdd 0 sg13g2_buf_2
x_drive_din din pin_din vdd 0 sg13g2_buf_2
x_drive_pgm pgm pin_pgm vdd 0 sg13g2_buf_2
x_drive_margin margin pin_margin vdd 0 sg13g2_buf_2
x_drive_rwl rwl pin_rwl vdd 0 sg13g2_buf_2
x_drive_strobe strobe pin_strobe vdd 0 sg13g2_buf_2

* macro
xdut vdd 0 fsource a_0 a_1 a_2 din pgm margin rwl strobe dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
+ ft_0 ft_1 ft_2 ft_3 ft_4 ft_5 ft_6 ft_7 fc_0 fc_1 fc_2 fc_3 fc_4 fc_5 fc_6 fc_7 efuse_array

* dout loads
x_load_0 load_0 dout_0 vdd 0 sg13g2_inv_1
x_load_1 load_1 dout_1 vdd 0 sg13g2_inv_1
x_load_2 load_2 dout_2 vdd 0 sg13g2_inv_1
x_load_3 load_3 dout_3 vdd 0 sg13g2_inv_1
x_load_4 load_4 dout_4 vdd 0 sg13g2_inv_1
x_load_5 load_5 dout_5 vdd 0 sg13g2_inv_1
x_load_6 load_6 dout_6 vdd 0 sg13g2_inv_1
x_load_7 load_7 dout_7 vdd 0 sg13g2_inv_1

* links through bench fuses
x_fuse_t0 fsource ft_0 blown_t0 bench_fuse
x_fuse_t1 fsource ft_1 blown_t1 bench_fuse
x_fuse_t2 fsource ft_2 blown_t2 bench_fuse
x_fuse_t3 fsource ft_3 blown_t3 bench_fuse
x_fuse_t4 fsource ft_4 blown_t4 bench_fuse
x_fuse_t5 fsource ft_5 blown_t5 bench_fuse
x_fuse_t6 fsource ft_6 blown_t6 bench_fuse
x_fuse_t7 fsource ft_7 blown_t7 bench_fuse
x_fuse_c0 fsource fc_0 blown_c0 bench_fuse
x_fuse_c1 fsource fc_1 blown_c1 bench_fuse
x_fuse_c2 fsource fc_2 blown_c2 bench_fuse
x_fuse_c3 fsource fc_3 blown_c3 bench_fuse
x_fuse_c4 fsource fc_4 blown_c4 bench_fuse
x_fuse_c5 fsource fc_5 blown_c5 bench_fuse
x_fuse_c6 fsource fc_6 blown_c6 bench_fuse
x_fuse_c7 fsource fc_7 blown_c7 bench_fuse

.save dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 xdut.xcol0.bl xdut.xcol1.bl xdut.xcol2.bl xdut.xcol3.bl xdut.xcol4.bl xdut.xcol5.bl xdut.xcol6.bl xdut.xcol7.bl xdut.xcol0.blb xdut.xcol1.blb xdut.xcol2.blb xdut.xcol3.blb xdut.xcol4.blb xdut.xcol5.blb xdut.xcol6.blb xdut.xcol7.blb blown_t0 blown_t1 blown_t2 blown_t3 blown_t4 blown_t5 blown_t6 blown_t7 blown_c0 blown_c1 blown_c2 blown_c3 blown_c4 blown_c5 blown_c6 blown_c7
.param pattern=165
* steps of at most 0.5 ns: with 1 ns, some runs stopped (Timestep too small) while a latch regenerated
.tran 1n {t_end} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let dout_0 = v(dout_0)
let dout_1 = v(dout_1)
let dout_2 = v(dout_2)
let dout_3 = v(dout_3)
let dout_4 = v(dout_4)
let dout_5 = v(dout_5)
let dout_6 = v(dout_6)
let dout_7 = v(dout_7)
let bl_0 = v(xdut.xcol0.bl)
let bl_1 = v(xdut.xcol1.bl)
let bl_2 = v(xdut.xcol2.bl)
let bl_3 = v(xdut.xcol3.bl)
let bl_4 = v(xdut.xcol4.bl)
let bl_5 = v(xdut.xcol5.bl)
let bl_6 = v(xdut.xcol6.bl)
let bl_7 = v(xdut.xcol7.bl)
let blb_0 = v(xdut.xcol0.blb)
let blb_1 = v(xdut.xcol1.blb)
let blb_2 = v(xdut.xcol2.blb)
let blb_3 = v(xdut.xcol3.blb)
let blb_4 = v(xdut.xcol4.blb)
let blb_5 = v(xdut.xcol5.blb)
let blb_6 = v(xdut.xcol6.blb)
let blb_7 = v(xdut.xcol7.blb)
let blown_t0 = v(blown_t0)
let blown_t1 = v(blown_t1)
let blown_t2 = v(blown_t2)
let blown_t3 = v(blown_t3)
let blown_t4 = v(blown_t4)
let blown_t5 = v(blown_t5)
let blown_t6 = v(blown_t6)
let blown_t7 = v(blown_t7)
let blown_c0 = v(blown_c0)
let blown_c1 = v(blown_c1)
let blown_c2 = v(blown_c2)
let blown_c3 = v(blown_c3)
let blown_c4 = v(blown_c4)
let blown_c5 = v(blown_c5)
let blown_c6 = v(blown_c6)
let blown_c7 = v(blown_c7)
wrdata waves.txt dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 bl_0 bl_1 bl_2 bl_3 bl_4 bl_5 bl_6 bl_7 blb_0 blb_1 blb_2 blb_3 blb_4 blb_5 blb_6 blb_7 blown_t0 blown_t1 blown_t2 blown_t3 blown_t4 blown_t5 blown_t6 blown_t7 blown_c0 blown_c1 blown_c2 blown_c3 blown_c4 blown_c5 blown_c6 blown_c7
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
