# dobbin-taps

dobbin-taps is a 10-bit voltage-output DAC hard macro for a mixed-signal microcontroller on IHP SG13G2,
built from 3.3 V sg13_hv devices. A 32-unit rppd coarse string between VREFL (0.2 V) and VREFH (1.7 V)
is tapped by two unity-gain interpolation buffers that leapfrog along it: buffer A only sits on even
taps and buffer B on odd taps, so at a coarse boundary one buffer stays put and the other jumps two taps
over it. The buffers drive the two ends of a 32-tap fine string, and a two-stage Miller buffer drives the
pin into 50 pF in parallel with 10 kOhm. A static buffer offset then never enters a boundary step. Each
buffer has a 6-bit current trim, which the calibration FSM `dac_cal` sets at start-up through a
comparator against the mid-scale tap. One LSB is 1.465 mV.

```
VREFH -+                      TRIM_A[5:0]
       | coarse_string        +------+
       +- tree A (even taps) -+ ibuf +- FA -+
 32 x  |                      +------+      | fine_string        +------+
 rppd  +- tree B (odd taps) --+ ibuf +- FB -+ 32 taps, tree -----+ obuf +-- VOUT (50 pF || 10 kOhm)
       |                      +------+      +-----------         +------+
VREFL -+                      TRIM_B[5:0]
       +- T16 (mid tap) --------+----------- comp -- cmp -- dac_cal (FSM, VDDD) -- trims, cal, sel_b, strobe
                    FA or FB ---+  (sel_b)
CODE[9:0], trims and controls cross from VDDD to VDDA in level shifters (lsup); cmp returns through lsdn.
EN crosses in one more lsup and turns every static current of the core off; dac_cal keeps the trim words.
```

The design is described in `doc/`: the datasheet (`doc/datasheet.rst`), the review of the plan
(`doc/design_review.rst`), the failures met while designing (`doc/design_notes.rst`) and the runs at
the crossings of the operating ranges (`doc/crossings.rst`).

## Results

Release 0.4 split the boundaries bench in two ngspice processes, a calibration deck on `cal_core`
and the whole core, and added the power-down mode: a pin EN turns the analog core off with the trim
words kept in `dac_cal`, which waits a wake interval of 67 clocks after EN rises before its first
decision. Release 0.5 part 1 carries the repairs of the review of release 0.4. The coarse units are
8 um by 30.74 um of rppd, four times the area, which took the worst endpoint INL at the boundary codes
from 0.799 to 0.463 LSB. The boundaries bench holds CAL_BUSY and CAL_FAIL at every corner and sample
and reports offset and gain error against the pin voltages. The linearity bench also runs the
calibration deck and holds its comparator preamp, strobe by strobe, and its words against the whole
macro's. Settling sees every stuck code bit, the logic bench checks three clocks between a trim change
and a strobe, `ibuf_range` measures the largest source resistance at a buffer input over every coarse
code, and the model's Monte Carlo draws each buffer's offset against level and output resistance.
Every figure below comes from one whole run of
`make test` in `.ci/run` on a clean clone. `doc/performance.py` writes this table and the
datasheet's table of every row (`doc/performance.rst`) from that run. "Macro" is the whole core with
`ibuf` and `comp` extracted (Magic, capacitance only, fingers merged, no well capacitance) and every
other block as its schematic, and "extracted" a drawn cell alone in its own configuration.

<!-- results: written by doc/performance.py from one sign-off run, do not edit -->

From `signoff run --release` of commit `4cdb2b6` in `.ci/run`, worst over the corners and samples.

