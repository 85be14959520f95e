* ctrl_decode: efuse_ctrl kit-cell netlist, decode levels, preset pulse and drive

.include ../build/rtl/efuse_ctrl.spice

* supplies
* the pin drivers have their own supply, so that i(vvdd) is the logic's alone
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vdrv drive_source 0 {vdd}
rdrv drive_source drive 0.5

* pins through kit buffers, 150 ps edges
va_0 a_0_pwl 0 pwl(0 0 16n 0 16.15n {vdd} 44n {vdd} 44.15n 0)
va_1 a_1_pwl 0 pwl(0 0 44n 0 44.15n {vdd})
va_2 a_2_pwl 0 pwl(0 0 16n 0 16.15n {vdd} 44n {vdd} 44.15n 0)
vdin din_pwl 0 pwl(0 0 16n 0 16.15n {vdd} 30n {vdd} 30.15n 0 44n 0 44.15n {vdd})
vpgm pgm_pwl 0 pwl(0 0 46n 0 46.15n {vdd} 54n {vdd} 54.15n 0)
vmargin margin_pwl 0 pwl(0 0 16n 0 16.15n {vdd} 44n {vdd} 44.15n 0)
vrwl rwl_pwl 0 pwl(0 0 5n 0 5.15n {vdd} 14n {vdd} 14.15n 0 19n 0 19.15n {vdd} 28n {vdd} 28.15n 0 33n 0 33.15n {vdd} 42n {vdd} 42.15n 0)
vstrobe strobe_pwl 0 pwl(0 0 11n 0 11.15n {vdd} 13n {vdd} 13.15n 0 25n 0 25.15n {vdd} 27n {vdd} 27.15n 0 39n 0 39.15n {vdd} 41n {vdd} 41.15n 0)
xdrive_a_0 a_0 a_0_pwl drive 0 sg13g2_buf_2
xdrive_a_1 a_1 a_1_pwl drive 0 sg13g2_buf_2
xdrive_a_2 a_2 a_2_pwl drive 0 sg13g2_buf_2
xdrive_din din din_pwl drive 0 sg13g2_buf_2
xdrive_pgm pgm pgm_pwl drive 0 sg13g2_buf_2
xdrive_margin margin margin_pwl drive 0 sg13g2_buf_2
xdrive_rwl rwl rwl_pwl drive 0 sg13g2_buf_2
xdrive_strobe strobe strobe_pwl drive 0 sg13g2_buf_2

* device under test
xdut vdd 0 a_0 a_1 a_2 din pgm margin rwl strobe rwlt rwlc sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6
+ sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4 sbc_5 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5
+ wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3 wbc_4 wbc_5 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4
+ pch_5 pch_6 pch_7 reft_0 reft_1 reft_2 reft_3 reft_4 reft_5 reft_6 reft_7 refc_0 refc_1 refc_2
+ refc_3 refc_4 refc_5 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_5 sae_6 sae_7 pre_0 pre_1
+ pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4 pval_5 pval_6 pval_7
+ pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6 pc_7
+ efuse_ctrl

