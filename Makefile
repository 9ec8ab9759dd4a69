# =====================================================================
# ----------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the AROSH channel
# =====================================================================
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
KIT_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BUILD     := build
VENV      := $(BUILD)/venv
PYTHON    := $(CURDIR)/$(VENV)/bin/python
JOBS      ?= 4

# signoff's post scripts call python3, which must be the project's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL       := rtl/arosh_seq.sv
COSIM     := rtl/arosh_seq_cosim.sv

.PHONY: setup all rtl synth gds layout_png plots channel test pytest signoff oppoint crossed clean

all: setup rtl synth

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# The system Python is used where it exists, because a user's interpreter
# manager may not resolve without a home folder.
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	if [ -x /usr/bin/python3 ]; then base=/usr/bin/python3; else base=python3; fi; \
	$$base -m venv $(VENV) || { apt-get update && apt-get install -y python3-venv && $$base -m venv $(VENV); }
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/arosh_seq.vvp

$(BUILD)/rtl/arosh_seq.vvp: $(RTL) $(COSIM)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s arosh_seq_cosim $(RTL) $(COSIM)

synth: $(BUILD)/synth/arosh_seq.spice

$(BUILD)/synth/sky130_fd_sc_hd__tt_025C_1v80.lib: $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(@D)
	cp $< $@

$(BUILD)/synth/arosh_seq.json: $(RTL) flow/synth.ys $(BUILD)/synth/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -s flow/synth.ys

$(BUILD)/synth/arosh_seq.spice: $(BUILD)/synth/arosh_seq.json arosh/netlist.py | $(VENV)/.installed
	$(PYTHON) -m arosh.netlist $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@ --top arosh_seq \
	  --ports "clk rst_n pd disc cfg_fast cfg_settle cfg_lockout cfg_shd fast_csa fast_shaper shift gate"

# ----------------------------------------------------------------------------
# Discriminator layout
# ----------------------------------------------------------------------------

# klayout.db comes with the EDA image's Python, not with the project's venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

gds: $(BUILD)/gds/arosh_disc.gds

$(BUILD)/gds/arosh_disc.gds: layout/arosh_disc.py
	$(KLAYOUT_PYTHON) layout/arosh_disc.py --out $@

# The picture in doc/ is committed, so it is remade only on request
layout_png: $(BUILD)/gds/arosh_disc.gds layout/arosh_disc_png.py
	$(KLAYOUT_PYTHON) layout/arosh_disc_png.py --gds $< --out doc/arosh_disc_layout.png

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------

# The curves in doc/ are committed, so they are remade only on request
plots: all gds
	signoff sim signoff/arosh.toml gain walk wakeup rate --corner tt -j 2 --out $(BUILD)/plots
	$(PYTHON) -m arosh.plots $(BUILD)/plots --out doc

# ----------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

.PHONY: flow flow_png

flow:
	bash flow/run.sh $(BUILD)/flow

# The picture in doc/ is committed, so it is remade only on request
flow_png:
	$(KLAYOUT_PYTHON) flow/arosh_seq_png.py --gds $(BUILD)/flow/results/sky130hd/arosh_seq/base/6_final.gds \
	  --out doc/arosh_seq_layout.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

channel: all gds
	signoff sim signoff/arosh.toml channel --corner tt

# Both sequencer logic benches in Icarus, outside signoff, into build/logic
.PHONY: logic
logic:
	sh benches/logic.sh seq_bench
	sh benches/logic.sh seq_reset

test: pytest signoff

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

# Every configuration runs, so that a failure in the first still shows the
# others' checks
signoff: all gds
	status=0; \
	signoff run signoff/arosh.toml || status=1; \
	signoff run signoff/arosh_disc.toml || status=1; \
	signoff run signoff/arosh_crossed.toml || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Records too long for CI
# ----------------------------------------------------------------------------

# The datasheet's characteristics, from the last `make signoff`
.PHONY: characteristics
characteristics:
	$(PYTHON) -m arosh.results --rst signoff/arosh.toml $(BUILD)/signoff/arosh > $(BUILD)/characteristics.rst
	mv $(BUILD)/characteristics.rst doc/characteristics.rst

# Saturation margins of the signal path at every corner, written to doc/
oppoint: all
	$(PYTHON) -m arosh.oppoint --out doc/operating_points.rst

# Each block's shortest bench at the crossed corners, written to doc/
crossed: all gds
	$(PYTHON) -m arosh.crossed --record blocks

# The wake-up at every crossing of the supply's and temperature's ends with
# tt, ss and ff, written to doc/
.PHONY: wakeup_corners
wakeup_corners: all gds
	$(PYTHON) -m arosh.crossed --record wakeup --jobs $(JOBS)

# The model's threshold scans, pile-up and ENC against the detector, from
# its block runs at tt, written to doc/. A failed run is written down too.
.PHONY: model_records
model_records: all gds
	status=0; \
	signoff sim signoff/arosh.toml model --corner tt -j 2 --out $(BUILD)/model_records || status=$$?; \
	$(PYTHON) -m arosh.model_records --status $$status \
	  --parameters $(BUILD)/model_records/spec/model/tt/parameters.json --out doc/model_records.rst

clean:
	rm -rf $(BUILD)
