# Sevlume bias IP
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/sevlume_cal.sv
COSIM := benches/sevlume_cal_cosim.sv
VVP := build/rtl/sevlume_cal.vvp
VENV := build/venv
LAYOUT_PYTHON := $(VENV)/bin/python
GDS := build/layout/sevlume_core.gds
MERGED := build/layout/sevlume_core.spice

.PHONY: calibrate rtl lint layout extract layout-png test crossings retemp plots clean

# main job: calibrate a 2 kOhm sensor at typical
calibrate: rtl
	$(SIGNOFF) sim signoff/sevlume.toml calib --corner tt --at rsens=2000 > build/calibrate.log
	@awk '/^(code|half_on|vr_final|vr_error_mv|i_ma) +=/ {print}' build/signoff/sevlume.sim.calib/spec/calib/*/run.log

rtl: $(VVP)

$(VVP): $(RTL) $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(COSIM) $(RTL)

# the kit's device generators run with gdsfactory 8.5.0 in our own environment
$(LAYOUT_PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q gdsfactory==8.5.0

layout: $(GDS)

$(GDS): layout/sevlume_core.py | $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) layout/sevlume_core.py $@

# Magic's extraction, as the sign-off writes it, with parallel fingers merged for the benches
extract: $(MERGED)

$(MERGED): $(GDS) ip/sevlume_core.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/sevlume_core.toml sevlume_core > build/layout/extract.log
	python3 layout/merge_fingers.py build/extracted/sevlume_core.spice $@

# picture of the drawn core for the documents
layout-png: $(GDS)
	$(LAYOUT_PYTHON) layout/render.py $(GDS) doc/sevlume_core_layout.png \
		"Sevlume core as drawn by layout/sevlume_core.py, rendered by layout/render.py (make layout-png)"

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME rtl/sevlume_cal.sv

# every configuration, whole, then the open items
test: rtl lint layout extract
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# each block's shortest bench at the crossings of the ranges; long, so CI does not run it
CROSSINGS := signoff/crossings/sevlume_crossings.toml
crossings: rtl
	$(SIGNOFF) run $(CROSSINGS) $(SIGNOFF_FLAGS)

# trimmed at one temperature, run at another: VR while VF is held, after 2 s and after 10 s
retemp:
	@for temps in "125 27" "-40 27" "27 -40" "27 125"; do set -- $$temps; \
		$(SIGNOFF) sim $(CROSSINGS) retemp --corner tt --at trim_temp=$$1 --at run_temp=$$2 | grep '^retemp'; \
	done

# datasheet plot; matplotlib comes with gdsfactory in the layout environment
plots: rtl extract
	$(SIGNOFF) sim signoff/sevlume.toml calib --corner tt --at rsens=3000 --samples 0 > build/plots.log
	$(LAYOUT_PYTHON) doc/plots.py build/signoff/sevlume.sim.calib/spec/calib/tt_rsens_3000.0/calib_wave.txt \
		doc/calibration_tt_3k.png "Calibration of a 3 kOhm sensor at tt with the extracted core, made by doc/plots.py from: signoff sim signoff/sevlume.toml calib --corner tt --at rsens=3000 --samples 0"

clean:
	rm -rf build

# calibrated drop in the model over the sensor range and mismatch draws; long, so CI does not run it
MODEL_SAMPLES ?= 30
MODEL_CORNERS ?= tt,ss_cold,ff_hot
MODEL_STEP ?= 5
.PHONY: model-sweep
model-sweep: rtl extract | $(LAYOUT_PYTHON)
	SIGNOFF="$(SIGNOFF)" $(LAYOUT_PYTHON) model/sweep.py --samples $(MODEL_SAMPLES) --corners $(MODEL_CORNERS) \
		--step $(MODEL_STEP) --png doc/model_sweep.png
