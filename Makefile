PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
CELL_DIR ?= $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd

IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= build/venv/bin/python
PYTHON3  ?= /usr/bin/python3
PYTHON_EXE ?= python3   # needs the klayout module, for the layout plot only
SIGNOFF  ?= signoff

CELL_VERILOG = $(CELL_DIR)/verilog/primitives.v $(CELL_DIR)/verilog/sky130_fd_sc_hd.v
CELL_SPICE   = $(CELL_DIR)/spice/sky130_fd_sc_hd.spice
CELL_LIB     = $(CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DONT_USE     = -dont_use *lpflow* -dont_use *probe*   # power-domain and probe cells

SEQ_RTL = rtl/ophlna_seq.sv

.PHONY: all rtl synth venv test main sizing plots layout crossings

all: rtl synth venv layout

rtl: build/rtl/ophlna_seq.vvp build/rtl/seq_bank.vvp

synth: build/synth/ophlna_seq.spice

# SEQUENCER FOR D_COSIM
# The kit's cell models go in as libraries, so the sequencer stays the only top
# module, which is the one that d_cosim connects to.
build/rtl/ophlna_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ophlna_seq -o $@ $(SEQ_RTL) \
		$(addprefix -l ,$(CELL_VERILOG))

# SIX SEQUENCERS FOR THE WAKE BENCH
build/rtl/seq_bank.vvp: benches/seq_bank.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s seq_bank -o $@ benches/seq_bank.sv $(SEQ_RTL) \
		$(addprefix -l ,$(CELL_VERILOG))

# SEQUENCER AS CELLS
# abc in Yosys hangs when TMPDIR is long.
build/synth/ophlna_seq.v: $(SEQ_RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/synth/yosys.log -p "\
		read_liberty -lib $(CELL_LIB); \
		read_verilog -sv $(SEQ_RTL); \
		hierarchy -check -top ophlna_seq; \
		synth -top ophlna_seq -flatten; \
		dfflibmap -liberty $(CELL_LIB) $(DONT_USE); \
		abc -liberty $(CELL_LIB) $(DONT_USE); \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean -purge; \
		check -assert; \
		tee -o build/synth/ophlna_seq.stat stat -liberty $(CELL_LIB); \
		write_verilog -noattr -noexpr -nohex -nodec $@"

build/synth/ophlna_seq.spice: build/synth/ophlna_seq.v tools/synth_to_spice.py | build/venv/.done
	$(PYTHON) tools/synth_to_spice.py $< --cells $(CELL_SPICE) --liberty $(CELL_LIB) \
		--rename 'hold_cycles[0]=hold0' --rename 'hold_cycles[1]=hold1' -o $@

# PYTHON ENVIRONMENT
venv: build/venv/.done

build/venv/.done: requirements.txt
	$(PYTHON3) -m venv build/venv
	PIP_NO_CACHE_DIR=1 build/venv/bin/pip install -q -r requirements.txt
	touch $@

# TESTS AND SIGN-OFF
# The open items are printed whatever the verdict, and the verdict is the exit status.
test: all
	PYTHONPATH=python $(PYTHON) -m pytest -q tests
	status=0; \
		$(SIGNOFF) run signoff/lna_core.toml || status=$$?; \
		$(SIGNOFF) run signoff/ophlna.toml || status=$$?; \
		echo; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

# TYPICAL RF AND WAKE BENCHES
main: all
	$(SIGNOFF) sim signoff/ophlna.toml rf wake --corner tt --samples 0

# SIZING SWEEP AND DATASHEET PLOTS
sizing: all
	$(SIGNOFF) sim signoff/ophlna.toml sizing --corner tt

plots: all
	$(SIGNOFF) sim signoff/ophlna.toml rf_sweep wake --corner tt --samples 0
	$(PYTHON) tools/plots.py build/signoff/ophlna.sim.rf_sweep+wake/spec doc
	$(PYTHON_EXE) tools/layout_plot.py build/layout/lna_core.gds doc/lna_core_layout.png

# DRAWN CORE
# The kit's generators report a clamped size only on stderr, so any such line fails the build.
MAGIC   ?= magic
MAGICRC  = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/lna_core.mag

build/layout/lna_core.mag: layout/lna_core.tcl
	@mkdir -p $(@D)
	LAYOUT_DIR=$(@D) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2> $(@D)/magic.err
	@if grep -i "must be\|out of range\|error" $(@D)/magic.err; then rm -f $@; exit 1; fi
	@test -f $@

# CROSSINGS OF THE RANGES
# outside CI; the results are recorded in doc/benches.rst
crossings: all
	$(PYTHON) tools/crossings.py signoff/ophlna.toml build/crossings/ophlna.toml
	$(SIGNOFF) sim build/crossings/ophlna.toml rf stability startup wake --samples 0 --out build/crossings/run