* loads: row lines carry eight read devices and their wire, REFT and REFC three
* read-device units
xc_rwlt rwlt 0 cparasitic c=350f
xc_rwlc rwlc 0 cparasitic c=350f
xc_sbt_0 sbt_0 0 cparasitic c=30f
xc_sbt_1 sbt_1 0 cparasitic c=30f
xc_sbt_2 sbt_2 0 cparasitic c=30f
xc_sbt_3 sbt_3 0 cparasitic c=30f
xc_sbt_4 sbt_4 0 cparasitic c=30f
xc_sbt_5 sbt_5 0 cparasitic c=30f
xc_sbt_6 sbt_6 0 cparasitic c=30f
xc_sbt_7 sbt_7 0 cparasitic c=30f
xc_sbc_0 sbc_0 0 cparasitic c=30f
xc_sbc_1 sbc_1 0 cparasitic c=30f
xc_sbc_2 sbc_2 0 cparasitic c=30f
xc_sbc_3 sbc_3 0 cparasitic c=30f
xc_sbc_4 sbc_4 0 cparasitic c=30f
xc_sbc_5 sbc_5 0 cparasitic c=30f
xc_sbc_6 sbc_6 0 cparasitic c=30f
xc_sbc_7 sbc_7 0 cparasitic c=30f
xc_wbt_0 wbt_0 0 cparasitic c=30f
xc_wbt_1 wbt_1 0 cparasitic c=30f
xc_wbt_2 wbt_2 0 cparasitic c=30f
xc_wbt_3 wbt_3 0 cparasitic c=30f
xc_wbt_4 wbt_4 0 cparasitic c=30f
xc_wbt_5 wbt_5 0 cparasitic c=30f
xc_wbt_6 wbt_6 0 cparasitic c=30f
xc_wbt_7 wbt_7 0 cparasitic c=30f
xc_wbc_0 wbc_0 0 cparasitic c=30f
xc_wbc_1 wbc_1 0 cparasitic c=30f
xc_wbc_2 wbc_2 0 cparasitic c=30f
xc_wbc_3 wbc_3 0 cparasitic c=30f
xc_wbc_4 wbc_4 0 cparasitic c=30f
xc_wbc_5 wbc_5 0 cparasitic c=30f
xc_wbc_6 wbc_6 0 cparasitic c=30f
xc_wbc_7 wbc_7 0 cparasitic c=30f
xc_pch_0 pch_0 0 cparasitic c=30f
xc_pch_1 pch_1 0 cparasitic c=30f
xc_pch_2 pch_2 0 cparasitic c=30f
xc_pch_3 pch_3 0 cparasitic c=30f
xc_pch_4 pch_4 0 cparasitic c=30f
xc_pch_5 pch_5 0 cparasitic c=30f
xc_pch_6 pch_6 0 cparasitic c=30f
xc_pch_7 pch_7 0 cparasitic c=30f
xc_reft_0 reft_0 0 cparasitic c=90f
xc_reft_1 reft_1 0 cparasitic c=90f
xc_reft_2 reft_2 0 cparasitic c=90f
xc_reft_3 reft_3 0 cparasitic c=90f
xc_reft_4 reft_4 0 cparasitic c=90f
xc_reft_5 reft_5 0 cparasitic c=90f
xc_reft_6 reft_6 0 cparasitic c=90f
xc_reft_7 reft_7 0 cparasitic c=90f
xc_refc_0 refc_0 0 cparasitic c=90f
xc_refc_1 refc_1 0 cparasitic c=90f
xc_refc_2 refc_2 0 cparasitic c=90f
xc_refc_3 refc_3 0 cparasitic c=90f
xc_refc_4 refc_4 0 cparasitic c=90f
xc_refc_5 refc_5 0 cparasitic c=90f
xc_refc_6 refc_6 0 cparasitic c=90f
xc_refc_7 refc_7 0 cparasitic c=90f
xc_sae_0 sae_0 0 cparasitic c=30f
xc_sae_1 sae_1 0 cparasitic c=30f
xc_sae_2 sae_2 0 cparasitic c=30f
xc_sae_3 sae_3 0 cparasitic c=30f
xc_sae_4 sae_4 0 cparasitic c=30f
xc_sae_5 sae_5 0 cparasitic c=30f
xc_sae_6 sae_6 0 cparasitic c=30f
xc_sae_7 sae_7 0 cparasitic c=30f
xc_pre_0 pre_0 0 cparasitic c=30f
xc_pre_1 pre_1 0 cparasitic c=30f
xc_pre_2 pre_2 0 cparasitic c=30f
xc_pre_3 pre_3 0 cparasitic c=30f
xc_pre_4 pre_4 0 cparasitic c=30f
xc_pre_5 pre_5 0 cparasitic c=30f
xc_pre_6 pre_6 0 cparasitic c=30f
xc_pre_7 pre_7 0 cparasitic c=30f
xc_pval_0 pval_0 0 cparasitic c=30f
xc_pval_1 pval_1 0 cparasitic c=30f
xc_pval_2 pval_2 0 cparasitic c=30f
xc_pval_3 pval_3 0 cparasitic c=30f
xc_pval_4 pval_4 0 cparasitic c=30f
xc_pval_5 pval_5 0 cparasitic c=30f
xc_pval_6 pval_6 0 cparasitic c=30f
xc_pval_7 pval_7 0 cparasitic c=30f
xc_pt_0 pt_0 0 cparasitic c=30f
xc_pt_1 pt_1 0 cparasitic c=30f
xc_pt_2 pt_2 0 cparasitic c=30f
xc_pt_3 pt_3 0 cparasitic c=30f
xc_pt_4 pt_4 0 cparasitic c=30f
xc_pt_5 pt_5 0 cparasitic c=30f
xc_pt_6 pt_6 0 cparasitic c=30f
xc_pt_7 pt_7 0 cparasitic c=30f
xc_pc_0 pc_0 0 cparasitic c=30f
xc_pc_1 pc_1 0 cparasitic c=30f
xc_pc_2 pc_2 0 cparasitic c=30f
xc_pc_3 pc_3 0 cparasitic c=30f
xc_pc_4 pc_4 0 cparasitic c=30f
xc_pc_5 pc_5 0 cparasitic c=30f
xc_pc_6 pc_6 0 cparasitic c=30f
xc_pc_7 pc_7 0 cparasitic c=30f

