# Sevlume bias IP
# Independent builds (the logic, the seven drawings, their extractions) run side by side.
MAKEFLAGS += -j$(shell nproc)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/sevlume_cal.sv
COSIM := benches/sevlume_cal_cosim.sv
VVP := build/rtl/sevlume_cal.vvp
VENV := build/venv
LAYOUT_PYTHON := $(VENV)/bin/python
GDS := build/layout/sevlume_core.gds
# drawn blocks: layout/sevlume_NAME.py draws each, signoff/sevlume_NAME.toml signs it off
DRAWN := core lvlshift monitor dac preamp comp
DRAWN_GDS := $(DRAWN:%=build/layout/sevlume_%.gds)
DRAWN_MERGED := $(DRAWN:%=build/layout/sevlume_%.spice)

.PHONY: calibrate rtl lint layout layout-rules extract layout-png test crossings retemp plots clean

# main job: calibrate a 2 kOhm sensor at typical, every block from its merged extraction, and
# print the result; the records configuration holds the calib bench with no row on it
RECORDS := signoff/records/sevlume_records.toml
calibrate: rtl extract
	@mkdir -p build
	$(SIGNOFF) sim $(RECORDS) calib --corner tt --at rsens=2000 > build/calibrate.log
	@awk '$$2 == "=" || $$1 ~ /=$$/ { value[$$1] = $$NF } \
		END { if (!("code" in value) || !("vr_error_mv" in value) || !("i_ma" in value)) { \
			print "calibration figures missing, see build/calibrate.log"; exit 1 } \
		printf "2 kOhm sensor at tt, whole circuit with every block extracted\n"; \
		printf "%-22s %s\n", "code", value["code"] + 0; \
		printf "%-22s %s\n", "half-unit leg", value["half_on"] + 0; \
		printf "%-22s %.4f V\n", "sensor drop", value["vr_final"]; \
		printf "%-22s %.2f mV\n", "drop error", value["vr_error_mv"]; \
		printf "%-22s %.4f mA\n", "bias current", value["i_ma"]; \
		printf "%-22s %.0f us\n", "release from power-up", value["t_release_us"] }' \
		build/signoff/sevlume_records.sim.calib/spec/calib/tt_rsens_2000.0/run.log

rtl: $(VVP)

$(VVP): $(RTL) $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(COSIM) $(RTL)

# the kit's device generators (gdsfactory 8.5.0) and the device voltage measurement (numpy) run
# in our own environment
$(LAYOUT_PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q gdsfactory==8.5.0 numpy

TOP_GDS := build/layout/sevlume_top.gds
TOP_LEF := build/layout/sevlume_top.lef

layout: $(DRAWN_GDS) $(TOP_GDS)

# the macro places every drawn block and writes its LEF beside its GDS
$(TOP_GDS) $(TOP_LEF) &: layout/sevlume_top.py ip/sevlume_top.spice $(DRAWN_GDS) | $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) layout/sevlume_top.py $(TOP_GDS)

# The level shifter and the monitor take their drawing helpers from the core's script.
build/layout/sevlume_%.gds: layout/sevlume_%.py layout/sevlume_core.py | $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) $< $@

# the comparator takes its bands and rails from the preamp's script
build/layout/sevlume_comp.gds: layout/sevlume_preamp.py

# the level shifter and the monitor share their drawing in layout/column.py
build/layout/sevlume_lvlshift.gds build/layout/sevlume_monitor.gds: layout/column.py

# Magic's extraction, as the sign-off writes it, with parallel fingers merged for the benches
extract: $(DRAWN_MERGED)

# the macro's own, for its configuration's calibration; the planted faults' builds leave it out
TOP_MERGED := build/layout/sevlume_top.spice
.PHONY: extract-macro
extract-macro: $(TOP_MERGED)

