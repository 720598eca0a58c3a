# ROMSI build and block benches

CORNERS = tt slow fast
SEQUENCER = build/romsi_sequencer.vvp
LAYOUTS = $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/romsi_*.py))
MACRO_LEF = build/lef/romsi_analog.lef
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Configurations are started longest first.
LONGEST_FIRST = romsi romsi_analog romsi_core romsi_clkgen romsi_buffer romsi_bias
FOUND = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIGURATIONS = $(filter $(FOUND),$(LONGEST_FIRST:%=signoff/%.toml)) \
  $(filter-out $(LONGEST_FIRST:%=signoff/%.toml),$(FOUND))
CHECK_JOBS = 4
CHECK_RUNS = build/check
CLKGEN_RUNS = build/clkgen

# Python environment
# Every Python step runs in build/venv, made on Debian's python3 with its system packages (numpy,
# pytest) and the pinned registry packages. build/venv/bin leads PATH, so the python3 that signoff
# starts for a bench or a fault build is the same interpreter.
VENV = build/venv
PYTHON = $(VENV)/bin/python3
GDSTK = gdstk==1.0.2
MATPLOTLIB = matplotlib==3.10.8
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SWEEP_SAMPLES = build/signoff/romsi.sim.transfer/spec/transfer/tt/transfer_samples.txt

.PHONY: all venv banks layout wire-loads layout-plot gmid test check sweep model clkgen ota-gain flow clean buffer-input

all: venv $(SEQUENCER) banks layout

# make the Python environment with the pinned gdstk
venv: $(VENV)/installed

$(VENV)/installed:
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(GDSTK)
	touch $@

# add matplotlib for the datasheet plots
$(VENV)/plotting: $(VENV)/installed
	$(PYTHON) -m pip install -q --disable-pip-version-check $(MATPLOTLIB)
	touch $@

# write the bank netlists, one MIM instance a unit
banks:
	$(PYTHON) tools/make_banks.py

# draw every block that has a layout script, then the macro and its LEF
layout: $(LAYOUTS) $(MACRO_LEF)

build/layout/%.gds: layout/%.py layout/devices.py $(VENV)/installed
	$(PYTHON) $<

build/layout/romsi_analog.gds: $(filter-out build/layout/romsi_analog.gds,$(LAYOUTS))

# Magic exits 0 whether or not it wrote the LEF, so the file itself is checked.
$(MACRO_LEF): build/layout/romsi_analog.gds layout/romsi_analog_lef.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/romsi_analog_lef.tcl > build/layout/romsi_analog_lef.log 2>&1
	grep -q 'END romsi_analog' $@ || { tail -20 build/layout/romsi_analog_lef.log; exit 1; }
	@grep '^romsi_analog has' build/layout/romsi_analog_lef.log

# write the wiring load between the blocks for the decks that simulate the leaves' extractions
# Each net's wiring is the macro extraction's load less its leaf ports' loads.
wire-loads: all
	signoff extract signoff/romsi.toml
	signoff extract signoff/romsi_analog.toml
	$(PYTHON) tools/wire_loads.py

# render the drawn blocks for the documents
layout-plot: $(LAYOUTS)
	$${PYTHON_EXE:-python3} layout/plot_blocks.py

# rebuild the gm/ID tables from ngspice sweeps (about two minutes)
gmid: venv
	$(PYTHON) tools/gmid.py

# unit tests of the measurement scripts
test: all
	$(PYTHON) -m pytest -q tests

# unit tests, then every signoff check of every configuration at every corner
# The configurations run side by side, each with its log in build/check. Every one runs even when
# another fails, and any failure fails the target.
check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@rm -rf $(CHECK_RUNS) && mkdir -p $(CHECK_RUNS)
	@printf '%s\n' $(CONFIGURATIONS) | xargs -P $(CHECK_JOBS) -I{} sh -c '\
	  name=$$(basename {} .toml); start=$$(date +%s); echo "started signoff run {}"; \
	  signoff run {} > $(CHECK_RUNS)/$$name.log 2>&1; echo $$? > $(CHECK_RUNS)/$$name.status; \
	  echo $$(( $$(date +%s) - start )) > $(CHECK_RUNS)/$$name.seconds; \
	  echo "finished signoff run {} in $$(cat $(CHECK_RUNS)/$$name.seconds) s"'
	@failed=""; \
	for configuration in $(CONFIGURATIONS); do \
	  name=$$(basename $$configuration .toml); \
	  echo "signoff run $$configuration"; cat $(CHECK_RUNS)/$$name.log; \
	  [ "$$(cat $(CHECK_RUNS)/$$name.status 2>/dev/null)" = 0 ] || failed="$$failed $$configuration"; \
	done; \
	echo "configuration times:"; \
	for configuration in $(CONFIGURATIONS); do \
	  name=$$(basename $$configuration .toml); \
	  echo "  $$configuration: $$(cat $(CHECK_RUNS)/$$name.seconds 2>/dev/null || echo '?') s, $$(tail -n 1 $(CHECK_RUNS)/$$name.log)"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

