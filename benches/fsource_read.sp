* fsource_read: margin and normal reads with FSOURCE left above VSS when RWL rises

.include ../build/benches/fsource_read_pins.sp

v_vdd vdd_source 0 {vdd}
.include array_rig.sp

* a complement link of 10 kohm in column 2 and a true link of 10 kohm in column 3
r_intact_t0 fsource ft_0 10m
r_intact_c0 fsource fc_0 10m
r_intact_t1 fsource ft_1 10m
r_intact_c1 fsource fc_1 10m
r_intact_t2 fsource ft_2 10m
r_blown_2 fsource fc_2 10k
r_blown_3 fsource ft_3 10k
r_intact_c3 fsource fc_3 10m
r_intact_t4 fsource ft_4 10m
r_intact_c4 fsource fc_4 10m
r_intact_t5 fsource ft_5 10m
r_intact_c5 fsource fc_5 10m
r_intact_t6 fsource ft_6 10m
r_intact_c6 fsource fc_6 10m
r_intact_t7 fsource ft_7 10m
r_intact_c7 fsource fc_7 10m

.param fsource_hold=0.2

.save dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
* trtol=3 and steps of at most 0.2 ns: with either alone, a run with FSOURCE held high stopped
* (Timestep too small) while every latch of the array regenerated
.options reltol=1e-3 trtol=3
.tran 1n {t_end} 0 0.2n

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
wrdata waves.txt dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
