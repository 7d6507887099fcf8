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

Release 0.2 is under way: the review's repairs, the corners and mismatch, and the drawn `ibuf` and
`comp` are in. Every figure below comes from the whole `signoff run signoff/dobbin_taps.toml` in
`.ci/run` on a clean clone, over the four corners and, where stated, six fixed mismatch seeds. The
strings, bias, output buffer and level shifters are simulated as schematics, and both copies of
`ibuf` and the comparator as their extracted layouts (Magic, capacitance only, fingers merged). The run writes its full table to
`build/signoff/dobbin_taps/spec/table.md`.

| Row | Limit | Worst figure, where | Bench |
|---|---|---|---|
| INL after calibration | at most 1 LSB | 0.133 LSB, ff_hot (0.099 at tt) | `linearity` |
| DNL after calibration | at most 0.5 LSB | 0.135 LSB, ff_hot (0.102 at tt) | `linearity` |
| DNL at coarse boundaries after calibration | at most 0.5 LSB | 0.201 LSB, tt seed 6 | `boundaries`, 6 seeds |
| DNL at coarse boundaries, trims at mid-code | reported | 0.204 LSB | `boundaries`, 6 seeds |
| Endpoint INL at the boundary codes after calibration | at most 1 LSB (project row) | 0.436 LSB, ff_hot seed 3 | `boundaries`, 6 seeds |
| Endpoint INL at the boundary codes, trims at mid-code | reported | 2.42 LSB | `boundaries`, 6 seeds |
| Residual offset between buffers after calibration | at most 0.5 mV | 0.266 mV, ff_hot seed 1 | `boundaries`, 6 seeds |
| Full-scale settling to 0.5 LSB, extracted core | at most 2 us (stretch 1 us, missed) | 1.128 us, ss_hot | `settling` |
| Phase margin, output buffer (codes 0, 16, 528) | at least 55 deg | 66.3 deg, ff_hot | `stability` |
| Phase margin, interpolation buffers A and B | at least 55 deg | 75.3 and 76.9 deg, ss_cold | `stability` |
| Supply current at mid-scale, load excluded | at most 600 uA | 519 uA, tt | `supply` |
| Comparator input noise, estimate from .noise | stretch, 0.3 mV | 0.047 mV, ff_hot | `comparator` |
| Calibration by dac_cal in the macro at every corner | CAL_BUSY and CAL_FAIL low at the end | both low at every corner | `linearity` |
| Start-up with dac_cal in the loop, probe codes | within 1 LSB | 0.099 LSB, tt | `startup` |
| VDDA 20 us after reset | CAL_FAIL seen, then within 1 LSB | CAL_FAIL seen, 0.099 LSB after the retry, tt | `startup_late` |
| Model against transistor INL | within 0.15 LSB | not built | |

The project's own rows (buffer gain and range, trim step and span, output buffer gain at three output
levels and slew, comparator gain and speed, level shifters at the supply pairings the corners do not
make, the whole macro at ff_hot) are met as well, and so is every row at the crossings of the
operating ranges that the locked corners do not make (`doc/crossings.rst`). The Miller capacitor of
`ibuf` was raised from 9.6 to 14.4 pF for its margin at one of those crossings, which moved the
full-scale settling at ss_hot from 0.93 to 1.13 us, so the 1 us stretch row is no longer met.

The drawn cells have configurations of their own, `signoff/ibuf.toml` and `signoff/comp.toml`, which
check DRC, LVS and extraction and hold the locked row of each cell on the extracted netlist. Both end
in `SIGNOFF PASS` in that run: `ibuf` is 234 x 376 um with 70.5 degrees of margin at ss_cold,
`comp` 82 x 74 um with a decision in 2.05 ns at ss_hot. Pictures of both layouts are in `doc/plots/`.

`.ci/run` on a clean clone took 1,947 s (32 minutes) on 8 cores and 203 core-minutes of CPU time,
over the 30 minutes and 180 core-minutes aimed at. The 24 boundaries runs take about 140 of those
core-minutes, each a 42.5 us calibration transient of the whole core with dac_cal in the loop
followed by two 64-code sweeps, and the four linearity runs about 23. On a 2-core machine the same
work would take about 100 minutes, close to CI's limit of 120 minutes, and this is not solved yet.
Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Using it

Tools the project needs on the machine: `signoff` (the sign-off command), ngspice 45 with the XSPICE
code models and `vlnggen`, xschem, Magic, Verilator, Icarus Verilog, GNU make, Python 3.11 with venv,
and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). The Python packages (pytest,
matplotlib and the KLayout module) come from PyPI into `build/venv`. `signoff` judges every row of the
specification on the circuits that `make` builds. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends in `SIGNOFF OPEN`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists every schematic, builds the FSM for d_cosim, draws and extracts `ibuf` and `comp`, runs the linearity bench at tt and the settling bench at ss_hot, and plots INL and DNL to `doc/plots/linearity_tt.png` |
| `make test` | the Python tests (`pytest`), the project's own layout rules on both drawn cells (`make rules`), then `signoff run` on `signoff/ibuf.toml`, `signoff/comp.toml` and `signoff/dobbin_taps.toml`, and prints `signoff/pending` |

`.ci/run` installs the Debian packages it needs, calls `make test` and prints its wall time and the
number of cores. One bench at one corner runs with `signoff sim signoff/dobbin_taps.toml BENCH --corner tt`.
Runs outside CI: `make coarse-mismatch` (the coarse string alone over 16 seeds) and `make crossings`
(each block's shortest bench at the crossings of the supply, temperature and passive corners that the
locked corners do not make, recorded in `doc/crossings.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `strings.py` types out the regular ones (`coarse_string`, `fine_string`, `cal_mux`) |
| `layout/` | Magic Tcl scripts of the drawn cells (`ibuf.tcl`, `comp.tcl`), the own rule check `own_rules.py` and `merge_fingers.py`, which folds Magic's extracted fingers back into one device a group |
| `spice/` | hand-written levels above the leaves: `dac_core`, `dac_trimmed` (the core with the level shifters of the calibration path) and `dobbin_dac` |
| `rtl/` | `dac_cal.sv`, the calibration FSM |
| `benches/` | ngspice decks and the calibration bench `calibrated.py`; `gen_startup.py` types out both start-up decks; `cosim/` holds the flat-port wrapper for d_cosim |
| `dobbin/` | product code: INL and DNL extraction (`linearity.py`) and settling time (`settling.py`) |
| `tests/` | tests of the product code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `doc/` | datasheet, design review, design notes, crossings and plots |