$(TOP_MERGED): $(TOP_GDS) $(wildcard ip/*.spice) layout/merge_fingers.py
	$(SIGNOFF) extract signoff/extract/sevlume_top.toml sevlume_top > build/layout/extract_top.log
	python3 layout/merge_fingers.py build/extracted/sevlume_top.spice $@

build/layout/sevlume_%.spice: build/layout/sevlume_%.gds ip/sevlume_%.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/sevlume_$*.toml sevlume_$* > build/layout/extract_$*.log
	python3 layout/merge_fingers.py build/extracted/sevlume_$*.spice $@

# a kit rule that its KLayout deck does not run (NPC around poly contacts), on every drawing
layout-rules: $(DRAWN_GDS) $(TOP_GDS) | $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) tests/layout_rules.py $^

# picture of the drawn core for the documents
layout-png: $(GDS) $(TOP_GDS)
	$(LAYOUT_PYTHON) layout/render.py $(GDS) doc/sevlume_core_layout.png \
		"Sevlume core as drawn by layout/sevlume_core.py, rendered by layout/render.py (make layout-png)"
	$(LAYOUT_PYTHON) layout/render.py $(TOP_GDS) doc/sevlume_top_layout.png \
		"Sevlume macro as placed by layout/sevlume_top.py, rendered by layout/render.py (make layout-png)"

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME rtl/sevlume_cal.sv

# the benches' own measurements on decks of known answer, in ngspice alone
.PHONY: measure-tests
measure-tests: | $(LAYOUT_PYTHON)
	python3 -m unittest discover -s tests/cases -t .

# every configuration, whole, then the open items
# The drawn blocks' configurations run beside the IP's, whose simulations leave cores idle at
# their tail; each writes its own log, printed once all have ended.
MAIN_CONFIG := signoff/sevlume.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
LOGS := build/signoff-logs
test: measure-tests rtl lint layout layout-rules extract
	@rm -rf $(LOGS); mkdir -p $(LOGS); status=0; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		build=true; [ $$name != sevlume_top ] || build="$(MAKE) --no-print-directory extract-macro"; \
		( $$build > $(LOGS)/$$name.log 2>&1 && $(SIGNOFF) run $$config >> $(LOGS)/$$name.log 2>&1; \
		  echo $$? > $(LOGS)/$$name.rc ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat $(LOGS)/$$name.log; \
		if [ ! -f $(LOGS)/$$name.rc ] || [ "$$(cat $(LOGS)/$$name.rc)" != 0 ]; then status=1; fi; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# each block's shortest bench at the crossings of the ranges; long, so CI does not run it
CROSSINGS := signoff/crossings/sevlume_crossings.toml
crossings: rtl extract
	$(SIGNOFF) run $(CROSSINGS) $(SIGNOFF_FLAGS)

# trimmed at one temperature, run at another: VR while VF is held, after 2 s and after 10 s
retemp:
	@for temps in "125 27" "-40 27" "27 -40" "27 125"; do set -- $$temps; \
		$(SIGNOFF) sim $(CROSSINGS) retemp --corner tt --at trim_temp=$$1 --at run_temp=$$2 | grep '^retemp'; \
	done

# datasheet plots; matplotlib comes with gdsfactory in the layout environment
RUNS := build/signoff
plots: rtl extract
	$(SIGNOFF) sim $(RECORDS) calib --corner tt --at rsens=3000 > build/plots.log
	$(LAYOUT_PYTHON) doc/plots.py calib $(RUNS)/sevlume_records.sim.calib/spec/calib/tt_rsens_3000.0/calib_wave.txt \
		doc/calibration_tt_3k.png "Calibration of a 3 kOhm sensor at tt with every block extracted, made by doc/plots.py from: signoff sim $(RECORDS) calib --corner tt --at rsens=3000"
	$(SIGNOFF) sim $(RECORDS) noise_spectrum --corner tt,ss_cold,ff_hot $(SIGNOFF_FLAGS) >> build/plots.log
	$(LAYOUT_PYTHON) doc/plots.py noise $(foreach corner,tt ss_cold ff_hot,$(RUNS)/sevlume_records.sim.noise_spectrum/spec/noise_spectrum/$(corner)/noise_spectrum.txt) \
		doc/noise_spectrum.png "Bias current noise at 1.0 mA into 1 kOhm, switch open, sensor noise excluded, every block extracted, made by doc/plots.py from: signoff sim $(RECORDS) noise_spectrum --corner tt,ss_cold,ff_hot"
	$(SIGNOFF) sim $(RECORDS) code_sweep --corner tt >> build/plots.log
	$(LAYOUT_PYTHON) doc/plots.py code $(RUNS)/sevlume_records.sim.code_sweep/spec/code_sweep/tt/code_sweep.txt \
		doc/current_code_tt.png "Bias current against code at tt into 1 kOhm, half leg off, switch closed, every block extracted, made by doc/plots.py from: signoff sim $(RECORDS) code_sweep --corner tt"
	$(SIGNOFF) sim $(RECORDS) loop --corner tt,ss_cold,ff_hot --at rsens=1000,3000 $(SIGNOFF_FLAGS) > build/plots_loop.log
	$(LAYOUT_PYTHON) doc/plots.py margin build/plots_loop.log \
		doc/phase_margin.png "Current loop phase margin, switch open, every block extracted, made by doc/plots.py from: signoff sim $(RECORDS) loop --corner tt,ss_cold,ff_hot --at rsens=1000,3000"

clean:
	rm -rf build

# calibration logic: the bench with the reset test, the OpenROAD flow and its routed picture
.PHONY: logic flow flow-png
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
ROUTED_GDS := build/flow/results/sky130hd/sevlume_cal/base/6_final.gds

logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic bash benches/logic.sh > build/logic/figures.log; \
		status=$$?; cat build/logic/figures.log; exit $$status
	@! grep -q -E '^(failures|unknown_outputs) = [1-9]' build/logic/figures.log

flow:
	bash flow/run.sh

$(ROUTED_GDS): $(RTL) flow/config.mk flow/sevlume_cal.sdc flow/run.sh flow/reports.py
	bash flow/run.sh

flow-png: $(ROUTED_GDS)
	$(KLAYOUT_PYTHON) flow/render.py $(ROUTED_GDS) doc/sevlume_cal_routed.png \
		"sevlume_cal, stock OpenROAD flow, sky130hd, rendered by flow/render.py (make flow-png)"

# calibrated drop in the model over the sensor range and mismatch draws; long, so CI does not run it
MODEL_SAMPLES ?= 30
MODEL_CORNERS ?= tt,ss_cold,ff_hot
MODEL_STEP ?= 5
.PHONY: model-sweep
model-sweep: rtl extract | $(LAYOUT_PYTHON)
	SIGNOFF="$(SIGNOFF)" $(LAYOUT_PYTHON) model/sweep.py --samples $(MODEL_SAMPLES) --corners $(MODEL_CORNERS) \
		--step $(MODEL_STEP) --png doc/model_sweep.png
