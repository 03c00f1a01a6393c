# buckle-tx

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LANE_CONFIG := signoff/buckle_tx.toml
DRAWN_CONFIGS := $(filter-out $(LANE_CONFIG),$(CONFIGS))
CORNER ?= tt

.PHONY: setup check test signoff signoff-drawn signoff-lane flow lane serializer driver enable-drive power-up drift zcal zcal-quiet supply-noise blocks transitions transitions-full bathtub logic ramp-tables trace-plot crossed d8-window clock-gate current-density channel-plot corners layout layout-slice layout-serializer layout-plot clean

# Built views that the benches read by hand
SLICE_NETLIST := build/layout/slice.extracted.spice
SLICE_SOURCES := $(wildcard layout/*.py) levels/slice.spice levels/driver_side.spice $(wildcard cells/*.spice)
SERIALIZER_NETLIST := build/layout/serializer.extracted.spice
SERIALIZER_SOURCES := $(wildcard layout/*.py) levels/serializer.spice levels/mux2.spice $(wildcard cells/*.spice)
SERIALIZER_CLOCKS := c312 c312b c625 c625b c1g25 c1g25b
FLOW_REPORT := build/flow/reports/ihp-sg13g2/tx_core/base/corner_slow.rpt

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# Sign off the drawn blocks and route the logic beside the tests, then sign off the lane, which
# reads the routed logic. Each stage prints its wall time and the CPU time of all it ran.
check:
	@status=0; start=$$(date +%s); mkdir -p build; \
	cpu() { awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($$i, part, "m"); total += part[1] * 60 + part[2] } \
		printf "%.0f", total }' build/check_times.txt; }; \
	$(MAKE) --no-print-directory -k -j3 --output-sync=target test signoff-drawn flow || status=1; \
	middle=$$(date +%s); times > build/check_times.txt; first_cpu=$$(cpu); \
	echo "check: tests, drawn blocks and flow took $$((middle - start)) s and $$first_cpu CPU s"; \
	$(MAKE) --no-print-directory signoff-lane || status=1; \
	times > build/check_times.txt; \
	echo "check: lane sign-off took $$(($$(date +%s) - middle)) s and $$(($$(cpu) - first_cpu)) CPU s"; \
	echo "check: all took $$(($$(date +%s) - start)) s and $$(cpu) CPU s"; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# The tests of built views run in the layout targets, right after the views are built
test: setup
	$(PYTHON) -m pytest -q -m "not built" tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

signoff-drawn: layout
	@status=0; for config in $(DRAWN_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

signoff-lane:
	@echo "signoff run $(LANE_CONFIG)"; signoff run $(LANE_CONFIG)

# The lane reads the extracted slice and the routed logic's arrival times, and builds them when missing
$(SLICE_NETLIST): $(SLICE_SOURCES)
	$(MAKE) --no-print-directory layout-slice

$(FLOW_REPORT):
	flow/run.sh

lane: setup $(SLICE_NETLIST) $(SERIALIZER_NETLIST) | $(FLOW_REPORT)
	$(PYTHON) -m buckle.lane --corner $(CORNER) --dir build/lane/$(CORNER) --plot build/lane/$(CORNER)/eye.png

serializer: setup $(SERIALIZER_NETLIST)
	$(PYTHON) bench/serializer_bench.py --corner $(CORNER) --dir build/serializer/$(CORNER)

driver: setup
	$(PYTHON) bench/driver_bench.py --corner $(CORNER) --dir build/driver/$(CORNER)

# Switch every enable group on and off through the enable drivers into both extracted slices
enable-drive: setup $(SLICE_NETLIST)
	$(PYTHON) bench/enable_drive.py --corner $(CORNER) --dir build/enable_drive/$(CORNER)

# Hold the clocks still with the enable flops and the retiming cell set on, and read the pad current
power-up: setup $(SLICE_NETLIST)
	$(PYTHON) bench/power_up.py --corner $(CORNER) --dir build/power_up/$(CORNER)

# Calibrate at -40 C, then hold and track the codes to 125 C, the three processes side by side,
# each failure recorded with its reason
DRIFT_CORNERS := tt slow fast
drift: setup $(SLICE_NETLIST)
	@mkdir -p build/drift; pids=""; \
	for corner in $(DRIFT_CORNERS); do \
		echo "drift at $$corner: build/drift/$$corner.txt"; \
		$(PYTHON) bench/temperature_drift.py --corner $$corner --dir build/drift/$$corner \
			> build/drift/$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; set -- $$pids; \
	for corner in $(DRIFT_CORNERS); do \
		if wait $$1; then grep -E '^(slice:|[a-z0-9_]+ = )' build/drift/$$corner.txt | sed "s/^/$$corner: /"; \
		else echo "$$corner: $$(grep -m 1 '^drift at .* failed' build/drift/$$corner.txt || echo 'failed without a reason')"; status=1; fi; \
		shift; \
	done; \
	if [ $$status -eq 0 ]; then \
		$(PYTHON) bench/temperature_drift.py --gather bench/code_range.json $(DRIFT_CORNERS:%=build/drift/%/drift.json) || status=1; \
	fi; \
	exit $$status

zcal: setup $(SLICE_NETLIST)
	$(PYTHON) bench/zcal.py --corner $(CORNER) --dir build/zcal/$(CORNER)

# The zcal bench with quiet supplies, to compare with the thresholds under the lane's noise
zcal-quiet: setup $(SLICE_NETLIST)
	$(PYTHON) bench/zcal.py --corner $(CORNER) --dir build/zcal-quiet/$(CORNER) --quiet

# Describe the lane's supply noise from lane runs by hand at each corner
supply-noise: setup
	@mkdir -p build/noise_lane; pids=""; \
	for corner in tt slow fast; do \
		echo "lane at $$corner: build/noise_lane/$$corner.txt"; \
		$(PYTHON) -m buckle.lane --corner $$corner --dir build/noise_lane/$$corner \
			> build/noise_lane/$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "a lane run failed, see build/noise_lane"; exit 1; fi
	$(PYTHON) -m buckle.supply_noise describe --lanes build/noise_lane --out bench/supply_noise.json

blocks: setup $(SLICE_NETLIST) | $(FLOW_REPORT)
	$(PYTHON) bench/blocks.py --corner $(CORNER) --dir build/blocks/$(CORNER)

# Step the codes across the process's own main and post carries, each at the temperature where
# tracking reaches it, write the taps and run a search while PRBS7 runs
transitions: setup $(SLICE_NETLIST) $(SERIALIZER_NETLIST) | $(FLOW_REPORT)
	$(PYTHON) bench/transitions.py --corner $(CORNER) --dir build/transitions/$(CORNER)

# The same decks with held-state references for each event's far-end disturbance, about three
# times the CPU
transitions-full: setup $(SLICE_NETLIST) $(SERIALIZER_NETLIST) | $(FLOW_REPORT)
	$(PYTHON) bench/transitions.py --corner $(CORNER) --full --jobs 3 --dir build/transitions-full/$(CORNER)

bathtub: setup
	$(PYTHON) bench/blocks.py --corner tt --dir build/blocks/tt --plot doc/bathtub.png

logic: setup
	$(PYTHON) bench/logic.py --dir build/logic --plot build/logic/training_trace.png

trace-plot: setup
	$(PYTHON) bench/logic.py --dir build/logic --plot doc/training_trace.png

# Replica tables of the logic bench's temperature ramp, from replica DC runs at tt
ramp-tables: setup
	$(PYTHON) bench/ramp_tables.py --dir build/ramp_tables

# Run each block's shortest bench once at the crossed corners, failures recorded
CROSSED_BENCHES ?= driver serializer zcal blocks
crossed: setup $(SLICE_NETLIST) $(SERIALIZER_NETLIST)
	$(PYTHON) bench/crossed.py --benches $(CROSSED_BENCHES) --dir build/crossed

# Switch clk_en while the clocks are high and count runts on the gated clocks
clock-gate: setup $(SERIALIZER_NETLIST)
	$(PYTHON) bench/clock_gate.py --corner $(CORNER) --dir build/clock_gate/$(CORNER)

# Rerun the lane with every rsil current saved and give the worst current per um of width
current-density: setup $(SLICE_NETLIST) $(SERIALIZER_NETLIST) | $(FLOW_REPORT)
	$(PYTHON) bench/current_density.py --corner $(CORNER) --dir build/current_density/$(CORNER)

# Drive d8 at both ends of the routed logic's window, at slow and fast
d8-window: setup
	$(PYTHON) bench/d8_window.py --dir build/d8_window

channel-plot:
	$(PYTHON) -m buckle.channel --plot doc/channel_loss.png

# Logic through the kit's stock OpenROAD flow, then each corner's timing on its own
flow:
	flow/run.sh

# Drawn blocks, each on a target of its own so that a fault rebuilds only its block; the kit's
# PCells load only inside KLayout. The kit's PCell library writes a preprocessed module under the
# temporary folder and deletes it after loading, so two builds that share /tmp can lose each
# other's file: each build takes a temporary folder of its own.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_TMP := $(abspath build/layout/tmp)
layout: layout-slice layout-serializer

layout-slice:
	mkdir -p $(LAYOUT_TMP)/slice
	TMPDIR=$(LAYOUT_TMP)/slice KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/slice.py
	$(PYTHON) layout/extract.py
	$(PYTHON) -m pytest -q -p no:cacheprovider -m built -k slice tests/test_extract.py tests/test_layout.py

# The serializer's extraction is capacitance only, and prints the wiring load of each gated clock
layout-serializer:
	mkdir -p $(LAYOUT_TMP)/serializer
	TMPDIR=$(LAYOUT_TMP)/serializer KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/serializer.py
	$(PYTHON) layout/extract.py --gds build/layout/serializer.gds --cell serializer --schematic levels/serializer.spice \
		--wires "" --out $(SERIALIZER_NETLIST) --dir build/layout/extract_serializer --nets $(SERIALIZER_CLOCKS)
	$(PYTHON) -m pytest -q -p no:cacheprovider -m built -k serializer tests/test_extract.py

$(SERIALIZER_NETLIST): $(SERIALIZER_SOURCES)
	$(MAKE) --no-print-directory layout-serializer

layout-plot: $(SLICE_NETLIST) $(SERIALIZER_NETLIST)
	$(PYTHON) layout/plot.py build/layout/slice.gds doc/slice_layout.png
	$(PYTHON) layout/plot.py build/layout/serializer.gds doc/serializer_layout.png 1000 420

# Record every corner of the block benches, failures too
corners: setup
	mkdir -p build/corners
	for corner in tt slow fast; do \
		for bench in lane serializer driver zcal blocks; do \
			$(MAKE) --no-print-directory $$bench CORNER=$$corner > build/corners/$$bench-$$corner.txt 2>&1 \
				|| echo "$$bench at $$corner failed" >> build/corners/failures.txt; \
		done; \
	done

clean:
	rm -rf build spec
