# dobbin-taps build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/dobbin_taps.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists cosim test sweep coarse-mismatch clean
all: netlists cosim sweep

netlists: $(NETLISTS)

cosim: $(BUILD)/cosim/dac_cal_cosim.so

# vlnggen names the library after its first .v file and passes no options through, so the
# FSM and its flat-port wrapper go in as one file
$(BUILD)/cosim/dac_cal_cosim.so: rtl/dac_cal.sv benches/cosim/dac_cal_cosim.v
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cat $^ > $(BUILD)/cosim/dac_cal_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen dac_cal_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }

# xschem wants a HOME with a .xschem folder, and undo in memory when many start at once
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# python for the tests and plots, kept inside the build folder
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	@touch $@

test: netlists cosim $(PY)
	$(PY) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# main job: the tt sweep and settling, with plots under doc/plots
sweep: netlists cosim $(PY)
	signoff sim $(CONFIG) linearity --corner tt
	signoff sim $(CONFIG) settling --corner ss_hot
	$(PY) doc/plots/plot_linearity.py $(BUILD)/signoff/dobbin_taps.sim.linearity/spec/linearity/tt doc/plots/linearity_tt.png

# unit mismatch of the coarse string alone over 16 seeds, recorded in doc/design_notes.rst
coarse-mismatch: netlists
	signoff sim $(CONFIG) coarse_units --corner tt --samples 16

clean:
	rm -rf $(BUILD)
