SHELL := /bin/bash
CONFIG := signoff/rudder.toml
IVERILOG ?= iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3

.PHONY: all setup logic layout layout-png channel test pytest signoff crossings threshold-halfstep noise-shares datasheet clean

all: logic

# SET-UP
# signoff, ngspice, Icarus and OpenROAD come with the machine image; pytest and matplotlib are installed here.
# The distribution's python3 refuses packages outside a virtual environment, so every Python step runs
# from one under build/ that also sees the system's KLayout module and NumPy.
setup: $(VENV)/installed

$(VENV)/installed:
	@for tool in signoff ngspice $(IVERILOG) vvp openroad yosys python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest==9.2.0 matplotlib==3.11.2
	$(PYTHON) -c "import klayout.db, klayout.lay, numpy, matplotlib, pytest"
	touch $@

# LOGIC FOR CO-SIMULATION
logic: build/channel_logic.vvp build/channel_group_logic.vvp

build/channel_logic.vvp: rtl/synapse.sv benches/channel_logic.sv benches/channel_patterns.svh
	@mkdir -p build
	$(IVERILOG) -g2012 -I benches -s channel_logic -o $@ $(filter %.sv,$^)

build/channel_group_logic.vvp: rtl/synapse.sv benches/channel_group_logic.sv benches/channel_patterns.svh
	@mkdir -p build
	$(IVERILOG) -g2012 -I benches -s channel_group_logic -o $@ $(filter %.sv,$^)

# LAYOUT
# Every drawn block has its own klayout.db script. The PNGs in doc/ are drawn from those GDS and committed.
BLOCKS := $(sort $(basename $(notdir $(filter-out layout/primitives.py layout/png.py,$(wildcard layout/*.py)))))

layout: setup
	@mkdir -p build/layout
	@for block in $(BLOCKS); do \
	  echo "$(PYTHON) layout/$$block.py build/layout/$$block.gds"; \
	  $(PYTHON) layout/$$block.py build/layout/$$block.gds || exit 1; \
	done

layout-png: layout
	@for block in $(BLOCKS); do \
	  $(PYTHON) layout/png.py build/layout/$$block.gds doc/$${block}_layout.png $$block || exit 1; \
	done

# MAIN JOB
# The whole channel at the typical corner. Its 32 patterns run as eight groups of four side by side,
# each from an operating point with the supplies up and the synapse in reset, and each group prints
# its spins as it ends. CI's channel bench keeps the supply ramp and runs every pattern in one run.
CHANNEL_GROUPS := 0 1 2 3 4 5 6 7
CHANNEL_JOBS ?= 8

channel: setup logic layout
	@mkdir -p build
	cat signoff/rudder.toml benches/channel_groups.toml > build/channel_groups.toml
	@printf '%s\n' $(CHANNEL_GROUPS) | xargs -P $(CHANNEL_JOBS) -I GROUP sh -c '\
	  signoff sim build/channel_groups.toml channel_group --corner tt -j 1 --at group=GROUP \
	    --out build/signoff/channel_groupGROUP > build/channel_groupGROUP.txt 2>&1; \
	  echo $$? > build/channel_groupGROUP.status; \
	  grep -h "^channel pattern" build/signoff/channel_groupGROUP/spec/channel_group/*/run.log'; \
	status=0; \
	for group in $(CHANNEL_GROUPS); do \
	  [ "$$(cat build/channel_group$$group.status)" = 0 ] || { echo "group $$group failed, see build/channel_group$$group.txt"; status=1; }; \
	done; \
	cat build/signoff/channel_group*/spec/channel_group/*/run.log | grep -h "^channel pattern" | sort -k3n > build/channel_tt.txt; \
	echo "patterns printed: $$(wc -l < build/channel_tt.txt) of 32"; \
	correct=$$(cat build/signoff/channel_group*/spec/channel_group/*/run.log | \
	  awk '/^patterns_correct/ {sum += $$3} END {print sum + 0}'); \
	echo "patterns_correct = $$correct of 32"; \
	[ "$$(wc -l < build/channel_tt.txt)" = 32 ] && [ "$$correct" = 32 ] || status=1; \
	exit $$status

# TESTS
test: setup
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs side by side, each with its own log, and the logs follow in turn. Each line of
# times gives a configuration's wall and CPU seconds (its simulators included).
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))
TIMES := $(patsubst signoff/%.toml,build/%.time,$(CONFIGS))

signoff: logic layout
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( TIMEFORMAT="$$name %R %U %S"; \
	    { time signoff run $$config > build/$$name.log 2>&1; echo $$? > build/$$name.status; } 2> build/$$name.time ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.log; \
	  [ "$$(cat build/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "TIMES (configuration, wall s, user s, system s)"; \
	cat $(TIMES); \
	awk '{cpu += $$3 + $$4} END {printf "sum of run times: %.1f CPU-minutes\n", cpu / 60}' $(TIMES); \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

# CROSSINGS
# Outside CI: each block's short bench at the crossings of the specification's ranges, written to
# doc/crossings.rst, failures too.
crossings: setup logic layout
	cat signoff/rudder.toml benches/crossing_corners.toml > build/crossings.toml
	$(PYTHON) benches/crossings.py 4

# THRESHOLD AT HALF THE STEP
# Outside CI: the trip code at every corner with max_step at 0.05 ns and at 0.025 ns, which must agree.
# Every step limit of the deck scales with max_step, the coarse one between decisions too.
threshold-halfstep: layout
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) threshold --samples 0 --at max_step=5e-11,2.5e-11 \
	  --out build/signoff/threshold_halfstep | tee build/threshold_halfstep.txt

# NOISE SHARES
# Outside CI: each device group's share of the output noise, on the schematics at every corner.
noise-shares: setup layout
	cat signoff/rudder.toml benches/noise_shares.toml > build/noise_shares.toml
	set -o pipefail; signoff sim build/noise_shares.toml noise_shares --schematic --out build/signoff/noise_shares \
	  | tee build/noise_shares.txt

# DATASHEET
# Outside CI: the model, amp and DAC runs behind the datasheet's plots, drawn into doc/ by doc/plots.py.
# The benches run one after another, because each already runs its three corners in parallel.
datasheet: setup logic layout layout-png
	@mkdir -p build
	set -o pipefail; \
	signoff sim $(CONFIG) model --out build/signoff/datasheet_model | tee build/datasheet_model.txt && \
	signoff sim $(CONFIG) amp --out build/signoff/datasheet_amp | tee build/datasheet_amp.txt && \
	signoff sim $(CONFIG) dac --samples 0 --out build/signoff/datasheet_dac | tee build/datasheet_dac.txt
	$(PYTHON) doc/plots.py build/signoff doc

clean:
	rm -rf build
