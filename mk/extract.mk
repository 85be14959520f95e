# included from the Makefile; the column's extraction with its parallel fingers merged, which the
# array's configuration simulates in place of Magic's netlist
ifndef EXTRACT_MK
EXTRACT_MK := 1

.PHONY: extract

all: extract

extract: build/merged/column.spice

# signoff extract runs the match and writes no netlist where layout and schematic differ
build/extracted/column.spice: build/layout/column.gds build/xschem/column.spice signoff/column.toml
	signoff extract signoff/column.toml column
	test -s $@

build/merged/column.spice: build/extracted/column.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

endif
