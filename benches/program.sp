* program: link currents of single program pulses on a fresh array, then margin verifies after FSOURCE fell before PGM

.include ../build/benches/program_pins.sp

v_vdd vdd_source 0 {vdd}
.include array_rig.sp

* ammeters in every link; column 6 has a link just above the threshold, column 7 an open one
v_amm_t0 fsource ft_0 0
v_amm_c0 fsource fc_0 0
v_amm_t1 fsource ft_1 0
v_amm_c1 fsource fc_1 0
v_amm_t2 fsource ft_2 0
v_amm_c2 fsource fc_2 0
v_amm_t3 fsource ft_3 0
v_amm_c3 fsource fc_3 0
v_amm_t4 fsource ft_4 0
v_amm_c4 fsource fc_4 0
v_amm_t5 fsource ft_5 0
v_amm_c5 fsource fc_5 0
v_amm_t6 fsource top_6 0
v_amm_c6 fsource fc_6 0
v_amm_t7 fsource top_7 0
v_amm_c7 fsource fc_7 0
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
