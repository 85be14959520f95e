SHELL := /bin/bash
export TMPDIR := /tmp
export PDK := ihp-sg13g2

LEAVES := fuse_pair bl_load sense_latch level_shifter supply_guard ref_leg program_limiter
BLOCKS := $(LEAVES) column

XSCHEM := xschem -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists symbols benches test read signoff cpu-time plots crossings spread clean

all: netlists rtl benches layout

include mk/rtl.mk
include mk/layout.mk
include mk/extract.mk

BENCH_PINS := blank_screen patterns read_normal read_current program fsource_read supply_order

benches: $(BENCH_PINS:%=build/benches/%_pins.sp)

build/benches/%_pins.sp: benches/timeline.py
	python3 benches/timeline.py $* build/benches

netlists: $(BLOCKS:%=build/xschem/%.spice)

symbols: $(BLOCKS:%=xschem/%.sym)

build/xschem $(HOME)/.xschem:
	mkdir -p $@

# make_symbol writes the symbol beside its schematic
xschem/%.sym: xschem/%.sch | $(HOME)/.xschem
	$(XSCHEM) --command 'make_symbol [file normalize $<]' $<
	test -s $@

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -o build/xschem -N $*.spice $<
	test -s $@

build/xschem/column.spice: $(LEAVES:%=xschem/%.sym) $(LEAVES:%=xschem/%.sch)

test: all
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet pytest
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 -m pytest -q tests

read: all
	signoff sim signoff/ditfusetrim.toml read_normal --corner tt
	cat build/signoff/ditfusetrim.sim.read_normal/spec/table.md

signoff: all
	signoff run signoff/ditfusetrim.toml

# the record of bench CPU times, from the logs of the last whole sign-off run and, in TIME_REPORT,
# what /usr/bin/time -v wrote for the whole .ci/run
cpu-time:
	python3 scripts/cpu_time.py build/signoff/ditfusetrim "$(RUN)" doc/cpu_time.rst $(TIME_REPORT)

# the datasheet's plots and table of characteristics, from the last whole sign-off run
plots:
	python3 scripts/plot_datasheet.py build/signoff/ditfusetrim "$(RUN)" doc
	python3 scripts/characteristics.py build/signoff/ditfusetrim/spec/table.md "$(RUN)" doc/characteristics.rst

# the column's drawing for the datasheet
doc/column_layout.png: build/layout/column.gds scripts/plot_layout.py
	python3 scripts/plot_layout.py $< column $@

# records outside CI: the corner crossings and the spread over mismatch; JOBS sets the parallel runs
JOBS ?= 4

crossings: all
	signoff run signoff/records/crossings.toml -j $(JOBS); cat build/signoff/crossings/spec/table.md

spread: all
	signoff run signoff/records/spread_threshold.toml -j $(JOBS); \
	signoff run signoff/records/spread_offset.toml -j $(JOBS); \
	python3 scripts/spread_record.py build/signoff/spread_threshold build/signoff/spread_offset "$(RUN)" doc/margin_spread.rst

clean:
	rm -rf build xschem/*.sym
