PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2
SPICE_GENERATED = spice/ravik_units.spice spice/ravik_ladder.spice

.PHONY: all spice rtl encoder test ramp offset lsb startup stability psrr ready_fall vdda_off range_toggle kick hysteresis agreement characterise signoff crossings linearity plots stress layout wide_space layout_png extracted flow clean

all: spice rtl

spice: $(SPICE_GENERATED)

spice/ravik_units.spice: spice/ravik_units.py
	$(PYTHON) $<

spice/ravik_ladder.spice: spice/ravik_ladder.py
	$(PYTHON) $<

rtl: build/ravik_encoder.vvp

build/ravik_encoder.vvp: rtl/ravik_encoder.sv rtl/ravik_encoder_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

encoder:
	sh tb/run_encoder.sh

test: all wide_space
	$(PYTHON) -m unittest tests.test_transitions tests.test_model tests.test_layout -v
	ngspice -b tests/cosim/encoder_cosim.sp > build/encoder_cosim.log 2>&1
	grep -q '^cosim_checks = 8$$' build/encoder_cosim.log
	grep -q '^cosim_failures = 0$$' build/encoder_cosim.log

# BENCHES AT ONE CORNER
# signoff/ravik.toml simulates the drawn core's extracted netlist, so every bench needs it.
ramp offset lsb startup stability psrr ready_fall vdda_off range_toggle kick hysteresis agreement characterise: all extracted
	signoff sim signoff/ravik.toml $@ --corner $(CORNER)

signoff: all extracted
	signoff run signoff/ravik.toml

# ENCODER THROUGH THE STOCK OPENROAD FLOW
flow:
	flow/run.sh build/flow

# CROSSINGS, OUTSIDE CI
crossings: all extracted
	$(PYTHON) crossings/run_crossings.py --jobs $(JOBS)

# MODEL LINEARITY, OUTSIDE CI
OFFSET_SIGMA_MV ?= 1.69
OFFSET_SIGMA_SOURCE ?= the offset bench at tt, vcm 1.10 V, 30 samples (CI, commit 8cc1f87)
LINEARITY_SEED ?= 1

linearity: all extracted
	signoff sim signoff/ravik.toml characterise --corner tt -j $(JOBS) --out build/linearity/characterise
	$(PYTHON) model/linearity.py build/linearity/characterise/spec/characterise/tt/ravik_model.params \
		--sigma-mv $(OFFSET_SIGMA_MV) --sigma-source "$(OFFSET_SIGMA_SOURCE)" --seed $(LINEARITY_SEED) \
		--folder build/linearity --out doc/linearity.md

# DATASHEET CURVES
# Drawn from the run folders of a signoff run (matplotlib, outside CI).
SPEC ?= build/signoff/ravik/spec

plots:
	$(PYTHON) doc/plots.py $(SPEC)

# DEVICE STRESS AT FF_HOT, OUTSIDE CI
STRESS_OUT ?= build/stress

stress: all extracted rtl
	$(PYTHON) stress/stress.py --out $(STRESS_OUT)

# LAYOUT
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_GDS = build/gds/ravik_refcore.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/ravik_refcore.py
	$(KLAYOUT) -r layout/ravik_refcore.py

# The wide-line spacing rules that the kit's deck misses between two wide lines (signoff/pending).
wide_space: $(LAYOUT_GDS)
	$(PYTHON) layout/wide_space.py $(LAYOUT_GDS)

layout_png: $(LAYOUT_GDS) layout/plot_layout.py
	$(KLAYOUT) -r layout/plot_layout.py

# Magic's netlist loses selft=0 on every npn13G2 and leaves each rppd body as a floating net,
# so the benches simulate the copy that layout/extracted_netlist.py writes.
extracted: build/extracted/ravik_refcore_sim.spice

build/extracted/ravik_refcore_sim.spice: $(LAYOUT_GDS) layout/extracted_netlist.py spice/ravik_refcore.spice spice/ravik_units.spice spice/ravik_ota.spice spice/ravik_startup.spice
	signoff extract -D refcore_netlist= signoff/refcore.toml ravik_refcore
	$(PYTHON) layout/extracted_netlist.py build/extracted/ravik_refcore.spice $@

clean:
	rm -rf build