.save v(vdd) v(rwl) v(strobe) v(rwlt) v(rwlc) v(sbt_0) v(sbt_1) v(sbt_2) v(sbt_3) v(sbt_4)
+ v(sbt_5) v(sbt_6) v(sbt_7) v(sbc_0) v(sbc_1) v(sbc_2) v(sbc_3) v(sbc_4) v(sbc_5) v(sbc_6)
+ v(sbc_7) v(wbt_0) v(wbt_1) v(wbt_2) v(wbt_3) v(wbt_4) v(wbt_5) v(wbt_6) v(wbt_7) v(wbc_0)
+ v(wbc_1) v(wbc_2) v(wbc_3) v(wbc_4) v(wbc_5) v(wbc_6) v(wbc_7) v(pch_0) v(pch_1) v(pch_2)
+ v(pch_3) v(pch_4) v(pch_5) v(pch_6) v(pch_7) v(reft_0) v(reft_1) v(reft_2) v(reft_3) v(reft_4)
+ v(reft_5) v(reft_6) v(reft_7) v(refc_0) v(refc_1) v(refc_2) v(refc_3) v(refc_4) v(refc_5)
+ v(refc_6) v(refc_7) v(sae_0) v(sae_1) v(sae_2) v(sae_3) v(sae_4) v(sae_5) v(sae_6) v(sae_7)
+ v(pre_0) v(pre_1) v(pre_2) v(pre_3) v(pre_4) v(pre_5) v(pre_6) v(pre_7) v(pval_0) v(pval_1)
+ v(pval_2) v(pval_3) v(pval_4) v(pval_5) v(pval_6) v(pval_7) v(pt_0) v(pt_1) v(pt_2) v(pt_3)
+ v(pt_4) v(pt_5) v(pt_6) v(pt_7) v(pc_0) v(pc_1) v(pc_2) v(pc_3) v(pc_4) v(pc_5) v(pc_6)
+ v(pc_7) i(vvdd)

.control
set num_threads=1
tran 50p 60n

* timing, with failed measures left at 999
meas tran supply_level find v(vdd) at=4n
let high = 0.8*supply_level
let low = 0.2*supply_level
let half = 0.5*supply_level

let pre_width = 999n
meas tran pre_width trig v(pre_0) val=$&half rise=1 targ v(pre_0) val=$&half fall=1
let pre_width_ns = pre_width/1n
print pre_width_ns
let pre_width = 999n
meas tran pre_width trig v(pre_5) val=$&half rise=2 targ v(pre_5) val=$&half fall=2
let pre_width_ns = pre_width/1n
print pre_width_ns

let t_rwlt = 999n
meas tran t_rwlt trig v(rwl) val=$&half rise=1 targ v(rwlt) val=$&half rise=1
let t_rwlt_ns = t_rwlt/1n
print t_rwlt_ns
let rwlt_edge = 999n
meas tran rwlt_edge trig v(rwlt) val=$&low rise=1 targ v(rwlt) val=$&high rise=1
let rwlt_rise_ns = rwlt_edge/1n
print rwlt_rise_ns

let t_sae = 999n
meas tran t_sae trig v(strobe) val=$&half rise=1 targ v(sae_0) val=$&half rise=1
let t_sae_ns = t_sae/1n
print t_sae_ns
let sae_edge = 999n
meas tran sae_edge trig v(sae_0) val=$&low rise=1 targ v(sae_0) val=$&high rise=1
let sae_rise_ps = sae_edge/1p
print sae_rise_ps
let sae_edge = 999n
meas tran sae_edge trig v(sae_0) val=$&high fall=1 targ v(sae_0) val=$&low fall=1
let sae_fall_ps = sae_edge/1p
print sae_fall_ps

* idle supply current after the program pulse
let i_idle = 1
meas tran i_idle avg i(vvdd) from=57n to=60n
let i_vdd_ua = abs(i_idle)/1u
print i_vdd_ua

let timing_failed = (pre_width_ns gt 900) | (t_rwlt_ns gt 900) | (t_sae_ns gt 900)
set timing_failed = "$&timing_failed"

* levels on a 50 ps grid, so that index = time / 50 ps
* linearize starts a new plot, so the thresholds are taken again there
linearize
let high = 0.8*v(vdd)[80]
let low = 0.2*v(vdd)[80]
let errors = $timing_failed

