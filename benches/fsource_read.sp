* fsource_read: margin and normal reads with FSOURCE left above VSS when RWL rises

.include ../build/benches/fsource_read_pins.sp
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
wrdata waves.txt dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
