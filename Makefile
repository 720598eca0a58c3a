# ROMSI build and block benches

CORNERS = tt slow fast
SEQUENCER = build/romsi_sequencer.vvp
LAYOUT = build/layout/romsi_core.gds
CONFIGURATIONS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CLKGEN_RUNS = build/clkgen

PYTHON ?= python3
SWEEP_SAMPLES = build/signoff/romsi.sim.transfer/spec/transfer/tt/transfer_samples.txt

.PHONY: all banks layout layout-plot gmid test check sweep clkgen ota-gain clean

all: $(SEQUENCER) banks layout

# write the bank netlists, one MIM instance a unit
banks:
	$(PYTHON) tools/make_banks.py

# draw the core
layout: $(LAYOUT)

$(LAYOUT): layout/romsi_core.py
	$(PYTHON) layout/romsi_core.py

# render the drawn core for the documents
layout-plot: $(LAYOUT)
	$${PYTHON_EXE:-python3} layout/plot_core.py

# rebuild the gm/ID tables from ngspice sweeps (about two minutes)
gmid:
	$(PYTHON) tools/gmid.py

# unit tests of the measurement scripts
test: all
	$(PYTHON) -m pytest -q tests

# unit tests, then every signoff check of every configuration at every corner
# Each configuration runs even when one before it fails, and any failure fails the target.
check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@failed=""; \
	for configuration in $(CONFIGURATIONS); do \
	  echo "signoff run $$configuration"; \
	  signoff run $$configuration || failed="$$failed $$configuration"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

# convert the eight-point Csen sweep at tt and recover Csen from Vout
sweep: all
	signoff sim signoff/romsi.toml transfer --corner tt
	$(PYTHON) benches/measure.py recover $(SWEEP_SAMPLES)

# OTA gain over the output range at each corner
ota-gain: all
	for corner in $(CORNERS); do \
	  signoff sim benches/blocks.toml ota_gain --corner $$corner --out build/ota_gain/$$corner; \
	done
	! grep -q '| \(missed\|not measured\)' $(foreach corner,$(CORNERS),build/ota_gain/$(corner)/spec/table.md)

# compile the sequencer for d_cosim
$(SEQUENCER): rtl/romsi_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# run the clock generator bench at each corner
# signoff sim exits 0 on a missed row, so the table is written first and then every status is
# checked.
clkgen:
	for corner in $(CORNERS); do \
	  echo "clkgen at $$corner"; \
	  signoff sim benches/blocks.toml clkgen --corner $$corner --out $(CLKGEN_RUNS)/$$corner || exit 1; \
	done
	awk -F' [|] ' -v corners="$(CORNERS)" "$$CLKGEN_TABLE" \
	  $(foreach corner,$(CORNERS),$(CLKGEN_RUNS)/$(corner)/spec/table.md) > doc/clkgen.rst
	! grep -q '| \(missed\|not measured\)' \
	  $(foreach corner,$(CORNERS),$(CLKGEN_RUNS)/$(corner)/spec/table.md)

# format the three corner tables as one reStructuredText table
define CLKGEN_TABLE
BEGIN {
    count = split(corners, corner, " ")
}
FNR == 1 {
    file++
}
/^[|] / && FNR > 2 {
    sub(/^[|] /, ""); sub(/ [|]$$/, "")
    if (file == 1) {
        rows++; name[rows] = $$1; limit[rows] = $$2; unit[rows] = $$4
    }
    value = ($$3 == "") ? "none" : $$3
    if ($$8 !~ /^met/) value = value " (" $$8 ")"
    cell[file, $$1] = value
}
END {
    print "Clock generator timing"
    print "======================"
    print ""
    print "romsi_clkgen makes the two non-overlapping phases from the clock with a pair of"
    print "cross-coupled NAND gates. Two long-channel inverters in each branch set both the gap"
    print "and the lead of clk1a, which is taken ahead of them."
    print ""
    print "The table gives the figures of the schematic from benches/clkgen.sp, with 0.5 pF on"
    print "clk1, clk1_b, clk2 and clk2_b, 0.1 pF on clk1a and clk1a_b, and a 15 kHz clock through"
    print "2 kOhm with 20 ns edges. The limits are those of benches/blocks.toml. You can make the"
    print "table again with ``make clkgen``, which runs these commands::"
    print ""
    for (c = 1; c <= count; c++)
        print "    signoff sim benches/blocks.toml clkgen --corner " corner[c] " --out build/clkgen/" corner[c]
    print ""
    print ".. list-table::"
    print "   :header-rows: 1"
    print ""
    print "   * - Figure"
    print "     - Limit"
    print "     - Unit"
    for (c = 1; c <= count; c++)
        print "     - " corner[c]
    for (r = 1; r <= rows; r++) {
        print "   * - " name[r]
        print "     - " limit[r]
        print "     - " unit[r]
        for (c = 1; c <= count; c++)
            print "     - " ((c, name[r]) in cell ? cell[c, name[r]] : "none")
    }
}
endef
export CLKGEN_TABLE

clean:
	rm -rf $(SEQUENCER) $(CLKGEN_RUNS) build/ota_gain build/layout
