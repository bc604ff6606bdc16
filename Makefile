# eurus-driver

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables layout rules layout-png pytest signoff pending test typical powerdown follower polarity crossings clean

all: tables layout

# sizing tables from sg13_lv sweeps
tables:
	$(PYTHON) scripts/gmid_tables.py --corners tt ss_cold ff_cold

# the drawn core, from the core's schematic
layout:
	$(PYTHON) layout/eurus_core.py --out build/layout/eurus_core.gds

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

# power-down current, wake-up, toggling and the input sweep with PD asserted
powerdown:
	@for bench in pd_current wake pd_toggle pd_sweep; do \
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

clean:
	rm -rf build
