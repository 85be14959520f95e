* blank_screen: both margin reads of every bit on a fresh array

.include ../build/benches/blank_screen_pins.sp
.include fuse_model.sp

v_vdd vdd_source 0 {vdd}
.include array_rig.sp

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

.save dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 blown_t0 blown_t1 blown_t2 blown_t3 blown_t4 blown_t5 blown_t6 blown_t7 blown_c0 blown_c1 blown_c2 blown_c3 blown_c4 blown_c5 blown_c6 blown_c7
* charge floor of 30 fC in the step control, not 10 fC, so that small internal charges no longer
* set the step after every edge. 100 fC stopped a tt run while a latch regenerated.
.option chgtol=3e-14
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
wrdata waves.txt dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 blown_t0 blown_t1 blown_t2 blown_t3 blown_t4 blown_t5 blown_t6 blown_t7 blown_c0 blown_c1 blown_c2 blown_c3 blown_c4 blown_c5 blown_c6 blown_c7
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