* idle
set high_nodes = ( sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4
+ sbc_5 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3
+ wbc_4 wbc_5 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_5 pch_6 pch_7 )
set low_nodes = ( rwlt rwlc reft_0 reft_1 reft_2 reft_3 reft_4 reft_5 reft_6 reft_7 refc_0
+ refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_5 sae_6
+ sae_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4
+ pval_5 pval_6 pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5
+ pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[80] lt high
    let errors = errors + 1
    echo wrong level: $node low at 4 ns
  end
end
foreach node $low_nodes
  if v($node)[80] gt low
    let errors = errors + 1
    echo wrong level: $node high at 4 ns
  end
end

* normal read
set high_nodes = ( rwlt rwlc wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2
+ wbc_3 wbc_4 wbc_5 wbc_6 wbc_7 )
set low_nodes = ( sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4
+ sbc_5 sbc_6 sbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_5 pch_6 pch_7 reft_0 reft_1 reft_2 reft_3
+ reft_4 reft_5 reft_6 reft_7 refc_0 refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 sae_0
+ sae_1 sae_2 sae_3 sae_4 sae_5 sae_6 sae_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7
+ pval_0 pval_1 pval_2 pval_3 pval_4 pval_5 pval_6 pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6
+ pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[180] lt high
    let errors = errors + 1
    echo wrong level: $node low at 9 ns
  end
end
foreach node $low_nodes
  if v($node)[180] gt low
    let errors = errors + 1
    echo wrong level: $node high at 9 ns
  end
end

* normal read, strobe
set high_nodes = ( rwlt rwlc wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2
+ wbc_3 wbc_4 wbc_5 wbc_6 wbc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_5 sae_6 sae_7 )
set low_nodes = ( sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4
+ sbc_5 sbc_6 sbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_5 pch_6 pch_7 reft_0 reft_1 reft_2 reft_3
+ reft_4 reft_5 reft_6 reft_7 refc_0 refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 pre_0
+ pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4 pval_5 pval_6
+ pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[240] lt high
    let errors = errors + 1
    echo wrong level: $node low at 12 ns
  end
end
foreach node $low_nodes
  if v($node)[240] gt low
    let errors = errors + 1
    echo wrong level: $node high at 12 ns
  end
end

* margin read 5, din 1
set high_nodes = ( rwlt sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3
+ sbc_4 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3 wbc_4
+ wbc_5 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_6 pch_7 refc_5 )
set low_nodes = ( rwlc sbc_5 wbt_5 pch_5 reft_0 reft_1 reft_2 reft_3 reft_4 reft_5 reft_6 reft_7
+ refc_0 refc_1 refc_2 refc_3 refc_4 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_5 sae_6
+ sae_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4
+ pval_5 pval_6 pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5
+ pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[460] lt high
    let errors = errors + 1
    echo wrong level: $node low at 23 ns
  end
end
foreach node $low_nodes
  if v($node)[460] gt low
    let errors = errors + 1
    echo wrong level: $node high at 23 ns
  end
end

* margin read 5, din 1, strobe
set high_nodes = ( rwlt sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3
+ sbc_4 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3 wbc_4
+ wbc_5 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_6 pch_7 refc_5 sae_5 )
set low_nodes = ( rwlc sbc_5 wbt_5 pch_5 reft_0 reft_1 reft_2 reft_3 reft_4 reft_5 reft_6 reft_7
+ refc_0 refc_1 refc_2 refc_3 refc_4 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_6 sae_7
+ pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4 pval_5
+ pval_6 pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[520] lt high
    let errors = errors + 1
    echo wrong level: $node low at 26 ns
  end
end
foreach node $low_nodes
  if v($node)[520] gt low
    let errors = errors + 1
    echo wrong level: $node high at 26 ns
  end
end

* margin read 5, din 0
set high_nodes = ( rwlc sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4
+ sbc_5 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3
+ wbc_4 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_6 pch_7 reft_5 pval_5 )
set low_nodes = ( rwlt sbt_5 wbc_5 pch_5 reft_0 reft_1 reft_2 reft_3 reft_4 reft_6 reft_7 refc_0
+ refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_5 sae_6
+ sae_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4
+ pval_6 pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[740] lt high
    let errors = errors + 1
    echo wrong level: $node low at 37 ns
  end
end
foreach node $low_nodes
  if v($node)[740] gt low
    let errors = errors + 1
    echo wrong level: $node high at 37 ns
  end
end

* margin read 5, din 0, strobe
set high_nodes = ( rwlc sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4
+ sbc_5 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3
+ wbc_4 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_6 pch_7 reft_5 sae_5 pval_5 )
set low_nodes = ( rwlt sbt_5 wbc_5 pch_5 reft_0 reft_1 reft_2 reft_3 reft_4 reft_6 reft_7 refc_0
+ refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_6 sae_7
+ pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4 pval_6
+ pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[800] lt high
    let errors = errors + 1
    echo wrong level: $node low at 40 ns
  end
end
foreach node $low_nodes
  if v($node)[800] gt low
    let errors = errors + 1
    echo wrong level: $node high at 40 ns
  end
end

* program 2, din 1
set high_nodes = ( sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4
+ sbc_5 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3
+ wbc_4 wbc_5 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_5 pch_6 pch_7 pt_2 )
set low_nodes = ( rwlt rwlc reft_0 reft_1 reft_2 reft_3 reft_4 reft_5 reft_6 reft_7 refc_0
+ refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_5 sae_6
+ sae_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4
+ pval_5 pval_6 pval_7 pt_0 pt_1 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5 pc_6
+ pc_7 )
foreach node $high_nodes
  if v($node)[1000] lt high
    let errors = errors + 1
    echo wrong level: $node low at 50 ns
  end
end
foreach node $low_nodes
  if v($node)[1000] gt low
    let errors = errors + 1
    echo wrong level: $node high at 50 ns
  end
end

* idle after program
set high_nodes = ( sbt_0 sbt_1 sbt_2 sbt_3 sbt_4 sbt_5 sbt_6 sbt_7 sbc_0 sbc_1 sbc_2 sbc_3 sbc_4
+ sbc_5 sbc_6 sbc_7 wbt_0 wbt_1 wbt_2 wbt_3 wbt_4 wbt_5 wbt_6 wbt_7 wbc_0 wbc_1 wbc_2 wbc_3
+ wbc_4 wbc_5 wbc_6 wbc_7 pch_0 pch_1 pch_2 pch_3 pch_4 pch_5 pch_6 pch_7 )
set low_nodes = ( rwlt rwlc reft_0 reft_1 reft_2 reft_3 reft_4 reft_5 reft_6 reft_7 refc_0
+ refc_1 refc_2 refc_3 refc_4 refc_5 refc_6 refc_7 sae_0 sae_1 sae_2 sae_3 sae_4 sae_5 sae_6
+ sae_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 pval_0 pval_1 pval_2 pval_3 pval_4
+ pval_5 pval_6 pval_7 pt_0 pt_1 pt_2 pt_3 pt_4 pt_5 pt_6 pt_7 pc_0 pc_1 pc_2 pc_3 pc_4 pc_5
+ pc_6 pc_7 )
foreach node $high_nodes
  if v($node)[1160] lt high
    let errors = errors + 1
    echo wrong level: $node low at 58 ns
  end
end
foreach node $low_nodes
  if v($node)[1160] gt low
    let errors = errors + 1
    echo wrong level: $node high at 58 ns
  end
end

* preset pulses on the columns read, none elsewhere
* normal read
set high_nodes = ( pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 )
foreach node $high_nodes
  if vecmax(v($node)[100,160]) lt high
    let errors = errors + 1
    echo missing pulse: $node in the normal read
  end
end
* margin read 5, din 1
set high_nodes = ( pre_5 )
foreach node $high_nodes
  if vecmax(v($node)[380,440]) lt high
    let errors = errors + 1
    echo missing pulse: $node in the margin read 5, din 1
  end
end
set low_nodes = ( pre_0 pre_1 pre_2 pre_3 pre_4 pre_6 pre_7 )
foreach node $low_nodes
  if vecmax(v($node)[380,440]) gt low
    let errors = errors + 1
    echo spurious pulse: $node in the margin read 5, din 1
  end
end
* margin read 5, din 0
set high_nodes = ( pre_5 )
foreach node $high_nodes
  if vecmax(v($node)[660,720]) lt high
    let errors = errors + 1
    echo missing pulse: $node in the margin read 5, din 0
  end
end
set low_nodes = ( pre_0 pre_1 pre_2 pre_3 pre_4 pre_6 pre_7 )
foreach node $low_nodes
  if vecmax(v($node)[660,720]) gt low
    let errors = errors + 1
    echo spurious pulse: $node in the margin read 5, din 0
  end
end
* program
set low_nodes = ( pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 )
foreach node $low_nodes
  if vecmax(v($node)[880,1120]) gt low
    let errors = errors + 1
    echo spurious pulse: $node in the program
  end
end

if $timing_failed
  echo a timing measure failed
end
print errors
* the CPU time of the analyses, for the record of bench CPU times
rusage time
.endc

.end
