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
(`doc/design_review.rst`) and the failures met while designing (`doc/design_notes.rst`).

## Results

Release 0.1 is the whole macro as schematics, working at the typical corner. Every figure below comes
from the whole `signoff run signoff/dobbin_taps.toml` of this release, on the schematic netlists (no
layout is drawn yet), over the four corners and, where stated, six fixed mismatch seeds. The run writes
its full table to `build/signoff/dobbin_taps/spec/table.md`. It took 2,836 s on 8 cores, over the
30 minutes aimed at, mostly in the 24 trim-search runs of the boundaries bench and the two start-up runs.

| Row | Limit | Worst figure, where | Bench |
|---|---|---|---|
| INL after calibration | at most 1 LSB | 0.148 LSB, ss_hot (0.100 at tt) | `linearity` |
| DNL after calibration | at most 0.5 LSB | 0.135 LSB, ff_hot (0.102 at tt) | `linearity` |
| DNL at coarse boundaries after calibration | at most 0.5 LSB | 0.203 LSB, ss_hot seed 4 | `boundaries`, 6 seeds |
| DNL at coarse boundaries, trims at mid-code | reported | 0.199 LSB | `boundaries`, 6 seeds |
| Residual offset between buffers after calibration | at most 0.5 mV | 0.358 mV, ss_cold seed 6 | `boundaries`, 6 seeds |
| Full-scale settling to 0.5 LSB | at most 2 us (stretch 1 us) | 0.968 us, ss_hot | `settling` |
| Phase margin, output buffer (codes 0, 16, 528) | at least 55 deg | 67.3 deg, ff_hot | `stability` |
| Phase margin, interpolation buffers A and B | at least 55 deg | 68.9 and 70.2 deg, ff_hot | `stability` |
| Supply current at mid-scale, load excluded | at most 600 uA | 505 uA, tt | `supply` |
| Comparator input noise, estimate from .noise | stretch, 0.3 mV | 0.054 mV, ff_hot | `comparator` |
| Start-up with dac_cal in the loop, probe codes | within 1 LSB | 0.099 LSB, tt | `startup` |
| VDDA 20 us after reset | CAL_FAIL seen, then within 1 LSB | CAL_FAIL seen, 0.099 LSB after the retry, tt | `startup_late` |
| Model against transistor INL | within 0.15 LSB | not built | |

The project's own rows (buffer gain and range, trim step and span, output buffer slew, comparator
gain and speed, level shifters at the supply pairings the corners do not make) are met as well.

Open items, with their figures and reasons, are listed in `signoff/pending`, which CI prints.

## Using it

Tools the project needs on the machine: `signoff` (the sign-off command), ngspice 45 with the XSPICE
code models and `vlnggen`, xschem, Verilator, Icarus Verilog, GNU make, Python 3.11 with venv, and the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `signoff` judges every row of the
specification on the circuits that `make` builds. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends in `SIGNOFF OPEN`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists every schematic, builds the FSM for d_cosim, runs the linearity bench at tt and the settling bench at ss_hot, and plots INL and DNL to `doc/plots/linearity_tt.png` |
| `make test` | the Python tests (`pytest`), then the whole sign-off, `signoff run signoff/dobbin_taps.toml`, and prints `signoff/pending` |

`.ci/run` installs the Debian packages it needs and calls `make test`. One bench at one corner runs with
`signoff sim signoff/dobbin_taps.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, each typed out by the script beside it (`strings.py`, `ibuf.py`, `bias.py`, `obuf.py`, `comp.py`, `level_shifters.py`) through `schgen.py` |
| `spice/` | hand-written levels above the leaves: `dac_core` and `dobbin_dac` |
| `rtl/` | `dac_cal.sv`, the calibration FSM |
| `benches/` | ngspice decks and the trim-search bench `trimmed.py`; `gen_startup.py` types out both start-up decks; `cosim/` holds the flat-port wrapper for d_cosim |
| `dobbin/` | product code: INL and DNL extraction (`linearity.py`) and settling time (`settling.py`) |
| `tests/` | tests of the product code, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
