* limiter_loop: loop gain of the program current limiter at the operating point of a pulse into an intact link

* column 0's true link programmed: guard, limiter, reference, both shifters and the column
v_vdd vdd 0 {vdd}
v_fsource fsource 0 {fsource}
xguard novdd fsource vdd 0 supply_guard
xlimiter fsource vdd 0 ps vpg novdd program_limiter
xref nref fsource 0 ref_leg
x_drive_t pt pin_t vdd 0 sg13g2_buf_2
v_pin_t pin_t 0 {vdd}
xshift_t pt novdd pd_drive vpg vdd 0 level_shifter
xshift_c 0 novdd pdb vpg vdd 0 level_shifter
.include program_feed.sp
r_path_t fsource ft {r_feed}
r_path_c fsource fc {r_feed}
xcol ft fc pd pdb 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 nref dout vdd 0 bl blb ps_0 column
r_source_0 ps_0 ps {r_path_source}

* the other fourteen shifters' high rails (10.8 fF each) and seven columns' program sources
* (132 fF each), with the VPG and PS wires of the array
x_rows_vpg vpg 0 cparasitic C=150f
x_rows_ps ps 0 cparasitic C=920f
x_wire_vpg vpg 0 cparasitic C=100f
x_wire_ps ps 0 cparasitic C=150f

* the shifter's latch set as IN gives it, because the operating point can settle in either state
.nodeset v(xshift_t.latb)=0 v(pd_drive)=2.2

* loop broken at the program gate; a second column's gate loads the shifter as the real one does
l_break pd_drive pd 1g
c_inject inject pd 1
v_inject inject 0 dc 0 ac 1
xload ft_load fc_load pd_drive 0 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 nref dout_load vdd 0 bl_load blb_load 0 column
r_path_load fsource ft_load {r_feed}
r_path_load_c fsource fc_load {r_feed}

* 1 Gohm from every node to VSS in place of the sign-off's 1 Tohm: with 1 Tohm the operating point
* failed at ss_cold and 3.0 V on the extracted column, and 1 Gohm is 3000 times VPG's own resistance
.options rshunt=1e9

.control
op
let ps_mv = v(ps) * 1e3
let vpg_v = v(vpg)
print ps_mv vpg_v
ac dec 40 1k 3g
let loop = -v(pd_drive) / v(pd)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* a failed measure keeps these, and the figures then fail
let ugf = 0
let phase_at_ugf = -180
let dc_gain_db = 0
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=1k
meas ac dc_phase find loop_deg at=1k
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_at_ugf
let dc_phase_deg = dc_phase
print dc_gain_db dc_phase_deg ugf_mhz pm_deg
rusage time
.endc
