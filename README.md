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
```

The design is described in `doc/`: the datasheet (`doc/datasheet.rst`), the review of the plan
(`doc/design_review.rst`), the failures met while designing (`doc/design_notes.rst`) and the runs at
the crossings of the operating ranges (`doc/crossings.rst`).

## Results

Release 0.3 completes the specification: the drawn core of release 0.2, the real-number model with
its Monte Carlo, the calibration logic's benches and flow, the planted faults and the datasheet. Every
figure below comes from the whole `signoff run --release` of `signoff/dobbin_taps.toml` in `.ci/run`
on a clean clone, over the four corners and, where stated, six fixed mismatch seeds. The strings,
bias, output buffer and level shifters are simulated as schematics, and both copies of `ibuf` and the
comparator as their extracted layouts (Magic, capacitance only, fingers merged). The run writes its
full table to `build/signoff/dobbin_taps/spec/table.md`, and `doc/performance.rst` holds every row of
it for the datasheet.

| Row | Limit | Worst figure, where | Source, bench |
|---|---|---|---|
| INL after calibration | at most 1 LSB | 0.133 LSB, ff_hot (0.099 at tt) | macro, `linearity` |
| DNL after calibration | at most 0.5 LSB | 0.135 LSB, ff_hot (0.102 at tt) | macro, `linearity` |
| DNL at coarse boundaries after calibration | at most 0.5 LSB | 0.201 LSB, tt seed 6 | macro, `boundaries`, 6 seeds |
| DNL at coarse boundaries, trims at mid-code | reported | 0.204 LSB | macro, `boundaries`, 6 seeds |
| Endpoint INL at the boundary codes after calibration | at most 1 LSB (project row) | 0.436 LSB, ff_hot seed 3 | macro, `boundaries`, 6 seeds |
| Endpoint INL at the boundary codes, trims at mid-code | reported | 2.42 LSB | macro, `boundaries`, 6 seeds |
| Residual offset between buffers after calibration | at most 0.5 mV | 0.266 mV, ff_hot seed 1 | macro, `boundaries`, 6 seeds |
| Full-scale settling to 0.5 LSB | at most 2 us | 1.128 us, ss_hot | macro, `settling` |
| Full-scale settling, stretch | at most 1 us | missed: 1.128 us at ss_hot, 1.094 us at ss_cold | macro, `settling` |
| Phase margin, output buffer (codes 0, 16, 528) | at least 55 deg | 66.3 deg, ff_hot | macro, `stability` |
| Phase margin, interpolation buffers A and B | at least 55 deg | 75.3 and 77.0 deg, ss_cold | macro, `stability` |
| Supply current at mid-scale, load excluded | at most 600 uA | 519 uA, tt | macro, `supply` |
| Model against transistor INL, worst of the calibrated and three forced-word cases | within 0.15 LSB | 0.047 LSB, tt | model and macro, `model` |
| Model's words against the transistors' | equal | 31 and 31 in both, tt | model and macro, `model` |
| Comparator input noise, estimate from .noise | stretch, 0.3 mV | 0.047 mV, ff_hot | `comp` extracted, `comparator` |
| Calibration by dac_cal in the macro at every corner | CAL_BUSY and CAL_FAIL low at the end | both low at every corner | macro, `linearity` |
| Start-up with dac_cal in the loop, probe codes | within 1 LSB | 0.099 LSB, tt | macro, `startup` |
| VDDA 20 us after reset | CAL_FAIL seen, then within 1 LSB | CAL_FAIL seen, 0.099 LSB after the retry, tt | macro, `startup_late` |
| Self-checking bench of dac_cal around the model | no failure | 0 of 288 checks failed | RTL in Icarus, `logic` |
| dac_cal outputs unknown after reset | none | 0 | RTL in Icarus, `logic` |
| Routed dac_cal: violations, setup and hold slack at slow and fast corners, 5% derate | 0, at least 0, at least 0 | 0, 8.19 ns, 0.115 ns | routed netlist, `flow` |
| Model Monte Carlo, two samples of 100 parts (printed only) | reported | every part within every limit; 24 to 28% untrimmed | model, `model_mc` |

"Macro" is the whole core with `ibuf` and `comp` extracted and every other block as its schematic.
`doc/datasheet.rst` lists every row, the project's own rows included.

All three configurations end in `SIGNOFF PASS` with `--release`, so nothing stands open and
`signoff/pending` is empty. The only figure not met is the stretch row on 1 us settling, which gates
nothing. The Miller capacitor of `ibuf` was raised from 9.6 to 14.4 pF for its phase margin at the
ss_cold crossing with low-value passives (`doc/crossings.rst`), which moved the full-scale settling at
ss_hot from 0.93 to 1.13 us. With 9.6 pF the extracted buffer kept 50.6 degrees at that crossing
and with 12 pF 59.0 degrees, both below the project's 60-degree row (the settling was not run with
12 pF), so the margin was kept and the stretch row given up.

The planted faults are all caught in that run: `bias_full_width_reference` (supply current 1059 uA),
`coarse_mid_tap_off_centre` (unit 16 split at three quarters, trim step 0.536 to 0.556 mV against
0.40 mV, which also moves the model's trim step), `dac_cal_tie_sets_bit` (12 failed checks in the
logic bench) and, in `signoff/ibuf.toml`, the layout fault `sink_tie_strip_dropped` (LU.b in `make
rules`). The model's long Monte Carlo (`make monte-carlo`, 4000 parts on four mismatch samples) and
its yields are in the datasheet.

The drawn cells have configurations of their own, `signoff/ibuf.toml` and `signoff/comp.toml`, which
check DRC, LVS and extraction and hold the locked row of each cell on the extracted netlist: `ibuf`
is 234 x 376 um with 70.5 degrees of margin at ss_cold, `comp` 82 x 74 um with a decision in 2.05 ns
at ss_hot. Pictures of both layouts are in `doc/plots/`. The routed `dac_cal` is 338 cells on a 125 x
125 um die.

The clean-clone run of `.ci/run` that made these figures took 3,216 s (54 minutes) on 8 cores and
335 minutes of CPU time (333.6 user, 1.5 system, as `.ci/run` prints it). `signoff run --release` ended
in `SIGNOFF PASS` on `signoff/ibuf.toml`, `signoff/comp.toml` and `signoff/dobbin_taps.toml`, and
`signoff/pending` is empty.

That is about twice the CI budget of 180 core-minutes in the architecture. On a 2-core machine the
same run would take about 170 minutes, over the 120 minutes within which a CI run must end, so CI
would not land there. The boundaries bench takes 208 of the 335 minutes: 24 runs (six seeds at four
corners), each a 43 us calibration transient with `dac_cal` through d_cosim before its sweeps, 8 to
9 minutes each with eight at a time. Linearity takes 36 minutes. What was tried against it, and why
the transient costs what it does, is in the design notes under "CI over its CPU budget". This
stays open.

## Using it

Tools the project needs on the machine: `signoff` (the sign-off command), ngspice 45 with the XSPICE
code models and `vlnggen`, xschem, Magic, Verilator, Icarus Verilog, OpenROAD with OpenSTA and Yosys,
the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), GNU make, Python 3.11 with
venv, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). The Python packages (pytest,
matplotlib and the KLayout module) come from PyPI into `build/venv`. `signoff` judges every row of the
specification on the circuits that `make` builds. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists every schematic, builds the FSM for d_cosim, draws and extracts `ibuf` and `comp`, and runs the datasheet's curves: the linearity bench at tt, the settling bench at ss_cold and ss_hot and the stability bench at tt, plotted to `doc/plots/` |
| `make test` | the Python tests (`pytest`), the project's own layout rules on both drawn cells (`make rules`), then `signoff run --release` on `signoff/ibuf.toml`, `signoff/comp.toml` and `signoff/dobbin_taps.toml`, and prints `signoff/pending` |

`.ci/run` installs the Debian packages it needs, checks the tools and the flow scripts, calls `make
test` and prints its wall time, the number of cores and the CPU time of what it started. One bench at
one corner runs with `signoff sim signoff/dobbin_taps.toml BENCH --corner tt`. Runs outside CI:
`make monte-carlo` (the model's long Monte Carlo, 1000 parts on each of four mismatch samples,
recorded in the datasheet with its histograms), `make coarse-mismatch` (the coarse string alone over
16 seeds) and `make crossings` (each block's shortest bench at the crossings of the supply,
temperature and passive corners that the locked corners do not make, recorded in `doc/crossings.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `strings.py` types out the regular ones (`coarse_string`, `fine_string`, `cal_mux`) |
| `layout/` | Magic Tcl scripts of the drawn cells (`ibuf.tcl`, `comp.tcl`), the own rule check `own_rules.py` and `merge_fingers.py`, which folds Magic's extracted fingers back into one device a group |
| `spice/` | hand-written levels above the leaves: `dac_core`, `dac_trimmed` (the core with the level shifters of the calibration path) and `dobbin_dac` |
| `rtl/` | `dac_cal.sv`, the calibration FSM |
| `model/` | the real-number SystemVerilog model: `dac_analog.sv` (the analog core) and `dac_model.sv` (the core under `dac_cal`) |
| `flow/` | `run_flow.py`, `config.mk` and `constraint.sdc`, which take `dac_cal` through the stock OpenROAD flow |
| `benches/` | ngspice decks, the calibration bench `calibrated.py`, the model bench `model.py` with its block decks, the Monte Carlo `model_mc.py` on `mc_blocks.py`, the logic bench `logic.py` with `logic_tb.sv`; `gen_startup.py` types out both start-up decks; `cosim/` holds the flat-port wrapper for d_cosim |
| `dobbin/` | product code: INL and DNL extraction (`linearity.py`) and settling time (`settling.py`) |
| `tests/` | tests of the product code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `doc/` | datasheet (its table of rows, `performance.rst`, is typed out by `performance.py` from a sign-off run), design review, design notes, crossings, and the plots with their scripts |
