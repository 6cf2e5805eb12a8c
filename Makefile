PYTHON ?= python3
CORNER ?= tt
TEMP ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TEMP_FLAG := $(if $(TEMP),--temp $(TEMP))
IREF_FLAG := $(if $(IREF),--iref-scale $(IREF))
GAIN_FLAG := $(if $(GAIN_LOW),--gain-low $(GAIN_LOW))
GDS := build/layout/krespike_ota_core.gds
STAGE_GDS := build/layout/krespike_ota_stage2.gds
COSIM := build/cosim/krespike_sequencer.vvp
PACKAGES := build/requirements.stamp
DRAW := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all cosim timing array-gates channel noise model sequencer flow thd-sweep bench crossings electrodes plots recovery devices sizing area test signoff layout pex rules clean

all: test

# Every target that simulates a drawn leaf builds its layout first, and every Python step installs
# the packages of requirements.txt once.
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

$(GDS): layout/krespike_ota_core.py layout/drawing.py
	$(DRAW) layout/krespike_ota_core.py

$(STAGE_GDS): layout/krespike_ota_stage2.py layout/drawing.py
	$(DRAW) layout/krespike_ota_stage2.py

# The sequencer's RTL for the array bench's d_cosim
$(COSIM): rtl/krespike_sequencer.sv benches/krespike_sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/krespike_sequencer_cosim.sv rtl/krespike_sequencer.sv

cosim: $(COSIM)

# One slot of the multiplexer from the sequencer's RTL, into doc/plots/slot_timing.png
timing: $(PACKAGES)
	$(PYTHON) -m krespike.timing

channel: $(GDS) $(STAGE_GDS) $(PACKAGES)
	signoff sim signoff/krespikeamp.toml channel --corner tt_1v20_37C

noise: $(PACKAGES)
	$(PYTHON) -m krespike.bench noise --corner $(CORNER) $(TEMP_FLAG) $(GAIN_FLAG)

model: $(PACKAGES)
	$(PYTHON) -m krespike.modelbench --corner $(CORNER) $(TEMP_FLAG)

# Sequencer testbench and reset test in Icarus, into build/sequencer
sequencer:
	$(PYTHON) -m krespike.sequencer build/sequencer

# THD against amplitude at the three corners, outside CI, into doc/thd_sweep.md
thd-sweep: $(PACKAGES)
	$(PYTHON) -m krespike.thdsweep

# Any bench at any corner, for example make bench BENCH=ac CORNER=ff TEMP=0 IREF=0.9 GAIN_LOW=1
bench: $(PACKAGES)
	$(PYTHON) -m krespike.bench $(BENCH) --corner $(CORNER) $(TEMP_FLAG) $(IREF_FLAG) $(GAIN_FLAG)

# Each block's shortest bench at the crossings, outside CI, into doc/crossings.md
crossings: $(GDS) $(PACKAGES)
	$(PYTHON) -m krespike.crossings

# Band against the site electrode, local reference and common-mode conversion, extracted core, outside CI,
# into doc/electrodes.md and doc/plots/site_band.png
electrodes: $(GDS) $(PACKAGES)
	$(PYTHON) -m krespike.electrodes

# Datasheet curves outside sign-off, into doc/plots/: noise density schematic, the rest with the core extracted
plots: $(PACKAGES)
	$(PYTHON) -m krespike.noisedensity
	$(PYTHON) -m krespike.curves

# Recovery from a site step against out's offset, with and without settle, tt, extracted core, outside CI,
# into doc/plots/settle_recovery.png and the table on stdout
recovery: $(GDS) $(PACKAGES)
	$(PYTHON) -m krespike.recovery

devices: $(PACKAGES)
	$(PYTHON) -m krespike.devices --table

sizing: $(PACKAGES)
	$(PYTHON) -m krespike.sizing

# Drawn core from its GDS, capacitors from their sizes, the rest estimated
area: $(GDS) $(PACKAGES)
	$(PYTHON) -m krespike.area

# The sequencer through the kit's stock OpenROAD flow, outside sign-off, into build/flow
flow:
	$(PYTHON) -m krespike.flow

# The array bench on the flow's gate netlist of the sequencer, outside CI, at tt, into doc/array_gates.md
array-gates: $(GDS) $(PACKAGES)
	$(PYTHON) -m krespike.flow
	$(PYTHON) -m krespike.arraygates

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Always redrawn, because a layout fault patches a script in a copy whose GDS may look newer
layout:
	$(DRAW) layout/krespike_ota_core.py
	$(DRAW) layout/krespike_ota_stage2.py

pex: $(GDS) $(STAGE_GDS)
	signoff extract signoff/krespike_ota_core.toml
	signoff extract signoff/krespike_ota_stage2.toml

rules: $(GDS) $(STAGE_GDS) $(PACKAGES)
	$(PYTHON) -m krespike.layout_rules $(GDS)
	$(PYTHON) -m krespike.layout_rules $(STAGE_GDS)

signoff: $(GDS) $(STAGE_GDS) $(COSIM) $(PACKAGES)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
