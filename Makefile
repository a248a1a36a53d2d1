PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
CELL_DIR ?= $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd

IVERILOG ?= iverilog
PYTHON   ?= build/venv/bin/python
PYTHON3  ?= /usr/bin/python3
PYTHON_EXE ?= python3   # needs the klayout module, for the layout plot only
SIGNOFF  ?= signoff

CELL_VERILOG = $(CELL_DIR)/verilog/primitives.v $(CELL_DIR)/verilog/sky130_fd_sc_hd.v

SEQ_RTL = rtl/ophlna_seq.sv

.PHONY: all rtl venv test main sizing plots records layout crossings balun_sweep model flow

all: rtl venv layout model flow

rtl: build/rtl/seq_bank.vvp

# SIX SEQUENCERS FOR D_COSIM
# The kit's cell models go in as libraries, so the bank stays the only top module, which is
# the one that d_cosim connects to.
build/rtl/seq_bank.vvp: benches/seq_bank.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s seq_bank -o $@ benches/seq_bank.sv $(SEQ_RTL) \
		$(addprefix -l ,$(CELL_VERILOG))

# BEHAVIOURAL MODEL
OPENVAF ?= openvaf

model: build/model/ophlna.osdi

build/model/ophlna.osdi: model/ophlna.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# ROUTED SEQUENCER
# The stock OpenROAD flow, then the routed netlist with its wire capacitance for the sleep bench.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

FLOW_FILES = flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/routed_netlist.tcl \
	python/ophlna/routed_netlist.py

flow: build/flow/ophlna_seq_routed.spice

build/flow/ophlna_seq_routed.spice: $(SEQ_RTL) $(FLOW_FILES)
	PYTHON=$(PYTHON3) flow/run_flow.sh

# PYTHON ENVIRONMENT
venv: build/venv/.done

build/venv/.done: requirements.txt
	$(PYTHON3) -m venv build/venv
	PIP_NO_CACHE_DIR=1 build/venv/bin/pip install -q -r requirements.txt
	touch $@

# TESTS AND SIGN-OFF
# The configurations run side by side, each into its own log, which is printed once it ends.
# The open items are printed whatever the verdict, and the verdict is the exit status.
# Each configuration gets its share of the cores (-j) rather than all of them: a wake run on
# the extracted cores holds 1.4 to 1.8 GB, and eight at once on each of the two versions ran
# a 24 GB machine out of memory.
CONFIG_CORES = lna_core:1 lna_core_half:1 ophlna:4 ophlna_diff:4
CONFIGS = $(foreach entry,$(CONFIG_CORES),$(firstword $(subst :, ,$(entry))))

test: all
	PYTHONPATH=python $(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	@status=0; pids=""; \
		for entry in $(CONFIG_CORES); do \
			config=$${entry%%:*}; \
			$(SIGNOFF) run -j $${entry##*:} signoff/$$config.toml > build/logs/$$config.log 2>&1 & pids="$$pids $$!"; \
		done; \
		for pid in $$pids; do wait $$pid || status=1; done; \
		for config in $(CONFIGS); do echo; echo "SIGNOFF RUN $$config"; cat build/logs/$$config.log; done; \
		echo; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

# TYPICAL RF BENCH AND ONE WAKE-UP
# One LNA copy at the shortest supported setting; the six-copy wake bench runs in make test.
main: all
	$(SIGNOFF) sim signoff/ophlna.toml rf wake_single --corner tt --samples 0

# SIZING SWEEP AND DATASHEET PLOTS
sizing: all
	$(SIGNOFF) sim signoff/ophlna.toml sizing --corner tt

plots: all
	$(SIGNOFF) sim signoff/ophlna.toml rf_sweep wake model_records --corner tt --samples 0 \
		--out build/plots
	$(PYTHON) tools/plots.py build/plots/spec doc
	$(SIGNOFF) sim signoff/ophlna_diff.toml rf_sweep wake --corner tt --samples 0 \
		--out build/plots_diff
	$(PYTHON) tools/plots.py --differential build/plots_diff/spec doc
	$(PYTHON_EXE) tools/layout_plot.py build/layout/lna_core.gds doc/lna_core_layout.png
	$(PYTHON_EXE) tools/layout_plot.py build/layout/lna_core_half.gds doc/lna_core_half_layout.png

# LONG RECORDS ON THE MODEL
# IIP3 against input power, NF and gain from 1 to 2 GHz, and the gain with a blocker at
# 1.8 GHz; outside CI, and recorded in doc/datasheet.rst
records: all
	$(SIGNOFF) sim signoff/ophlna.toml model_records --corner tt --out build/records

# DRAWN CORES
# One script draws both cores from M1's finger count: 140 for lna_core, 70 for the half core
# of the differential version. The kit's generators report a clamped size only on stderr, so
# any such line fails the build.
MAGIC   ?= magic
MAGICRC  = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/lna_core.mag build/layout/lna_core_half.mag

build/layout/lna_core.mag: CORE_FINGERS = 140
build/layout/lna_core_half.mag: CORE_FINGERS = 70

build/layout/lna_core.mag build/layout/lna_core_half.mag: layout/lna_core.tcl
	@mkdir -p $(@D)
	CORE_FINGERS=$(CORE_FINGERS) LAYOUT_DIR=$(@D) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		> $(basename $@).log 2> $(basename $@).err
	@if grep -i "must be\|out of range\|error" $(basename $@).err; then rm -f $@; exit 1; fi
	@test -f $@

# CROSSINGS OF THE RANGES
# outside CI; the results are recorded in doc/benches.rst. The differential version's runs
# include its locked rows, so a row missed at a crossing fails the target once all have run.
crossings: DIFF_CROSSING_BENCHES = rf stability startup sleep wake
crossings: all
	$(PYTHON) tools/crossings.py signoff/ophlna.toml build/crossings/ophlna.toml
	$(SIGNOFF) sim build/crossings/ophlna.toml rf stability startup wake --samples 0 --out build/crossings/run
	$(PYTHON) tools/crossings.py --differential build/crossings
	@status=0; \
		$(SIGNOFF) sim build/crossings/ophlna_diff/ophlna_diff.toml $(DIFF_CROSSING_BENCHES) --samples 0 \
			--corner ss_cold,ff_hot_low_vdd,ff_cold_low_vdd,ss_hot_high_vdd --out build/crossings/ophlna_diff/run \
			|| status=1; \
		$(SIGNOFF) sim build/crossings/ophlna_diff_low_rc/ophlna_diff.toml $(DIFF_CROSSING_BENCHES) --samples 0 \
			--corner ss_hot_low_rc --out build/crossings/ophlna_diff_low_rc/run || status=1; \
		$(SIGNOFF) sim build/crossings/ophlna_diff_high_rc/ophlna_diff.toml $(DIFF_CROSSING_BENCHES) --samples 0 \
			--corner ff_cold_high_rc --out build/crossings/ophlna_diff_high_rc/run || status=1; \
		exit $$status

# BALUN ASSUMPTIONS
# The rf bench of ophlna_diff against the balun's k, Q and winding capacitance, one run a
# point in build/sweeps; outside CI, and written to doc/balun_sweeps.rst and doc/diff_nf_k_q.png
balun_sweep: all
	SIGNOFF=$(SIGNOFF) $(PYTHON) tools/balun_sweep.py
