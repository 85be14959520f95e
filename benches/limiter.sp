* limiter: start-up, idle draw, a program pulse into column 0's intact true link with a 0.3 V FSOURCE step, and the draw with FSOURCE at VSS

v_vdd vdd_source 0 {vdd}
.include column_rig.sp

* FSOURCE up at 0.2 us, a step towards 3.3 V during the pulse, down at 3.0 us
.param step={fsource < 3.3 ? 0.3 : -0.3}
v_fsource_set fsource_set 0 pwl(0 0 0.2u 0 0.3u {fsource} 2.3u {fsource} 2.31u {fsource + step} 2.55u {fsource + step} 2.56u {fsource} 3.0u {fsource} 3.1u 0)

* pins: the true link of column 0 programmed from 2.0 to 2.8 us
v_a_0 pin_a_0 0 0
v_a_1 pin_a_1 0 0
v_a_2 pin_a_2 0 0
v_din pin_din 0 {vdd}
v_pgm pin_pgm 0 pwl(0 0 2u 0 2.00015u {vdd} 2.8u {vdd} 2.80015u 0)
v_margin pin_margin 0 0
v_rwl pin_rwl 0 0
v_strobe pin_strobe 0 0

* links, metered, through the FSOURCE strap and the drawn path to the drains
.include program_feed.sp
v_amm_t fsource ft_feed 0
r_path_t ft_feed ft {r_feed}
v_amm_c fsource fc_feed 0
r_path_c fc_feed fc {r_feed}

.save i(v_amm_t) i(v_amm_c) i(v_amm_limiter_fsource) i(v_amm_limiter_vdd) v(fsource) v(vpg) v(pd)
.tran 1n 4u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let i_link = i(v_amm_t)
let i_other = i(v_amm_c)
let i_limiter_fsource = i(v_amm_limiter_fsource)
let i_limiter_vdd = i(v_amm_limiter_vdd)
let fsource = v(fsource)
wrdata waves.txt i_link i_other i_limiter_fsource i_limiter_vdd fsource
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
