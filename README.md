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

@@RESULTS_TABLE@@

@@RESULTS_TEXT@@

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
| `doc/` | datasheet, design review, design notes, crossings and plots |
