* program: link currents of single program pulses on a fresh array, then margin verifies after FSOURCE fell before PGM

.include ../build/benches/program_pins.sp

v_vdd vdd_source 0 {vdd}
.include array_rig.sp

* every link fed through the FSOURCE strap and the drawn path from FT to the program device's
* drain, and metered by that feed; column 6 has a link just above the threshold, column 7 an open one
.include program_feed.sp
r_feed_t0 fsource ft_0 {r_feed}
r_feed_c0 fsource fc_0 {r_feed}
r_feed_t1 fsource ft_1 {r_feed}
r_feed_c1 fsource fc_1 {r_feed}
r_feed_t2 fsource ft_2 {r_feed}
r_feed_c2 fsource fc_2 {r_feed}
r_feed_t3 fsource ft_3 {r_feed}
r_feed_c3 fsource fc_3 {r_feed}
r_feed_t4 fsource ft_4 {r_feed}
r_feed_c4 fsource fc_4 {r_feed}
r_feed_t5 fsource ft_5 {r_feed}
r_feed_c5 fsource fc_5 {r_feed}
r_feed_t6 fsource top_6 {r_feed}
r_feed_c6 fsource fc_6 {r_feed}
r_feed_t7 fsource top_7 {r_feed}
r_feed_c7 fsource fc_7 {r_feed}
r_above_6 top_6 ft_6 4k
r_open_7 top_7 ft_7 1meg

.save @r_feed_t0[i] @r_feed_c0[i] @r_feed_t1[i] @r_feed_c1[i] @r_feed_t2[i] @r_feed_c2[i] @r_feed_t3[i] @r_feed_c3[i] @r_feed_t4[i] @r_feed_c4[i] @r_feed_t5[i] @r_feed_c5[i] @r_feed_t6[i] @r_feed_c6[i] @r_feed_t7[i] @r_feed_c7[i] xdut.pd_6 dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
* steps of at most 0.5 ns: with 1 ns, some runs stopped (Timestep too small) while a latch regenerated
.tran 1n {t_end} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let i_t0 = @r_feed_t0[i]
let i_t1 = @r_feed_t1[i]
let i_t2 = @r_feed_t2[i]
let i_t3 = @r_feed_t3[i]
let i_t4 = @r_feed_t4[i]
let i_t5 = @r_feed_t5[i]
let i_t6 = @r_feed_t6[i]
let i_t7 = @r_feed_t7[i]
let i_c0 = @r_feed_c0[i]
let i_c1 = @r_feed_c1[i]
let i_c2 = @r_feed_c2[i]
let i_c3 = @r_feed_c3[i]
let i_c4 = @r_feed_c4[i]
let i_c5 = @r_feed_c5[i]
let i_c6 = @r_feed_c6[i]
let i_c7 = @r_feed_c7[i]
let pd_6 = v(xdut.pd_6)
let dout_0 = v(dout_0)
let dout_1 = v(dout_1)
let dout_2 = v(dout_2)
let dout_3 = v(dout_3)
let dout_4 = v(dout_4)
let dout_5 = v(dout_5)
let dout_6 = v(dout_6)
let dout_7 = v(dout_7)
wrdata waves.txt i_t0 i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_c0 i_c1 i_c2 i_c3 i_c4 i_c5 i_c6 i_c7 pd_6 dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
