# eurus-driver

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables layout seq cosim seq-power rules layout-png pytest signoff pending test typical powerdown follower polarity crossings model plots characterize datasheet clean

all: tables layout seq cosim

# sizing tables from sg13_lv sweeps
tables:
	$(PYTHON) scripts/gmid_tables.py --corners tt ss_cold ff_cold

# the drawn core, from the core's schematic
layout:
	$(PYTHON) layout/eurus_core.py --out build/layout/eurus_core.gds

# the sequencer through the stock flow: timing and routing reports, gate-level checks, netlist for ngspice
seq:
	flow/run.sh

# the sequencer's gate netlist as an Icarus image for d_cosim in the wake and mode_change benches
# (after make seq)
SEQ_NETLIST := build/seq/orfs/results/ihp-sg13g2/eurus_seq/base/6_final.v
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cosim: build/cosim/eurus_seq.vvp

# The kit's models carry specify blocks that Icarus reports as unsupported, so its messages go to a log.
build/cosim/eurus_seq.vvp: benches/eurus_seq_cosim.v $(SEQ_NETLIST)
	@mkdir -p build/cosim
	iverilog -g2012 -s eurus_seq_cosim -o $@ benches/eurus_seq_cosim.v $(SEQ_NETLIST) \
		$(CELL_VERILOG)/sg13g2_udp.v $(CELL_VERILOG)/sg13g2_stdcell.v 2> build/cosim/iverilog.log \
		|| { grep -v "sorry: ifnone" build/cosim/iverilog.log; rm -f $@; exit 1; }

# the sequencer's gate netlist on the kit's transistors at tt, 1.2 V (about 17 min with its 0.25 ns step, after make seq)
seq-power:
	$(PYTHON) tests/seq/gate_power.py

# the project's own measure of LU.b and the wide-metal spacing on the core
rules: layout
	$(PYTHON) layout/rules.py build/layout/eurus_core.gds --top eurus_core

# picture of the drawn core for the documents
layout-png: layout
	$${PYTHON_EXE:-/opt/eda/bin/python3} scripts/layout_png.py build/layout/eurus_core.gds doc/eurus_core_layout.png

# measurement code tests
pytest:
	$(PYTHON) -m pytest -v tests

# every signoff configuration, whole, then the pending list whatever the verdict
signoff:
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# figures not yet met and parts not yet built
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all pytest rules signoff

# the driver's main job at the typical corner
typical:
	@for bench in function idle swing settle loop; do \
		signoff sim signoff/eurus.toml $$bench --corner tt || exit 1; \
	done

# power-down current, wake-up, toggling, the input sweep with PD asserted, and a mode change
powerdown:
	@for bench in pd_current wake pd_toggle pd_sweep mode_change; do \
		signoff sim signoff/eurus.toml $$bench --corner tt || exit 1; \
	done

# follower gain error, margin and offset
follower:
	@for bench in follower fol_loop; do \
		signoff sim signoff/eurus.toml $$bench --corner tt || exit 1; \
	done
	signoff sim signoff/eurus.toml fol_offset --corner tt --samples 50

# output-current polarity against PA-PB, with OUT held at VCM
polarity:
	signoff sim benches/blocks/core.toml polarity --corner tt

# shortest block benches at the crossings of the specification's ranges, outside CI
crossings:
	@for bench in bias_dc preamp_dc ea_gain replica_dc idle function swing pd_current wake; do \
		signoff sim benches/crossings/crossings.toml $$bench --samples 0 || exit 1; \
	done
	signoff sim benches/crossings/crossings.toml follower --samples 0 --at vdd=1.14
	signoff sim benches/crossings/crossings.toml loop fol_loop --samples 0 --at cload=2p,5p,20p

# the quiescent-current model at every corner into build/model, its rows at slow and cold (about 70 s
# a corner on 4 processes each)
model:
	signoff sim signoff/eurus.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/model

# datasheet plots from the sign-off benches, into doc/plots (about 20 min)
plots:
	$(PYTHON) scripts/plots.py -j 4

# the transistor benches, except those clocked at 20 MHz, on the all-schematic netlist without
# mismatch, for the datasheet's schematic table
characterize:
	signoff sim signoff/eurus.toml idle function swing settle loop rloop startup hd3 pd_toggle pd_sweep \
		follower fol_loop --schematic --samples 0 -j 4 --out build/characterize/schematic

# the datasheet's tables, from the last signoff run and make characterize
datasheet:
	$(PYTHON) scripts/datasheet_tables.py

clean:
	rm -rf build