| Row | Limit | Worst figure, where | Source, bench |
|---|---|---|---|
| INL after calibration | at most 1 LSB | 0.1331 LSB, ff_hot | macro, `linearity` |
| DNL after calibration | at most 0.5 LSB | 0.135 LSB, ff_hot | macro, `linearity` |
| DNL, trims at mid-code | reported | 0.135 LSB, ff_hot | macro, `linearity` |
| DNL at coarse boundaries after calibration | at most 0.5 LSB | 0.143 LSB, ff_hot sample 4 | macro, `boundaries` |
| DNL at coarse boundaries, trims at mid-code | reported | 0.143 LSB, ff_hot sample 4 | macro, `boundaries` |
| Endpoint INL at the boundary codes after calibration | at most 1 LSB | 0.4634 LSB, tt sample 6 | macro, `boundaries` |
| Endpoint INL at the boundary codes, trims at mid-code | reported | 2.993 LSB, ff_hot sample 2 | macro, `boundaries` |
| Residual offset between buffers after calibration | at most 0.5 mV | 0.2935 mV, tt sample 3 | macro, `boundaries` |
| Calibration deck against whole deck, FA and FB at T16 | at most 5 uV | 0.9 uV, ff_hot sample 1 | macro, `boundaries` |
| Calibration deck against whole deck, comparator preamp | at most 5 uV | 1.127 uV, ff_hot sample 5 | macro, `boundaries` |
| Calibration deck against the macro, preamp at each strobe | at most 20 uV | 0.9447 uV, ff_hot | macro, `linearity` |
| Calibration deck against the macro, trim words | at most 0 | 0, tt | macro, `linearity` |
| CAL_FAIL at the end of each boundaries calibration | at most 0 | 0, tt sample 1 | macro, `boundaries` |
| Offset error at code 0 after calibration, pin voltages | reported | -2.542 LSB, ss_hot sample 2 | macro, `boundaries` |
| Gain error from code 0 to 1023 after calibration, pin voltages | reported | -0.4754 LSB, ff_hot sample 3 | macro, `boundaries` |
| Full-scale settling to 0.5 LSB | at most 2 us | 1.132 us, ss_hot | macro, `settling` |
| Full-scale settling, stretch | at most 1 us (stretch) | 1.132 us, ss_hot | macro, `settling` |
| Phase margin, output buffer | at least 55 deg | 66.26 deg, ff_hot | macro, `stability` |
| Phase margin, interpolation buffer A | at least 55 deg | 75.25 deg, ss_cold | macro, `stability` |
| Phase margin, interpolation buffer B | at least 55 deg | 76.99 deg, ss_cold | macro, `stability` |
| Largest source resistance at a buffer input, string in place | reported | 34.36 kOhm, ss_hot | ibuf extracted, `ibuf_range` |
| Supply current at mid-scale, load excluded | at most 600 uA | 518.9 uA, tt | macro, `supply` |
| Model against transistor INL | at most 0.15 LSB | 0.04653 LSB, tt | model and macro, `model` |
| Model against transistor DNL | at most 0.05 LSB | 0.00435 LSB, tt | model and macro, `model` |
| Comparator input noise, estimate from .noise | at most 0.3 mV (stretch) | 0.04744 mV, ff_hot | comp extracted, `comparator` |
| CAL_FAIL at the end of the macro's calibration | at most 0 | 0, tt | macro, `linearity` |
| VDDA current with EN low, IBIAS source off | at most 1 uA | 0.274 uA, ff_hot | macro, `power_down` |
| IBIAS pin with EN low, source left on | at most 0.1 V | 0.01091 V, ss_hot | macro, `power_down` |
| Current out of VREFH with EN low | at most 0.1 uA | 0.005554 uA, ff_hot | macro, `power_down` |
| Current into VOUT at 0.2 V with EN low | at most 0.1 uA | 0.006701 uA, ff_hot | macro, `power_down` |
| Current into VOUT at 1.7 V with EN low | at most 0.1 uA | 0.004533 uA, tt | macro, `power_down` |
| Power-down switch at VREFL, EN high | at most 10 Ohm | 7.26 Ohm, ss_hot | macro, `power_down` |
| EN rising to VOUT within 0.5 LSB, codes 528 and 1023 | at most 10 us | 2.834 us, ss_hot | macro, `settling` |
| Code 528 after a power-down cycle against before | at most 0.1 LSB | 1.3e-05 LSB, ss_hot | macro, `settling` |
| Start-up with dac_cal in the loop, probe codes | at most 1 LSB | 0.09932 LSB, tt | macro, `startup` |
| Reset with EN low: request pending until EN rises | at least 1 | 1, tt | macro, `startup` |
| Reset with EN low: EN rising to the first strobe | at least 10 us | 14.1 us, tt | macro, `startup` |
| VDDA 20 us after reset, probe codes after the retry | at most 1 LSB | 0.09932 LSB, tt | macro, `startup_late` |
| Self-checking bench of dac_cal, failed checks | at most 0 | 0, logic simulation, no analog corner | RTL in Icarus, `logic` |
| dac_cal's wait from EN rising to its first strobe | at least 10 us | 14.06 us, logic simulation, no analog corner | RTL in Icarus, `logic` |
| Routed dac_cal, setup slack at slow and fast corners | at least 0 ns | 7.759 ns, slow and fast corners of one flow run | routed netlist, `flow` |
| Routed dac_cal, hold slack at slow and fast corners | at least 0 ns | 0.117 ns, slow and fast corners of one flow run | routed netlist, `flow` |
| Drawn ibuf alone, phase margin | at least 55 deg | 72.35 deg, ss_cold | ibuf extracted, `ibuf_range` |
| Drawn comp alone, decision time | at most 100 ns | 2.048 ns, ss_hot | comp extracted, `comparator` |

