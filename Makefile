PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/column.toml
CORNER ?= tt
HARNESS := build/rtl/col_cal_harness.vvp

.PHONY: all setup rtl layout pictures extract tables sizes read test signoff sim mismatch crossings flow clean

all: rtl

# python packages the measurements, tests and plots import
setup:
	@$(PYTHON) -c "import numpy, matplotlib, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib pytest gdstk

# col_cal with its bench-side timing harness, for ngspice's d_cosim
rtl: $(HARNESS)

$(HARNESS): rtl/col_cal.sv benches/col_cal_harness.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the drawn cds stage, and the extracted netlists that the column's benches simulate
layout: setup
	$(PYTHON) layout/cds_stage.py build/gds

# the layout pictures in doc/, drawn by KLayout from the built GDS
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
pictures: layout
	for cell in ota cds; do $(PYTHON_KLAYOUT) layout/picture.py build/gds/$$cell.gds doc/layout_$$cell.png 480 || exit 1; done

extract: layout
	$(SIGNOFF) extract signoff/ota.toml ota
	$(SIGNOFF) extract signoff/cds.toml cds
	$(PYTHON) layout/copies.py build/extracted/ota.spice build/extracted/ota_copies.spice
	$(PYTHON) layout/copies.py build/extracted/cds.spice build/extracted/cds_copies.spice

tables:
	cd sizing && $(PYTHON) tables.py --corner $(CORNER)

sizes:
	cd sizing && for block in pixel bias ota comparator; do $(PYTHON) $$block.py || exit 1; done

# the main job: one row read at the typical corner, its figures and a plot of OUT, COL and the trim code
read: setup rtl extract
	$(SIGNOFF) sim $(CONFIG) read --corner $(CORNER)
	$(PYTHON) -m measure.plot build/signoff/column.sim.read/spec/read/$(CORNER) build/read_$(CORNER).png

# one bench at one corner while designing: make sim BENCH=ota_loop CORNER=ss_cold
sim: setup rtl extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup rtl
	$(PYTHON) -m pytest -q

signoff: setup rtl extract
	status=0; for config in signoff/ota.toml signoff/cds.toml $(CONFIG); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# outside CI: the read over 30 fixed-seed mismatch samples at tt, and its spreads
mismatch: setup rtl extract
	$(SIGNOFF) sim $(CONFIG) read --corner tt --samples 30
	$(PYTHON) -m measure.spread build/signoff/column.sim.read/spec/read dark_offset_mv trimmed_offset_mv pixel_offset_mv trim_code

# outside CI: each block's shortest bench at the crossings of the ranges, and the over-exposed frames
CROSSINGS := ff_hot_3v0 ss_cold_3v6 ff_cold_3v0_rc_high tt_hot_3v0
CROSSING_BENCHES := ota_loop cmp_loop cmp_offset settle linearity array crosstalk
crossings: setup rtl extract
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim sizing/crossings.toml $$bench --corner $$corner || exit 1; done; done
	for corner in tt ss_cold ss_hot; do $(SIGNOFF) sim sizing/crossings.toml overexposure --corner $$corner || exit 1; done

# col_cal through the stock OpenROAD flow: routing and antenna violations, and the worst slack at each corner
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build
