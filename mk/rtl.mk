# included from the Makefile, and also usable as make -f Makefile -f mk/rtl.mk
ifndef RTL_MK
RTL_MK := 1

RTL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: rtl

rtl: build/rtl/efuse_ctrl.spice

build/rtl:
	mkdir -p $@

# abc hangs without a usable TERM and a short TMPDIR
build/rtl/efuse_ctrl.json build/rtl/efuse_ctrl.v &: rtl/efuse_ctrl.sv scripts/synth_efuse_ctrl.tcl | build/rtl
	TERM=xterm TMPDIR=/tmp yosys -q -l build/rtl/efuse_ctrl.yosys.log -c scripts/synth_efuse_ctrl.tcl -- build/rtl

build/rtl/efuse_ctrl.spice: build/rtl/efuse_ctrl.json scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py --cells $(RTL_CELLS) $< $@

endif
