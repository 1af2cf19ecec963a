# Bobtrak: build the sequencer netlist, run the unit tests and sign off.

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/sequencer/sequencer.spice
DRAWN := lna sampler holdbuf
GDS := $(DRAWN:%=build/gds/%.gds)
export TMPDIR := /tmp

.PHONY: all sequencer layout flow test check receive crossings crossings-noise board powerdown datasheet noise-check clean

all: receive

sequencer: $(SEQUENCER)

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/yosys.log -c scripts/synth_sequencer.tcl

$(SEQUENCER): build/sequencer/sequencer.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $(STDCELL_SPICE) $@

layout: $(GDS)

# the script also redraws the cell pictures in doc/img
$(GDS) &: layout/draw_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py

# front end receiving a -60 dBm tone at typical
receive: $(SEQUENCER) $(GDS)
	signoff sim signoff/bobtrak.toml conv --corner typical --samples 0

# crossings, input range and mismatch, outside CI; writes doc/crossings.md
crossings: $(SEQUENCER) $(GDS)
	tclsh scripts/crossings.tcl 4

# benches that start in power-down at each process and limit of supply and temperature, outside CI
powerdown: $(SEQUENCER) $(GDS)
	tclsh scripts/crossings.tcl 4 powerdown

# the noise figure and the LNA's loop at the four crossings, outside CI; its own section of doc/crossings.md
crossings-noise: $(SEQUENCER) $(GDS)
	tclsh scripts/crossings.tcl 4 noise

# S11, gain and noise figure with each board part at either end of its tolerance, outside CI; its own section of doc/crossings.md
board: $(SEQUENCER) $(GDS)
	tclsh scripts/crossings.tcl 4 board

# datasheet curves, outside CI; runs into build/datasheet, writes doc/img/ds_*.png
datasheet: $(SEQUENCER) $(GDS)
	python3 scripts/datasheet_plots.py

# seeded transient check of the noise estimate at typical, outside CI, about 100 minutes
noise-check: $(SEQUENCER) $(GDS)
	signoff sim noise/noise_check.toml noise_transient --corner typical --out build/noise_check

# sequencer through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

test:
	python3 -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn once all have ended.
check: $(SEQUENCER) $(GDS) test
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
