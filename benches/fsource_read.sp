* fsource_read: margin and normal reads of one column with FSOURCE left above VSS when RWL rises

.include ../build/benches/fsource_read_pins.sp

v_vdd vdd_source 0 {vdd}
.include column_rig.sp

* bench links of the case under way: 10 kohm on a blown side, 10 mohm where intact_t or intact_c is 1
r_blown_t fsource ft 10k
r_blown_c fsource fc 10k
b_intact_t fsource ft i=100*v(intact_t)*v(fsource, ft)
b_intact_c fsource fc i=100*v(intact_c)*v(fsource, fc)

.param fsource_hold=0.2

.save dout
* trtol=3: with trtol=7 the array's run with FSOURCE held high stopped (Timestep too small) while
* every latch regenerated. The array also needed steps of at most 0.2 ns, which one column does not.
.options reltol=1e-3 trtol=3
.tran 1n {t_end}

.control
set wr_singlescale
set wr_vecnames
run
let dout_0 = v(dout)
wrdata waves.txt dout_0
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc
