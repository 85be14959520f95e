* read_normal: normal reads of links blown to 1 kohm, 2 kohm, 10 kohm and 1 Mohm on either side

.include ../build/benches/read_normal_pins.sp

v_vdd vdd_source 0 {vdd}
.include array_rig.sp

* blown links as bench resistors, the true link on even columns
r_blown_0 fsource ft_0 1k
r_intact_0 fsource fc_0 10m
r_blown_1 fsource fc_1 1k
r_intact_1 fsource ft_1 10m
r_blown_2 fsource ft_2 2k
r_intact_2 fsource fc_2 10m
r_blown_3 fsource fc_3 2k
r_intact_3 fsource ft_3 10m
r_blown_4 fsource ft_4 10k
r_intact_4 fsource fc_4 10m
r_blown_5 fsource fc_5 10k
r_intact_5 fsource ft_5 10m
r_blown_6 fsource ft_6 1meg
r_intact_6 fsource fc_6 10m
r_blown_7 fsource fc_7 1meg
r_intact_7 fsource ft_7 10m

.save dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 xdut.bl_0 xdut.bl_1 xdut.bl_2 xdut.bl_3 xdut.bl_4 xdut.bl_5 xdut.bl_6 xdut.bl_7 xdut.blb_0 xdut.blb_1 xdut.blb_2 xdut.blb_3 xdut.blb_4 xdut.blb_5 xdut.blb_6 xdut.blb_7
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
let bl_0 = v(xdut.bl_0)
let bl_1 = v(xdut.bl_1)
let bl_2 = v(xdut.bl_2)
let bl_3 = v(xdut.bl_3)
let bl_4 = v(xdut.bl_4)
let bl_5 = v(xdut.bl_5)
let bl_6 = v(xdut.bl_6)
let bl_7 = v(xdut.bl_7)
let blb_0 = v(xdut.blb_0)
let blb_1 = v(xdut.blb_1)
let blb_2 = v(xdut.blb_2)
let blb_3 = v(xdut.blb_3)
let blb_4 = v(xdut.blb_4)
let blb_5 = v(xdut.blb_5)
let blb_6 = v(xdut.blb_6)
let blb_7 = v(xdut.blb_7)
wrdata waves.txt dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 bl_0 bl_1 bl_2 bl_3 bl_4 bl_5 bl_6 bl_7 blb_0 blb_1 blb_2 blb_3 blb_4 blb_5 blb_6 blb_7
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
