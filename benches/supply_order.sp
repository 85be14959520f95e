* supply_order: FSOURCE up 10 us before VDD, and VDD removed under FSOURCE, on one column with bench fuses on both links

.include fuse_model.sp

* supplies: late = 0 raises FSOURCE 10 us before VDD in rise ns, late = 1 removes VDD under FSOURCE
.param late=0 state=0 rise=1000
v_vdd vdd_source 0 pwl(0 {late*vdd} 1u {late*vdd} 2u {late*vdd} 4u {late*vdd} 5u 0 10u 0 11u {(1-late)*vdd} 12u {(1-late)*vdd})
v_fsource_set fsource_set 0 pwl(0 0 {late > 0.5 ? 1u : 1001n - rise*1n} 0 {late > 0.5 ? 2u : 1001n} {fsource} 12u {fsource})
.include column_rig.sp

* pins held low, and steps of at most 1 ns while VDD passes the logic's wake-up
.include ../build/benches/supply_order_pins.sp

* links through bench fuses
x_fuse_t fsource ft blown_t bench_fuse
x_fuse_c fsource fc blown_c bench_fuse

* both shifter latches start in the state given by state
.ic v(xshift_t.lat)={0.3*state} v(xshift_t.latb)={0.3*(1-state)}
.ic v(xshift_c.lat)={0.3*state} v(xshift_c.latb)={0.3*(1-state)}

.save pd pdb blown_t blown_c xshift_t.lat xshift_t.latb xshift_c.lat xshift_c.latb
* trtol=1 so that the step shrinks as the logic and latches wake up with VDD. With trtol=7 a
* 10 ns step across VDD = 0.45 V sent Newton to NaN at sf_cold, and no shorter step recovered.
.options reltol=1e-3 trtol=1
.tran 10n 12u

.control
set wr_singlescale
set wr_vecnames
run
let pd = v(pd)
let pdb = v(pdb)
let blown_t = v(blown_t)
let blown_c = v(blown_c)
* the latch's own state, lat less latb, to check the start against .ic
let lat_t = v(xshift_t.lat) - v(xshift_t.latb)
let lat_c = v(xshift_c.lat) - v(xshift_c.latb)
wrdata waves.txt pd pdb blown_t blown_c lat_t lat_c
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
