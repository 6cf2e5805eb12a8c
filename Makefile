PYTHON ?= python3
CORNER ?= tt
TEMP ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TEMP_FLAG := $(if $(TEMP),--temp $(TEMP))
IREF_FLAG := $(if $(IREF),--iref-scale $(IREF))
GAIN_FLAG := $(if $(GAIN_LOW),--gain-low $(GAIN_LOW))

.PHONY: all channel noise model thd-sweep bench crossings plots devices sizing test signoff layout pex rules clean

all: test

channel:
	signoff sim signoff/krespikeamp.toml channel --corner tt_1v20_37C

noise:
	$(PYTHON) -m krespike.bench noise --corner $(CORNER) $(TEMP_FLAG) $(GAIN_FLAG)

model:
	$(PYTHON) -m krespike.modelbench --corner $(CORNER) $(TEMP_FLAG)

# THD against amplitude at the three corners, outside CI, into doc/thd_sweep.md
thd-sweep:
	$(PYTHON) -m krespike.thdsweep

# Any bench at any corner, for example make bench BENCH=ac CORNER=ff TEMP=0 IREF=0.9 GAIN_LOW=1
bench:
	$(PYTHON) -m krespike.bench $(BENCH) --corner $(CORNER) $(TEMP_FLAG) $(IREF_FLAG) $(GAIN_FLAG)

# Each block's shortest bench at the crossings, outside CI, into doc/crossings.md
crossings:
	$(PYTHON) -m krespike.crossings

# Datasheet curves from the schematic benches, outside sign-off, into doc/plots/
plots:
	$(PYTHON) -m krespike.noisedensity
	$(PYTHON) -m krespike.curves

devices:
	$(PYTHON) -m krespike.devices --table

sizing:
	$(PYTHON) -m krespike.sizing

test:
	$(PYTHON) -m pytest -q tests

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/krespike_ota_core.py

pex:
	signoff extract signoff/krespike_ota_core.toml

rules:
	$(PYTHON) -m krespike.layout_rules build/layout/krespike_ota_core.gds

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
