yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir [lindex $argv 0]
if {$out_dir eq ""} {
    error "usage: yosys -c scripts/synth_efuse_ctrl.tcl -- OUT_DIR"
}

# read
read_liberty -lib $liberty
read_slang rtl/efuse_ctrl.sv
hierarchy -check -top efuse_ctrl

# generic synthesis
synth -flatten -top efuse_ctrl
opt -purge

# map onto kit cells
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format _
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit

# report and write
tee -o $out_dir/efuse_ctrl.stat stat -liberty $liberty
write_json $out_dir/efuse_ctrl.json
write_verilog -noattr -noexpr -nohex -nodec $out_dir/efuse_ctrl.v
