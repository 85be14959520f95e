* supply_order: FSOURCE up 10 us before VDD, and VDD removed under FSOURCE, with bench fuses on every link

.include fuse_model.sp

* supplies: late = 0 raises FSOURCE 10 us before VDD, late = 1 removes VDD under FSOURCE
.param late=0 state=0
v_vdd vdd_source 0 pwl(0 {late*vdd} 1u {late*vdd} 2u {late*vdd} 4u {late*vdd} 5u 0 10u 0 11u {(1-late)*vdd} 12u {(1-late)*vdd})
v_fsource_set fsource_set 0 pwl(0 0 1u {(1-late)*fsource} 2u {fsource} 12u {fsource})
.include array_rig.sp

* pins held low, and steps of at most 1 ns while VDD passes the logic's wake-up
.include ../build/benches/supply_order_pins.sp

* links through bench fuses
x_fuse_t0 fsource ft_0 blown_t0 bench_fuse
x_fuse_t1 fsource ft_1 blown_t1 bench_fuse
x_fuse_t2 fsource ft_2 blown_t2 bench_fuse
x_fuse_t3 fsource ft_3 blown_t3 bench_fuse
x_fuse_t4 fsource ft_4 blown_t4 bench_fuse
x_fuse_t5 fsource ft_5 blown_t5 bench_fuse
x_fuse_t6 fsource ft_6 blown_t6 bench_fuse
x_fuse_t7 fsource ft_7 blown_t7 bench_fuse
x_fuse_c0 fsource fc_0 blown_c0 bench_fuse
x_fuse_c1 fsource fc_1 blown_c1 bench_fuse
x_fuse_c2 fsource fc_2 blown_c2 bench_fuse
x_fuse_c3 fsource fc_3 blown_c3 bench_fuse
x_fuse_c4 fsource fc_4 blown_c4 bench_fuse
x_fuse_c5 fsource fc_5 blown_c5 bench_fuse
x_fuse_c6 fsource fc_6 blown_c6 bench_fuse
x_fuse_c7 fsource fc_7 blown_c7 bench_fuse

* every shifter latch starts in the state given by state
.ic v(xdut.xshift_t0.lat)={0.3*state} v(xdut.xshift_t0.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c0.lat)={0.3*state} v(xdut.xshift_c0.latb)={0.3*(1-state)}
.ic v(xdut.xshift_t1.lat)={0.3*state} v(xdut.xshift_t1.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c1.lat)={0.3*state} v(xdut.xshift_c1.latb)={0.3*(1-state)}
.ic v(xdut.xshift_t2.lat)={0.3*state} v(xdut.xshift_t2.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c2.lat)={0.3*state} v(xdut.xshift_c2.latb)={0.3*(1-state)}
.ic v(xdut.xshift_t3.lat)={0.3*state} v(xdut.xshift_t3.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c3.lat)={0.3*state} v(xdut.xshift_c3.latb)={0.3*(1-state)}
.ic v(xdut.xshift_t4.lat)={0.3*state} v(xdut.xshift_t4.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c4.lat)={0.3*state} v(xdut.xshift_c4.latb)={0.3*(1-state)}
.ic v(xdut.xshift_t5.lat)={0.3*state} v(xdut.xshift_t5.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c5.lat)={0.3*state} v(xdut.xshift_c5.latb)={0.3*(1-state)}
.ic v(xdut.xshift_t6.lat)={0.3*state} v(xdut.xshift_t6.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c6.lat)={0.3*state} v(xdut.xshift_c6.latb)={0.3*(1-state)}
.ic v(xdut.xshift_t7.lat)={0.3*state} v(xdut.xshift_t7.latb)={0.3*(1-state)}
.ic v(xdut.xshift_c7.lat)={0.3*state} v(xdut.xshift_c7.latb)={0.3*(1-state)}

.save xdut.pd_0 xdut.pd_1 xdut.pd_2 xdut.pd_3 xdut.pd_4 xdut.pd_5 xdut.pd_6 xdut.pd_7 xdut.pdb_0 xdut.pdb_1 xdut.pdb_2 xdut.pdb_3 xdut.pdb_4 xdut.pdb_5 xdut.pdb_6 xdut.pdb_7 blown_t0 blown_t1 blown_t2 blown_t3 blown_t4 blown_t5 blown_t6 blown_t7 blown_c0 blown_c1 blown_c2 blown_c3 blown_c4 blown_c5 blown_c6 blown_c7 xdut.xshift_t0.lat xdut.xshift_t0.latb xdut.xshift_c0.lat xdut.xshift_c0.latb xdut.xshift_t1.lat xdut.xshift_t1.latb xdut.xshift_c1.lat xdut.xshift_c1.latb xdut.xshift_t2.lat xdut.xshift_t2.latb xdut.xshift_c2.lat xdut.xshift_c2.latb xdut.xshift_t3.lat xdut.xshift_t3.latb xdut.xshift_c3.lat xdut.xshift_c3.latb xdut.xshift_t4.lat xdut.xshift_t4.latb xdut.xshift_c4.lat xdut.xshift_c4.latb xdut.xshift_t5.lat xdut.xshift_t5.latb xdut.xshift_c5.lat xdut.xshift_c5.latb xdut.xshift_t6.lat xdut.xshift_t6.latb xdut.xshift_c6.lat xdut.xshift_c6.latb xdut.xshift_t7.lat xdut.xshift_t7.latb xdut.xshift_c7.lat xdut.xshift_c7.latb
* trtol=1 so that the step shrinks as the logic and latches wake up with VDD. With trtol=7 a
* 10 ns step across VDD = 0.45 V sent Newton to NaN at sf_cold, and no shorter step recovered.
.options reltol=1e-3 trtol=1
.tran 10n 12u

