# dobbin-taps build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/dobbin_taps.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists cosim layout extracted rules test sweep monte-carlo coarse-mismatch crossings clean
all: netlists cosim extracted sweep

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
VENV_DONE := $(VENV)/installed
$(VENV_DONE): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	@touch $@

# drawn cells; comp.tcl calls python3 with klayout to add the rppd marker, so the venv goes first
DRAWN := ibuf comp
GDS := $(patsubst %,$(BUILD)/layout/%.gds,$(DRAWN))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(GDS)

$(BUILD)/layout/%.gds: layout/%.tcl $(VENV_DONE)
	@mkdir -p $(BUILD)/layout
	rm -f $@
	PATH=$(abspath $(VENV))/bin:$$PATH magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# Magic's extraction, then its fingers merged back into one device a group for the macro's benches
EXTRACTED := $(patsubst %,$(BUILD)/extracted/%_merged.spice,$(DRAWN))
extracted: $(EXTRACTED)

$(BUILD)/extracted/%_merged.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# LU.b and the wide-line spacing in the specification's own form, on both drawn cells
rules: $(GDS) $(VENV_DONE)
	@for cell in $(DRAWN); do $(PY) layout/own_rules.py $(BUILD)/layout/$$cell.gds $$cell || exit 1; done

# every configuration runs with the release bars, and any failure decides the exit status
test: netlists cosim extracted $(VENV_DONE)
	$(PY) -m pytest -q tests
	$(MAKE) rules
	@status=0; \
	for config in signoff/ibuf.toml signoff/comp.toml $(CONFIG); do \
	  signoff run $$config --release || status=1; \
	done; \
	echo "open items (signoff/pending):"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	exit $$status

# main job: the datasheet's runs and plots under doc/plots
SIM := $(BUILD)/signoff/dobbin_taps.sim
sweep: netlists cosim extracted $(VENV_DONE)
	signoff sim $(CONFIG) linearity --corner tt --out $(SIM).linearity
	signoff sim $(CONFIG) settling --corner ss_cold --out $(SIM).settling_ss_cold
	signoff sim $(CONFIG) settling --corner ss_hot --out $(SIM).settling_ss_hot
	signoff sim $(CONFIG) stability --corner tt --out $(SIM).stability
	$(PY) doc/plots/plot_linearity.py $(SIM).linearity/spec/linearity/tt doc/plots/linearity_tt.png
	$(PY) doc/plots/plot_settling.py doc/plots/settling_slow.png \
	  $(SIM).settling_ss_cold/spec/settling/ss_cold $(SIM).settling_ss_hot/spec/settling/ss_hot
	$(PY) doc/plots/plot_loop.py $(SIM).stability/spec/stability/tt doc/plots/obuf_loop_tt.png

# the model's long Monte Carlo, recorded in the datasheet with its histograms
MC_PARTS ?= 1000
monte-carlo: netlists extracted $(VENV_DONE)
	MODEL_MC_PARTS=$(MC_PARTS) MODEL_MC_SCALES=2,4,8,16,32,64 signoff sim $(CONFIG) model_mc --corner tt --samples 4 --out $(SIM).model_mc
	$(PY) doc/plots/plot_monte_carlo.py doc/plots/monte_carlo.png $(SIM).model_mc/spec/model_mc/tt_sample_*

# unit mismatch of the coarse string alone over 16 seeds, recorded in doc/design_notes.rst
coarse-mismatch: netlists
	signoff sim $(CONFIG) coarse_units --corner tt --samples 16

# each block's shortest bench at the crossings the locked corners do not make, recorded in doc/crossings.rst
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_cold_bcs ss_hot_bcs ff_hot_wcs
CROSSING_BENCHES := ibuf_range obuf_step comparator level_shift coarse_units stability
# each run's whole output goes to its log beside its folder, so that signoff's exit status is kept;
# any run that fails (a missed row, a failed simulation, a bench that does not exist) fails the target
crossings: netlists cosim extracted
	@mkdir -p $(BUILD)/crossings; status=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  run=$(BUILD)/crossings/$$bench.$$corner; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --out $$run > $$run.log 2>&1 \
	    || { status=1; echo "FAILED: $$bench at $$corner, see $$run.log"; tail -n 5 $$run.log; }; \
	  grep -E "^row |^$$bench " $$run.log; \
	done; done; \
	exit $$status

clean:
	rm -rf $(BUILD)
