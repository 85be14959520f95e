* limiter: start-up, idle draw, a program pulse into column 0's intact true link with a 0.3 V FSOURCE step, and the draw with FSOURCE at VSS

v_vdd vdd_source 0 {vdd}
.include column_rig.sp

* FSOURCE up at 0.2 us, a step towards 3.3 V during the pulse, down at 1.7 us
.param step={fsource < 3.3 ? 0.3 : -0.3}
v_fsource_set fsource_set 0 pwl(0 0 0.2u 0 0.3u {fsource} 1.2u {fsource} 1.21u {fsource + step} 1.4u {fsource + step} 1.41u {fsource} 1.7u {fsource} 1.8u 0)

* pins: the true link of column 0 programmed from 1.0 to 1.6 us
v_a_0 pin_a_0 0 0
v_a_1 pin_a_1 0 0
v_a_2 pin_a_2 0 0
v_din pin_din 0 pwl(0 0 0.5u 0 0.50015u {vdd})
v_pgm pin_pgm 0 pwl(0 0 1u 0 1.00015u {vdd} 1.6u {vdd} 1.60015u 0)
v_margin pin_margin 0 0
v_rwl pin_rwl 0 0
v_strobe pin_strobe 0 0

* links through the FSOURCE strap and the drawn path to the drains, metered by the feed's own
* current: with 0 V ammeters in series, the operating point failed at ff_cold and sf_cold
.include program_feed.sp
r_path_t fsource ft {r_feed}
r_path_c fsource fc {r_feed}

.save @r_path_t[i] @r_path_c[i] i(v_amm_limiter_fsource) i(v_amm_limiter_vdd) v(fsource)
.tran 1n 2.5u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let i_link = @r_path_t[i]
let i_other = @r_path_c[i]
let i_limiter_fsource = i(v_amm_limiter_fsource)
let i_limiter_vdd = i(v_amm_limiter_vdd)
let fsource = v(fsource)
wrdata waves.txt i_link i_other i_limiter_fsource i_limiter_vdd fsource
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
