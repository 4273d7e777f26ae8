# Guest-rail build and checks

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(shell cut -d: -f1 xschem/cells.txt)

.PHONY: all venv generate netlist layout layout-plots pytest signoff sim model trim plots crossings mismatch mim-drawn test table clean

all: netlist

# Python environment
$(VENV)/.ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $@

venv: $(VENV)/.ready

# Regenerate the typed-out cells and fail when the committed copies differ
generate: venv
	$(PYTHON) scripts/gen_pass_array.py
	$(PYTHON) scripts/gen_cout_bank.py
	git diff --exit-code -- xschem/pass_array.sch xschem/cout_bank.sch

# Leaf netlists
netlist:
	scripts/netlist.sh

# Drawn blocks (build/layout/BLOCK/BLOCK.mag)
layout: venv
	scripts/layout.sh

# Pictures of the drawn blocks (doc/plots/layout_BLOCK.png)
layout-plots: layout
	scripts/plot_layout.sh

pytest: venv
	$(PYTHON) -m pytest -v tests

# Whole sign-off run of every configuration, then the open items
signoff: venv netlist layout
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Step and loop at the typical corner, with their plots
sim: venv netlist layout
	signoff sim signoff/guest_rail.toml step --corner tt
	signoff sim signoff/guest_rail.toml loop --corner tt --samples 0 --at iload=0,0.0002,0.005
	$(PYTHON) scripts/plot.py

# Model against transistors at the typical corner, with its plots
model: venv netlist layout
	signoff sim signoff/guest_rail.toml model --corner tt
	$(PYTHON) scripts/plot_model.py

# Reference trim at three corners, ten samples each, with its plots
# trimmed_reference misses in one sample (signoff/pending), so the exit status of the run is ignored
# here; the plot script fails when no sample left its trim.json.
trim: venv netlist layout
	-signoff sim signoff/guest_rail.toml trim --corner tt,ss_cold,ff_hot --samples 10 -j 3
	$(PYTHON) scripts/plot_trim.py build/signoff/guest_rail.sim.trim

# Datasheet curves: supply rejection, quiescent current against temperature, wake-up in both modes
# The zero-load psrr point misses psrr_100k, a row stated at 5 mA, and the zero-load wake at ss_cold
# misses wake_zero_load (signoff/pending), so those two exit statuses are ignored here; the plot
# script fails when a run left no raw file.
plots: venv netlist layout
	signoff sim signoff/guest_rail.toml psrr --corner tt
	-signoff sim signoff/guest_rail.toml psrr --corner tt --at iload=0,1e-3 --out build/signoff/guest_rail.sim.psrr_zero
	signoff sim signoff/guest_rail.toml iq --corner tt --at temp=-40,0,27,70,105
	-signoff sim signoff/guest_rail.toml wake --corner tt,ss_cold,ff_hot
	signoff sim signoff/guest_rail.toml wake --corner tt,ss_cold,ff_hot --at refsel=1 --out build/signoff/guest_rail.sim.wake_internal
	$(PYTHON) scripts/plot_datasheet.py

# Corner crossings outside CI (results in doc/crossings.md)
crossings: venv netlist layout
	scripts/crossings.sh

# Transition benches with five mismatch samples at ss_cold and ff_hot, outside CI
# (results in doc/notes/transitions_drawn.md)
mismatch: venv netlist layout
	scripts/mismatch.sh

# Step soon after EN with the ea's capacitors at their drawn values, outside CI
# (results in doc/notes/layout_mim_coupling.md)
mim-drawn: venv netlist layout
	scripts/mim_drawn.sh

# Results table of the README from the last sign-off run
table: venv
	$(PYTHON) scripts/results_table.py build/signoff/guest_rail/spec/table.md

test: generate netlist layout pytest signoff

clean:
	rm -rf build
