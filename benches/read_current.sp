* read_current: leg and supply currents of normal and margin reads on intact links

.include ../build/benches/read_current_pins.sp

v_vdd vdd_source 0 {vdd}
.include array_rig.sp

* ammeters in every link; the rig measures the macro's FSOURCE pin, which feeds the reference leg
v_amm_t0 ft_0 fsource 0
v_amm_c0 fc_0 fsource 0
v_amm_t1 ft_1 fsource 0
v_amm_c1 fc_1 fsource 0
v_amm_t2 ft_2 fsource 0
v_amm_c2 fc_2 fsource 0
v_amm_t3 ft_3 fsource 0
v_amm_c3 fc_3 fsource 0
v_amm_t4 ft_4 fsource 0
v_amm_c4 fc_4 fsource 0
v_amm_t5 ft_5 fsource 0
v_amm_c5 fc_5 fsource 0
v_amm_t6 ft_6 fsource 0
v_amm_c6 fc_6 fsource 0
v_amm_t7 ft_7 fsource 0
v_amm_c7 fc_7 fsource 0

.save v_amm_t0#branch v_amm_c0#branch v_amm_t1#branch v_amm_c1#branch v_amm_t2#branch v_amm_c2#branch v_amm_t3#branch v_amm_c3#branch v_amm_t4#branch v_amm_c4#branch v_amm_t5#branch v_amm_c5#branch v_amm_t6#branch v_amm_c6#branch v_amm_t7#branch v_amm_c7#branch v_amm_fsource#branch v_vdd#branch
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
let i_ref = i(v_amm_fsource)
let i_vdd = i(v_vdd)
wrdata waves.txt i_t0 i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_c0 i_c1 i_c2 i_c3 i_c4 i_c5 i_c6 i_c7 i_ref i_vdd
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
