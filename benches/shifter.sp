* shifter

* one guard, two shifters and the fuse pair that they drive
.subckt rig vsupply fsupply pgmt pgmc
rvdd vsupply vdd 10
rfs fsupply fs 1
xbt int pgmt vdd 0 sg13g2_buf_2
xbc inc pgmc vdd 0 sg13g2_buf_2
xg novdd fs vdd 0 supply_guard
vst fs fst 0
vsc fs fsc 0
xst int novdd pd fst vdd 0 level_shifter
xsc inc novdd pdb fsc vdd 0 level_shifter
vft fs ft 0
vfc fs fc 0
xf ft fc pd pdb 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 dout vdd 0 0 0 0 column
* clamp gates of the fourteen shifters left out
xcn novdd 0 cparasitic C=100f
.ends

* timing, true IN high from 20 to 80 ns
vdd1 vsup1 0 {vdd}
vfs1 fsup1 0 {fsource}
vpt1 pgmt1 0 pwl(0 0 20n 0 20.15n {vdd} 80n {vdd} 80.15n 0)
vpc1 pgmc1 0 0
xr1 vsup1 fsup1 pgmt1 pgmc1 rig

* FSOURCE ramp with VDD missing, latches preset both ways
vdd2 vsup2 0 0
vfs2 fsup2 0 pwl(0 0 100n 0 1.1u {fsource})
xr2 vsup2 fsup2 0 0 rig
vdd3 vsup3 0 0
vfs3 fsup3 0 pwl(0 0 100n 0 1.1u {fsource})
xr3 vsup3 fsup3 0 0 rig

* the latch has no state at FSOURCE = 0, so the preset is a 0.4 V imbalance
* with LATB low, the state that would drive PD high
.ic v(xr2.xst.latb)=0 v(xr2.xst.lat)=0.4 v(xr2.xsc.latb)=0 v(xr2.xsc.lat)=0.4
.ic v(xr3.xst.latb)=0.4 v(xr3.xst.lat)=0 v(xr3.xsc.latb)=0.4 v(xr3.xsc.lat)=0

* VDD removed under FSOURCE, IN low
vdd4 vsup4 0 pwl(0 {vdd} 200n {vdd} 1.2u 0)
vfs4 fsup4 0 {fsource}
xr4 vsup4 fsup4 0 0 rig

* FSOURCE falls before IN
vdd5 vsup5 0 {vdd}
vfs5 fsup5 0 pwl(0 {fsource} 300n {fsource} 400n 0)
vpt5 pgmt5 0 pwl(0 0 100n 0 100.15n {vdd} 500n {vdd} 500.15n 0)
xr5 vsup5 fsup5 pgmt5 0 rig

.save v(xr1.int) v(xr1.pd) v(xr1.pdb) v(xr1.fs) v(xr1.novdd) i(v.xr1.vft) i(v.xr1.vst) i(v.xr1.vsc)
.save v(xr2.pd) v(xr2.pdb) v(xr3.pd) v(xr3.pdb) v(xr4.pd) v(xr4.pdb) v(xr5.pd)
.save i(vfs2) i(vfs3) i(vfs4)

.control
tran 0.5n 1.6u

* timing
let half = 0.5 * vecmax(v(xr1.int))
let high = v(xr1.pd) - v(xr1.fs) + 0.1
* a failed measure keeps these, and the figure then fails
let t_in_rise = -1
let t_in_fall = -1
let t_out_rise = 1
let t_out_fall = 1
meas tran t_in_rise when v(xr1.int)=half rise=1
meas tran t_in_fall when v(xr1.int)=half fall=1
meas tran t_out_rise when high=0 rise=1
meas tran t_out_fall when v(xr1.pd)=0.1 fall=1
let t_rise_ns = (t_out_rise - t_in_rise) * 1e9
let t_fall_ns = (t_out_fall - t_in_fall) * 1e9

let i_link = 0
meas tran i_link avg i(v.xr1.vft) from=60n to=78n
let i_link_ma = abs(i_link) * 1e3

let pd_other_max_v = vecmax(v(xr1.pdb))

* static draw and guard level
let i_low = 1
let i_high = 1
let i_other = 1
let novdd = 1
meas tran i_low find i(v.xr1.vst) at=15n
meas tran i_high find i(v.xr1.vst) at=78n
meas tran i_other find i(v.xr1.vsc) at=78n
meas tran novdd find v(xr1.novdd) at=15n
let i_shifter = 0.5 * (abs(i_low) + abs(i_high) + abs(abs(i_low) - abs(i_high)))
let i_shifter = 0.5 * (i_shifter + abs(i_other) + abs(i_shifter - abs(i_other)))
let i_shifter_na = i_shifter * 1e9
let novdd_v = novdd

* supply order, largest OUT at each time point
let worst = v(xr2.pd)
let worst = 0.5 * (worst + v(xr2.pdb) + abs(worst - v(xr2.pdb)))
let worst = 0.5 * (worst + v(xr3.pd) + abs(worst - v(xr3.pd)))
let worst = 0.5 * (worst + v(xr3.pdb) + abs(worst - v(xr3.pdb)))
let worst = 0.5 * (worst + v(xr4.pd) + abs(worst - v(xr4.pd)))
let worst = 0.5 * (worst + v(xr4.pdb) + abs(worst - v(xr4.pdb)))
let pd_max_v = vecmax(worst)

let last = length(time) - 1
let i_end = abs(i(vfs2)[last])
let i_end = 0.5 * (i_end + abs(i(vfs3)[last]) + abs(i_end - abs(i(vfs3)[last])))
let i_end = 0.5 * (i_end + abs(i(vfs4)[last]) + abs(i_end - abs(i(vfs4)[last])))
let i_fsource_ua = i_end * 1e6

* gate left after FSOURCE fell first
let pd_released_v = 1
meas tran pd_released_v max v(xr5.pd) from=600n to=1.6u

print t_rise_ns t_fall_ns i_link_ma pd_other_max_v i_shifter_na novdd_v pd_max_v i_fsource_ua pd_released_v
rusage time
.endc