# convert the eight-point Csen sweep at tt and recover Csen from Vout
sweep: all
	signoff sim signoff/romsi.toml transfer --corner tt
	$(PYTHON) benches/measure.py recover $(SWEEP_SAMPLES)

# print Vout and the recovered Csen or vres from the real-number model at tt, for example
# make model CSEN="0.7p 1.5p" CREF=80 CF=15, or make model MODE=1 VRES="0.5 1.3" CREF=0 CF=15
model: venv
	$(PYTHON) model/sweep.py --params model/romsi_tt.params $(if $(CREF),--cref $(CREF)) \
	  $(if $(CF),--cf $(CF)) $(if $(MODE),--mode $(MODE)) $(if $(VRES),--vres "$(VRES)") $(CSEN)

# OTA gain over the output range at each corner
ota-gain: all
	for corner in $(CORNERS); do \
	  signoff sim benches/blocks.toml ota_gain --corner $$corner --out build/ota_gain/$$corner; \
	done
	! grep -q '| \(missed\|not measured\)' $(foreach corner,$(CORNERS),build/ota_gain/$(corner)/spec/table.md)

# route the sequencer in the stock flow and time the slow and fast corners (about a minute)
flow: venv
	$(PYTHON) flow/bench.py build/flow

# compile the sequencer for d_cosim
$(SEQUENCER): rtl/romsi_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# run the clock generator bench at each corner
# signoff sim exits 1 on a missed row, which ends the loop before the table is written. The status
# check after the table still fails the target on a row missed or not measured in a run that exited 0.
clkgen: venv
	for corner in $(CORNERS); do \
	  echo "clkgen at $$corner"; \
	  signoff sim benches/blocks.toml clkgen --corner $$corner --out $(CLKGEN_RUNS)/$$corner || exit 1; \
	done
	$(PYTHON) tools/datasheet_plots.py clkgen-table $(CLKGEN_RUNS) $(CORNERS) > doc/clkgen.rst
	! grep -q '| \(missed\|not measured\)' \
	  $(foreach corner,$(CORNERS),$(CLKGEN_RUNS)/$(corner)/spec/table.md)

# draw the datasheet plots in doc/ from their own runs (about 13 minutes)
# signoff sim also judges the typical-only function_typical row at slow and fast and exits 1 there,
# so the transfer status is not used. The plot script fails on a missing or garbled samples file.
PLOT_RUNS = build/plots

.PHONY: plots
plots: all $(VENV)/plotting
	for corner in $(CORNERS); do \
	  echo "transfer at $$corner"; \
	  signoff sim signoff/romsi.toml transfer --corner $$corner --out $(PLOT_RUNS)/transfer/$$corner \
	    || echo "plots: signoff sim exited non-zero at $$corner"; \
	done
	signoff sim signoff/romsi.toml noise --corner tt --out $(PLOT_RUNS)/noise/tt
	signoff sim benches/datasheet.toml curve_wakeup --corner tt --out $(PLOT_RUNS)/wakeup/tt
	signoff sim signoff/romsi.toml resistive --corner tt --out $(PLOT_RUNS)/resistive/tt
	$(PYTHON) tools/datasheet_plots.py plots $(PLOT_RUNS)

# convert the 1 kHz resistive sweep at Iref = 1 uA up to 1.3 MOhm at each corner, in parallel
# Each corner simulates 15 ms, about 15 CPU minutes. Every corner runs even when another misses a
# row, and the target fails when any corner exits non-zero or leaves a row missed or not measured.
SWEEP_RUNS = build/resistive_sweep

.PHONY: resistive-sweep
resistive-sweep: all
	@failed=""; \
	for corner in $(CORNERS); do \
	  ( signoff sim benches/resistive_sweep.toml resistive_sweep --corner $$corner \
	      --out $(SWEEP_RUNS)/$$corner > $(SWEEP_RUNS)-$$corner.log 2>&1; \
	    echo $$? > $(SWEEP_RUNS)-$$corner.status ) & \
	done; \
	wait; \
	for corner in $(CORNERS); do \
	  echo "resistive_sweep at $$corner"; cat $(SWEEP_RUNS)-$$corner.log; \
	  if [ "$$(cat $(SWEEP_RUNS)-$$corner.status)" != 0 ] || \
	     grep -q '| \(missed\|not measured\)' $(SWEEP_RUNS)/$$corner/spec/table.md; then \
	    failed="$$failed $$corner"; \
	  fi; \
	done; \
	if [ -n "$$failed" ]; then echo "resistive-sweep failed at:$$failed"; exit 1; fi

