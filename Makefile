# dobbin-taps build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/dobbin_taps.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists cosim layout extracted rules test sweep plots monte-carlo coarse-mismatch crossings clean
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

# the datasheet's plots, each naming its run:
# $(call datasheet_plots,LINEARITY_TT,SETTLING_SS_COLD,SETTLING_SS_HOT,STABILITY_TT,OUT_FOLDER,RUN_NAME,GDS_FOLDER)
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
define datasheet_plots
	@mkdir -p $(5)
	$(PY) doc/plots/plot_linearity.py --run "$(strip $(6))" $(1) $(5)/linearity_tt.png
	$(PY) doc/plots/plot_settling.py --run "$(strip $(6))" $(5)/settling_slow.png $(2) $(3)
	$(PY) doc/plots/plot_loop.py --run "$(strip $(6))" $(4) $(5)/obuf_loop_tt.png
	for cell in $(DRAWN); do \
	  $(PY) doc/plots/plot_layout.py --run "$(strip $(6))" --layer-properties $(LAYER_PROPERTIES) \
	    $(7)/$$cell.gds $$cell $(5)/$${cell}_layout.png || exit 1; \
	done
endef

# main job: the datasheet's runs, plotted under build/plots (make plots refreshes the committed ones)
SIM := $(BUILD)/signoff/dobbin_taps.sim
SWEEP_PLOTS := $(BUILD)/plots
HEAD_COMMIT = $(shell git describe --always --dirty 2>/dev/null || echo unknown)
sweep: netlists cosim extracted $(VENV_DONE)
	signoff sim $(CONFIG) linearity --corner tt --out $(SIM).linearity
	signoff sim $(CONFIG) settling --corner ss_cold --out $(SIM).settling_ss_cold
	signoff sim $(CONFIG) settling --corner ss_hot --out $(SIM).settling_ss_hot
	signoff sim $(CONFIG) stability --corner tt --out $(SIM).stability
	$(call datasheet_plots,$(SIM).linearity/spec/linearity/tt,$(SIM).settling_ss_cold/spec/settling/ss_cold,\
	  $(SIM).settling_ss_hot/spec/settling/ss_hot,$(SIM).stability/spec/stability/tt,$(SWEEP_PLOTS),\
	  signoff sim by make at commit $(HEAD_COMMIT),$(BUILD)/layout)

# committed plots of doc/plots from a whole sign-off run and the drawn cells beside it, for example
# make plots RUN=build/signoff/dobbin_taps COMMIT=1a2b3c4 (OUT=folder writes elsewhere). The layout
# plots take the GDS of the run's own checkout (build/layout beside build/signoff), not this one's.
PLOT_GDS = $(abspath $(RUN)/../../layout)
plots: RUN := $(BUILD)/signoff/dobbin_taps
plots: COMMIT :=
plots: RUN_NAME = signoff run --release at commit $(COMMIT)
plots: OUT := doc/plots
plots: $(VENV_DONE)
	@test -n "$(COMMIT)" || { echo "plots: COMMIT must name the commit of the sign-off run in $(RUN)"; exit 1; }
	@test -d $(RUN)/spec || { echo "plots: no sign-off run in $(RUN)"; exit 1; }
	@for cell in $(DRAWN); do test -f $(PLOT_GDS)/$$cell.gds || { echo "plots: no $$cell.gds beside the run in $(PLOT_GDS)"; exit 1; }; done
	$(call datasheet_plots,$(RUN)/spec/linearity/tt,$(RUN)/spec/settling/ss_cold,$(RUN)/spec/settling/ss_hot,\
	  $(RUN)/spec/stability/tt,$(OUT),$(RUN_NAME),$(PLOT_GDS))
	$(PY) doc/plots/plot_boundaries.py --run "$(RUN_NAME)" $(RUN)/spec/boundaries $(OUT)/boundaries_trim.png

# the model's long Monte Carlo, recorded in the datasheet with its histograms
MC_PARTS ?= 1000
monte-carlo: netlists extracted $(VENV_DONE)
	MODEL_MC_PARTS=$(MC_PARTS) MODEL_MC_SCALES=2,4,8,16,32,64 signoff sim $(CONFIG) model_mc --corner tt --samples 4 --out $(SIM).model_mc
	$(PY) doc/plots/plot_monte_carlo.py --run "make monte-carlo, $(MC_PARTS) parts a sample, at commit $(HEAD_COMMIT)" \
	  doc/plots/monte_carlo.png $(SIM).model_mc/spec/model_mc/tt_sample_*

# unit mismatch of the coarse string alone over 16 seeds, recorded in doc/design_notes.rst
coarse-mismatch: netlists
	signoff sim $(CONFIG) coarse_units --corner tt --samples 16

# each block's shortest bench at the crossings the locked corners do not make, recorded in doc/crossings.rst
# by doc/crossings.py build/crossings COMMIT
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