<!-- end of results -->

The clean-clone run of `.ci/run` at commit `4cdb2b6`, with an empty HOME and `../shared` beside it,
took 1,648 s (27 minutes) on 8 cores and 171.5 minutes of CPU time (169.9 user, 1.6 system, as
`.ci/run` prints it). `signoff run --release` ended in `SIGNOFF PASS` on `signoff/ibuf.toml`,
`signoff/comp.toml` and `signoff/dobbin_taps.toml`. By the run folders' file times the boundaries
bench took 55 of those minutes (24 samples of about 2.3 minutes), linearity 30, settling 13, the model
bench 12, stability 10, the two start-up runs 17, the Monte Carlo 10 and the flow 9. That is within
the architecture's aim of about 180 core-minutes, and spread over 2 cores it would take about 86
minutes, within CI's 120. The run of `dc65711`, a few commits earlier with the same circuits and
benches and the same figures in every row, took 185.4 core-minutes and 1,841 s, and the later run of
`a88b663`, which adds only a datasheet bullet, took 185.4 core-minutes and 1,867 s, and that of
`a1fc9a9`, which changes only this paragraph and `signoff/pending`, 208.7 core-minutes and 2,082 s
(the boundaries bench 76 minutes against 59), so the total moves by up to a fifth from run to run
on this machine; since those last runs are over the aim, `signoff/pending` holds the row
`ci_cpu_time` again. Spread over 2 cores, 208.7 core-minutes would take about 104 minutes, still
within CI's 120. The run of `a6c6fae`,
before `dc65711`, gave the same figures in 178.2 core-minutes but ended in `SIGNOFF FAIL`, because the
planted fault on the coarse string's mid tap no longer applied to the wider units; that patch is
mended and a test now dry-runs every fault's patch. The release 0.4 run of `e0e2fcf` took 278.7
core-minutes on a busier machine.

The only figure not met is the stretch row on 1 us settling (1.132 us at
ss_hot, 1.099 us at ss_cold), which gates nothing. The Miller capacitor of `ibuf` is 14.4 pF for its
phase margin at the ss_cold crossing with low-value passives (`doc/crossings.rst`), which costs that
settling time. Offset and gain error are reported without a limit: the offset error reaches -2.54
LSB (ss_hot sample 2), the output buffer's own offset being a draw of about 1.8 LSB sigma, and the
gain error -0.48 LSB (ff_hot sample 3).

