* program: link currents of single program pulses on a fresh array, then margin verifies after FSOURCE fell before PGM

.include ../build/benches/program_pins.sp

v_vdd vdd_source 0 {vdd}
.include array_rig.sp

* ammeters in every link, each fed through the FSOURCE strap and the drawn path from FT to the
* program device's drain; column 6 has a link just above the threshold, column 7 an open one
.include program_feed.sp
v_amm_t0 fsource feed_t0 0
r_feed_t0 feed_t0 ft_0 {r_feed}
v_amm_c0 fsource feed_c0 0
r_feed_c0 feed_c0 fc_0 {r_feed}
v_amm_t1 fsource feed_t1 0
r_feed_t1 feed_t1 ft_1 {r_feed}
v_amm_c1 fsource feed_c1 0
r_feed_c1 feed_c1 fc_1 {r_feed}
v_amm_t2 fsource feed_t2 0
r_feed_t2 feed_t2 ft_2 {r_feed}
v_amm_c2 fsource feed_c2 0
r_feed_c2 feed_c2 fc_2 {r_feed}
v_amm_t3 fsource feed_t3 0
r_feed_t3 feed_t3 ft_3 {r_feed}
v_amm_c3 fsource feed_c3 0
r_feed_c3 feed_c3 fc_3 {r_feed}
v_amm_t4 fsource feed_t4 0
r_feed_t4 feed_t4 ft_4 {r_feed}
v_amm_c4 fsource feed_c4 0
r_feed_c4 feed_c4 fc_4 {r_feed}
v_amm_t5 fsource feed_t5 0
r_feed_t5 feed_t5 ft_5 {r_feed}
v_amm_c5 fsource feed_c5 0
r_feed_c5 feed_c5 fc_5 {r_feed}
v_amm_t6 fsource feed_t6 0
r_feed_t6 feed_t6 top_6 {r_feed}
v_amm_c6 fsource feed_c6 0
r_feed_c6 feed_c6 fc_6 {r_feed}
v_amm_t7 fsource feed_t7 0
r_feed_t7 feed_t7 top_7 {r_feed}
v_amm_c7 fsource feed_c7 0
r_feed_c7 feed_c7 fc_7 {r_feed}
r_above_6 top_6 ft_6 4k
r_open_7 top_7 ft_7 1meg

.save v_amm_t0#branch v_amm_c0#branch v_amm_t1#branch v_amm_c1#branch v_amm_t2#branch v_amm_c2#branch v_amm_t3#branch v_amm_c3#branch v_amm_t4#branch v_amm_c4#branch v_amm_t5#branch v_amm_c5#branch v_amm_t6#branch v_amm_c6#branch v_amm_t7#branch v_amm_c7#branch xdut.pd_6 dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
* steps of at most 0.5 ns: with 1 ns, some runs stopped (Timestep too small) while a latch regenerated
.tran 1n {t_end} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let i_t0 = i(v_amm_t0)
let i_t1 = i(v_amm_t1)
let i_t2 = i(v_amm_t2)
let i_t3 = i(v_amm_t3)
let i_t4 = i(v_amm_t4)
let i_t5 = i(v_amm_t5)
let i_t6 = i(v_amm_t6)
let i_t7 = i(v_amm_t7)
let i_c0 = i(v_amm_c0)
let i_c1 = i(v_amm_c1)
let i_c2 = i(v_amm_c2)
let i_c3 = i(v_amm_c3)
let i_c4 = i(v_amm_c4)
let i_c5 = i(v_amm_c5)
let i_c6 = i(v_amm_c6)
let i_c7 = i(v_amm_c7)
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
