# AMITA photodiode front end

SIGNOFF ?= signoff
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff lock clean

# the whole circuit at typical, from the bench current
sim:
	$(SIGNOFF) sim signoff/amita.toml pulse --corner tt

# unit tests, then every configuration, whole
test: unit signoff

unit:
	python3 -m pytest -q tests

# the drawn blocks are redrawn, the model and the logic compiled first, since signoff reads them
signoff: layout model rtl
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# open-loop doublets at every corner, from a pole-zero fit of the openloop bench
# signoff exits 1 on a missed limit row too, so as for trim and crossings a run counts
# as failed on a higher status or an error line in its log.
DOUBLET_CORNERS := tt slow slow_cold fast slow_lowrc

.PHONY: doublets
doublets: layout
	@mkdir -p build/doublets
	@set -e; for corner in $(DOUBLET_CORNERS); do \
		status=0; \
		$(SIGNOFF) sim signoff/amita.toml openloop --corner $$corner --samples 0 -j 2 \
			--out build/doublets/$$corner > build/doublets/$$corner.log 2>&1 || status=$$?; \
		test $$status -le 1; \
		! grep -qi error build/doublets/$$corner.log; \
	done
	python3 -m amita.doublets build/doublets $(DOUBLET_CORNERS)

# Verilog-A model for the model bench, compiled from source
.PHONY: model
model:
	@mkdir -p build/model
	openvaf model/amita.va -o build/model/amita.osdi

# calibration logic for the top's d_cosim instance (Icarus)
.PHONY: rtl
rtl: build/rtl/amita_cal.vvp

build/rtl/amita_cal.vvp: rtl/amita_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# block layouts, then the assembled top, redrawn on every call since they take seconds
# The faults redraw the blocks alone, which is all that signoff/amita.toml reads.
# The kit's PCell library writes and deletes fixed file names in the temporary folder,
# so KLayout gets a folder of this tree's own, and copies drawn side by side don't collide.
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
DRAW_TMP := $(CURDIR)/build/klayout-tmp
DRAW := mkdir -p $(DRAW_TMP) && TMPDIR=$(DRAW_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r
LEAF_LAYOUTS := $(filter-out layout/drawing.py,$(wildcard layout/amita_*.py))

.PHONY: layout layout-blocks layout-png
layout-blocks:
	@set -e; for script in $(LEAF_LAYOUTS); do echo "$(DRAW) $$script"; $(DRAW) $$script; done

layout: layout-blocks
	@if [ -f layout/amita.py ]; then echo "$(DRAW) layout/amita.py"; $(DRAW) layout/amita.py; fi

layout-png: layout
	$(DRAW) layout/amita_amp.py -rd png=doc/amita_amp_layout.png
	$(DRAW) layout/amita.py -rd png=doc/amita_layout.png

# step bench at every trim code, at the five corners and over mismatch samples at typical
# signoff exits 1 when a row misses, so the printed rows are kept whatever the status,
# while a run that failed shows as an error line in the log and fails the target.
TRIM_CODES := 0,1,2,3,4,5,6,7
TRIM_SAMPLES := 10

.PHONY: trim
trim: layout model rtl
	@mkdir -p build/trim
	$(SIGNOFF) sim bench/trim.toml step --corner $(CURVE_CORNERS) --samples 0 -j 4 \
		--at trim=$(TRIM_CODES) --out build/trim/corners | tee build/trim/corners.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/trim/corners.log
	$(SIGNOFF) sim bench/trim.toml step --corner tt --samples $(TRIM_SAMPLES) -j 4 \
		--at trim=$(TRIM_CODES) --out build/trim/samples | tee build/trim/samples.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/trim/samples.log
	python3 -m amita.trim build/trim/corners build/trim/samples build/trim/trim.md

# crossings outside CI, defined in bench/crossings.toml beside the locked corners
# Benches by block: amplifier openloop and loop, whole loop with the feedback network
# ac and step, bias and replica headroom and startup, and noise once.
CROSSINGS := slow_cold,fast_hot_low,fast_highrc,slow_lowrc
CROSSING_BENCHES := openloop loop ac step headroom startup noise offset servo wake

.PHONY: crossings
crossings: layout
	@mkdir -p build/crossings
	$(SIGNOFF) sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
		--out build/crossings/run | tee build/crossings/crossings.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/crossings/crossings.log
	cp build/crossings/run/spec/table.md build/crossings/table.md

# stage currents in nested order from the openloop bench, on the schematic at typical
# As for trim, a status above 1 or an error line in the log fails the target. A failed
# command also exits 1, and its summary carries the command's own error line.
.PHONY: sizing
sizing:
	@mkdir -p build/sizing
	$(SIGNOFF) sim bench/sizing.toml sizing --corner tt --samples 0 -j 2 \
		--out build/sizing/run | tee build/sizing/sizing.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/sizing/sizing.log
	cp build/sizing/run/spec/sizing/tt/command.log build/sizing/steps.log

# output offset at dark over mismatch samples at typical
# signoff keeps no values.csv entry for a bench without a row, so amita.offset reads
# the figure from each sample's run log. Status and log are judged as for trim.
OFFSET_SAMPLES := 30

.PHONY: offset
offset: layout
	@mkdir -p build/offset
	$(SIGNOFF) sim signoff/amita.toml dark --corner tt --samples $(OFFSET_SAMPLES) -j 2 \
		--out build/offset/run | tee build/offset/offset.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/offset/offset.log
	python3 -m amita.offset build/offset/run $(OFFSET_SAMPLES) build/offset/offset.md

# datasheet curves into doc/curve_*.png, and the supply rejection at every corner, mismatch off
# The servo bench also runs at 50 uA there, for its row at that ambient.
CURVE_CORNERS := tt,slow,slow_cold,fast,slow_lowrc

.PHONY: curves
curves: layout
	@mkdir -p build/curves
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	$(SIGNOFF) sim signoff/amita.toml ac openloop psrr servo --corner $(CURVE_CORNERS) --samples 0 -j 2 \
		--out build/curves/corners | tee build/curves/corners.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/curves/corners.log
	$(SIGNOFF) sim signoff/amita.toml step noise --corner tt --samples 0 -j 2 \
		--out build/curves/tt | tee build/curves/tt.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/curves/tt.log
	python3 -m amita.curves build/curves/corners build/curves/tt $(CURVE_CORNERS) doc

# DC input range: the step bench over DC photocurrent at every corner
# Status and log are judged as for trim.
RANGE_CURRENTS := 0,5u,10u,15u,20u,25u,30u

.PHONY: input-range
input-range: layout
	@mkdir -p build/input_range
	$(SIGNOFF) sim signoff/amita.toml step --corner $(CURVE_CORNERS) --samples 0 -j 4 \
		--at idc=$(RANGE_CURRENTS) --out build/input_range/run | tee build/input_range/run.log; \
		test $${PIPESTATUS[0]} -le 1
	! grep -qi error build/input_range/run.log
	python3 -m amita.input_range build/input_range/run/spec/values.csv $(CURVE_CORNERS) build/input_range/range.md