The boundary DNL of CI's samples at ss_hot and ff_hot (up to 0.143 LSB) lies beyond the worst part of
the model's Monte Carlo, which runs at tt only; every sample at tt and ss_cold lies inside its
distribution (the performance table places each sample), so the datasheet quotes the model's yields
for tt only. The planted faults are all caught in the run of `4cdb2b6`: `bias_full_width_reference` (supply
current 1059 uA), `coarse_mid_tap_off_centre` (trim step 0.536 to 0.556 mV against 0.40 mV),
`dac_cal_tie_sets_bit` (21 failed checks of the logic bench), `obuf_gate_not_pulled` (80.6 to 82.3 uA
into VOUT held at 0.2 V with EN low) and, in `signoff/ibuf.toml`, the layout fault
`sink_tie_strip_dropped` (LU.b in `make rules`). The model's long
Monte Carlo (`make monte-carlo`) and its yields are in the datasheet. The drawn cells have
configurations of their own, `signoff/ibuf.toml` and `signoff/comp.toml`, which check DRC, LVS and
extraction and hold the locked row of each cell on its extracted netlist. Pictures of both layouts
are in `doc/plots/`.

## Using it

Tools the project needs on the machine: `signoff` (the sign-off command), ngspice 45 with the XSPICE
code models and `vlnggen`, xschem, Magic, Verilator, Icarus Verilog, OpenROAD with OpenSTA and Yosys,
the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), GNU make, Python 3.11 with
venv, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). The Python packages (pytest,
matplotlib, docutils and the KLayout module) come from PyPI into `build/venv`. `signoff` judges every row of the
specification on the circuits that `make` builds. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists every schematic, builds the FSM for d_cosim, draws and extracts `ibuf` and `comp`, and runs the datasheet's curves: the linearity bench at tt, the settling bench at ss_cold and ss_hot and the stability bench at tt, plotted with both layout pictures to `build/plots/` |
| `make test` | the Python tests (`pytest`), the project's own layout rules on both drawn cells (`make rules`), then `signoff run --release` on `signoff/ibuf.toml`, `signoff/comp.toml` and `signoff/dobbin_taps.toml`, and prints `signoff/pending` |

`make plots RUN=build/signoff/dobbin_taps COMMIT=...` refreshes the committed plots in `doc/plots/` from a whole sign-off run and names it, the layout pictures from the GDS beside that run. `.ci/run` installs the Debian packages it needs, checks the tools and the flow scripts, calls `make
test` and prints its wall time, the number of cores and the CPU time of what it started. One bench at
one corner runs with `signoff sim signoff/dobbin_taps.toml BENCH --corner tt`. Runs outside CI:
`make monte-carlo` (the model's long Monte Carlo, 1000 parts on each of four mismatch samples,
recorded in the datasheet with its histograms), `make coarse-mismatch` (the coarse string alone over
16 seeds) and `make crossings` (each block's shortest bench at the crossings of the supply,
temperature and passive corners that the locked corners do not make, recorded in `doc/crossings.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `strings.py` types out the regular ones (`coarse_string`, `coarse_trees`, `fine_string`, `cal_mux`) |
| `layout/` | Magic Tcl scripts of the drawn cells (`ibuf.tcl`, `comp.tcl`), the own rule check `own_rules.py` and `merge_fingers.py`, which folds Magic's extracted fingers back into one device a group |
| `spice/` | hand-written levels above the leaves: `cal_core` (the blocks that act in calibration, first in every netlist), `dac_core`, `dac_trimmed` (the core with the level shifters of the calibration path) and `dobbin_dac` |
| `rtl/` | `dac_cal.sv`, the calibration FSM |
| `model/` | the real-number SystemVerilog model: `dac_analog.sv` (the analog core) and `dac_model.sv` (the core under `dac_cal`) |
| `flow/` | `run_flow.py`, `config.mk` and `constraint.sdc`, which take `dac_cal` through the stock OpenROAD flow |
| `benches/` | ngspice decks, the calibration bench `calibrated.py`, the model bench `model.py` with its block decks, the Monte Carlo `model_mc.py` on `mc_blocks.py`, the logic bench `logic.py` with `logic_tb.sv`; `gen_startup.py` types out both start-up decks; `cosim/` holds the flat-port wrapper for d_cosim |
| `dobbin/` | product code: INL and DNL extraction (`linearity.py`) and settling time (`settling.py`) |
| `tests/` | tests of the product code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `doc/` | datasheet, design review, design notes, crossings, and the plots with their scripts; `performance.py` writes `performance.rst` and the README's results table from one sign-off run |