.control
set wr_singlescale
set wr_vecnames
run
let pd_0 = v(xdut.pd_0)
let pd_1 = v(xdut.pd_1)
let pd_2 = v(xdut.pd_2)
let pd_3 = v(xdut.pd_3)
let pd_4 = v(xdut.pd_4)
let pd_5 = v(xdut.pd_5)
let pd_6 = v(xdut.pd_6)
let pd_7 = v(xdut.pd_7)
let pdb_0 = v(xdut.pdb_0)
let pdb_1 = v(xdut.pdb_1)
let pdb_2 = v(xdut.pdb_2)
let pdb_3 = v(xdut.pdb_3)
let pdb_4 = v(xdut.pdb_4)
let pdb_5 = v(xdut.pdb_5)
let pdb_6 = v(xdut.pdb_6)
let pdb_7 = v(xdut.pdb_7)
let blown_t0 = v(blown_t0)
let blown_t1 = v(blown_t1)
let blown_t2 = v(blown_t2)
let blown_t3 = v(blown_t3)
let blown_t4 = v(blown_t4)
let blown_t5 = v(blown_t5)
let blown_t6 = v(blown_t6)
let blown_t7 = v(blown_t7)
let blown_c0 = v(blown_c0)
let blown_c1 = v(blown_c1)
let blown_c2 = v(blown_c2)
let blown_c3 = v(blown_c3)
let blown_c4 = v(blown_c4)
let blown_c5 = v(blown_c5)
let blown_c6 = v(blown_c6)
let blown_c7 = v(blown_c7)
* the latch's own state, lat less latb, to check the start against .ic
let lat_t0 = v(xdut.xshift_t0.lat) - v(xdut.xshift_t0.latb)
let lat_c0 = v(xdut.xshift_c0.lat) - v(xdut.xshift_c0.latb)
let lat_t1 = v(xdut.xshift_t1.lat) - v(xdut.xshift_t1.latb)
let lat_c1 = v(xdut.xshift_c1.lat) - v(xdut.xshift_c1.latb)
let lat_t2 = v(xdut.xshift_t2.lat) - v(xdut.xshift_t2.latb)
let lat_c2 = v(xdut.xshift_c2.lat) - v(xdut.xshift_c2.latb)
let lat_t3 = v(xdut.xshift_t3.lat) - v(xdut.xshift_t3.latb)
let lat_c3 = v(xdut.xshift_c3.lat) - v(xdut.xshift_c3.latb)
let lat_t4 = v(xdut.xshift_t4.lat) - v(xdut.xshift_t4.latb)
let lat_c4 = v(xdut.xshift_c4.lat) - v(xdut.xshift_c4.latb)
let lat_t5 = v(xdut.xshift_t5.lat) - v(xdut.xshift_t5.latb)
let lat_c5 = v(xdut.xshift_c5.lat) - v(xdut.xshift_c5.latb)
let lat_t6 = v(xdut.xshift_t6.lat) - v(xdut.xshift_t6.latb)
let lat_c6 = v(xdut.xshift_c6.lat) - v(xdut.xshift_c6.latb)
let lat_t7 = v(xdut.xshift_t7.lat) - v(xdut.xshift_t7.latb)
let lat_c7 = v(xdut.xshift_c7.lat) - v(xdut.xshift_c7.latb)
wrdata waves.txt pd_0 pd_1 pd_2 pd_3 pd_4 pd_5 pd_6 pd_7 pdb_0 pdb_1 pdb_2 pdb_3 pdb_4 pdb_5 pdb_6 pdb_7 blown_t0 blown_t1 blown_t2 blown_t3 blown_t4 blown_t5 blown_t6 blown_t7 blown_c0 blown_c1 blown_c2 blown_c3 blown_c4 blown_c5 blown_c6 blown_c7 lat_t0 lat_c0 lat_t1 lat_c1 lat_t2 lat_c2 lat_t3 lat_c3 lat_t4 lat_c4 lat_t5 lat_c5 lat_t6 lat_c6 lat_t7 lat_c7
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
