# included from the Makefile; every layout script runs in build/layout and writes CELL.mag and CELL.gds there
ifndef LAYOUT_MK
LAYOUT_MK := 1

LAYOUT_LEAVES := fuse_pair bl_load sense_latch
LAYOUT_CELLS := $(LAYOUT_LEAVES) column
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/program_path.sp

# the column reads its leaves' .mag files
build/layout/column.gds: $(LAYOUT_LEAVES:%=build/layout/%.gds)

build/layout:
	mkdir -p $@

# the drawn program path's resistances, for the program bench
build/layout/program_path.sp: build/layout/column.gds scripts/program_path.py scripts/layout_rules.py
	python3 scripts/program_path.py $< column $@

build/layout/%.gds: layout/%.tcl | build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	test -s $@

endif