clean:
	rm -rf $(CHECK_RUNS) $(SEQUENCER) $(CLKGEN_RUNS) build/ota_gain build/layout build/flow build/plots build/logic build/model $(SWEEP_RUNS) $(SWEEP_RUNS)-*.log $(SWEEP_RUNS)-*.status

# replace the lines between the two generated-table comments of document $(1) with file $(2)
# A document without both comments is left as it was, and the target fails.
define splice_table
	grep -q '^\.\. generated table start' $(1) && grep -q '^\.\. generated table end' $(1)
	{ sed '/^\.\. generated table start/q' $(1); cat $(2); sed -n '/^\.\. generated table end/,$$p' $(1); } > $(1).new
	mv $(1).new $(1)
endef

# run the buffer noise bench at each corner and write its table into doc/buffer_noise.rst
BUFFER_NOISE_RUNS = build/buffer_noise
BUFFER_NOISE_DOC = doc/buffer_noise.rst

.PHONY: buffer-noise
buffer-noise: venv
	for corner in $(CORNERS); do \
	  echo "buffer_noise at $$corner"; \
	  signoff sim benches/blocks.toml buffer_noise --corner $$corner --out $(BUFFER_NOISE_RUNS)/$$corner || exit 1; \
	done
	{ echo; \
	  echo "Written by make buffer-noise from the runs in $(BUFFER_NOISE_RUNS)/CORNER"; \
	  echo "(signoff sim benches/blocks.toml buffer_noise --corner CORNER)."; \
	  echo; \
	  echo ".. list-table::"; \
	  echo "   :header-rows: 1"; \
	  echo; \
	  echo "   * - Corner"; \
	  echo "     - buffer_noise_uv"; \
	  echo "     - unweighted_uv"; \
	  echo "     - Limit"; \
	  for corner in $(CORNERS); do \
	    echo "   * - $$corner"; \
	    for row in buffer_noise buffer_noise_unweighted; do \
	      awk -F, -v row=$$row '$$1 == row { printf "     - %.1f\n", $$3; found = 1 } END { exit !found }' \
	        $(BUFFER_NOISE_RUNS)/$$corner/spec/values.csv || exit 1; \
	    done; \
	    echo "     - 90"; \
	  done; \
	  echo; \
	} > $(BUFFER_NOISE_RUNS)/table.rst
	$(call splice_table,$(BUFFER_NOISE_DOC),$(BUFFER_NOISE_RUNS)/table.rst)
	! grep -q '| \(missed\|not measured\)' $(foreach corner,$(CORNERS),$(BUFFER_NOISE_RUNS)/$(corner)/spec/table.md)

# measure the buffer's input capacitance at tt, drawn and as a schematic, into doc/buffer_input.rst
BUFFER_INPUT_RUNS = build/buffer_input
BUFFER_INPUT_DOC = doc/buffer_input.rst

buffer-input: all
	signoff sim signoff/romsi_buffer.toml buffer_input --corner tt --out $(BUFFER_INPUT_RUNS)/drawn
	signoff sim signoff/romsi_buffer.toml buffer_input --corner tt --schematic --out $(BUFFER_INPUT_RUNS)/schematic
	{ echo; \
	  echo "Written by make buffer-input from the runs in $(BUFFER_INPUT_RUNS)/drawn and"; \
	  echo "$(BUFFER_INPUT_RUNS)/schematic (signoff sim signoff/romsi_buffer.toml buffer_input --corner tt,"; \
	  echo "the second with --schematic)."; \
	  echo; \
	  echo ".. list-table::"; \
	  echo "   :header-rows: 1"; \
	  echo; \
	  echo "   * - Netlist"; \
	  echo "     - cin_pf at tt"; \
	  echo "     - Limit"; \
	  for netlist in drawn schematic; do \
	    echo "   * - $$netlist"; \
	    awk -F, '$$1 == "buffer_input" { printf "     - %.3f\n", $$3; found = 1 } END { exit !found }' \
	      $(BUFFER_INPUT_RUNS)/$$netlist/spec/values.csv || exit 1; \
	    echo "     - 0.8"; \
	  done; \
	  echo; \
	} > $(BUFFER_INPUT_RUNS)/table.rst
	$(call splice_table,$(BUFFER_INPUT_DOC),$(BUFFER_INPUT_RUNS)/table.rst)
	! grep -q '| \(missed\|not measured\)' $(BUFFER_INPUT_RUNS)/drawn/spec/table.md $(BUFFER_INPUT_RUNS)/schematic/spec/table.md
