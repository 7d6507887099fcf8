dobbin-taps datasheet
=====================

.. include:: figures.rst

dobbin-taps is a 10-bit voltage-output DAC macro for IHP SG13G2, built from 3.3 V sg13_hv devices. It
converts CODE[9:0] to VOUT = VREFL + (CODE + 0.5) x LSB, with VREFL = 0.2 V, VREFH = 1.7 V and an LSB of
1.465 mV, and drives 50 pF in parallel with 10 kOhm. A start-up calibration trims the offsets of its
two interpolation buffers. Every figure here names the bench and the run that made it. The strings,
bias, output buffer and level shifters are simulated as schematics, and both interpolation buffers
and the comparator as their extracted layouts (Magic, capacitance only, without well capacitance,
which the kit's extraction does not give).

Pins
----

Logic inputs are CMOS levels on VDDD: low below 0.3 VDDD, high above 0.7 VDDD. The logic outputs
swing from VSS to VDDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSS
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply and the one ground, which also taps the substrate
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply of dac_cal and of the level-shifter inputs
   * - VREFH, VREFL
     - input, analog
     - 1.7 V, 0.2 V
     - reference rails, about 47 uA through the coarse string
   * - IBIAS
     - input, current
     - 10 uA into the pin, at about 0.78 V
     - bias current
   * - CLK
     - input, logic
     - VDDD, 5 MHz
     - dac_cal clock
   * - RST_N
     - input, logic
     - VDDD, active low
     - asynchronous reset of dac_cal; a calibration runs when it is released
   * - CAL_START
     - input, logic
     - VDDD
     - a rising edge starts a calibration (synchronised inside)
   * - EN
     - input, logic
     - VDDD, active high
     - turns the analog core on; low is power-down with the trim words kept (synchronised inside for
       dac_cal, through a level shifter for the core)
   * - CODE[9:0]
     - input, logic
     - VDDD
     - input code, applied asynchronously
   * - CAL_BUSY
     - output, logic
     - VDDD
     - high while dac_cal calibrates
   * - CAL_FAIL
     - output, logic
     - VDDD
     - high after a range check failed or EN fell during a calibration, until a calibration
       completes
   * - VOUT
     - output, analog
     - 0.2 to 1.7 V
     - output, rated 50 pF in parallel with 10 kOhm to ground

Operation
---------

The code splits into a coarse part c = CODE[9:5] and a fine part f = CODE[4:0]. The coarse string has
32 rppd units (about 1 kOhm each) and end dummies. Buffer A sits on tap T(c + c mod 2) and buffer B on
tap T(2 floor(c/2) + 1), so A only ever sees even taps and B odd ones. The fine string is R/2, 31 R,
R/2 between the two buffer outputs, and its tree selects tap f in even segments and 31 - f in odd ones.
The control lines of the fine tree are simply swapped by c0, and no adder is needed.

When the code crosses a coarse boundary the buffer on the shared tap stays, and the other jumps two taps
over it. The last code of one segment and the first of the next use the same fine tap, so a static
buffer offset shifts both equally and never enters the boundary step. It shows as a sawtooth in INL of
half the offset difference, and as a step-size error of (osB - osA)/32 inside each segment. What does
change at a boundary is the direction of the fine-string current through both buffers, and the boundary
step grows by 62 Rcl / Rf LSB. We sized the fine string at about 0.92 MOhm (at least 0.83 MOhm at the
low-resistance corner) so that this stays below 0.15 LSB with a buffer output resistance of 2 kOhm.

Design choices
--------------

Two-level string with leapfrogging buffers
   A single 1024-unit string needs ten times the elements and its mid-scale tap is slow. Two levels
   need 64 units, and the leapfrog keeps buffer offset out of the boundary steps.

Half units at the ends of the fine string
   The fine string is R/2, 31 R, R/2, so tap k lies at (k + 0.5)/32 of the way from FA to FB and
   no tap sits on a buffer output. The last code of one segment and the first of the next then use
   the same tap while only the far end moves, which is what keeps a static buffer offset out of the
   boundary step. The half-LSB shift is a constant offset of the whole transfer function. The string
   is about 0.9 MOhm, so the current flip at a boundary (62 Rcl/Rf LSB) stays near 0.1 LSB.

Folded-cascode PMOS-input interpolation buffers
   The inputs reach 0.2 V, which a PMOS pair handles with the tail near VDDA. The NMOS cascodes are
   gain-boosted, because with these models a plain cascode and its sink cannot both saturate in the
   0.2 V that the output leaves them at 105 C.

Trim current from a replica
   The trim unit current is the difference current of a scaled copy of the input pair with half a
   coarse segment (23.4 mV) across it. The trim step over gm1 is then a ratio of matched parts times a
   fraction of the reference, 0.375 mV at every corner.

Two-stage Miller output buffer
   A folded-cascode first stage drives a PMOS common-source output with an NMOS sink, so the output
   reaches from 0.2 V to 1.7 V into 10 kOhm. The input pair is degenerated so that slew and GBW both
   fit the current budget. The first stage's NMOS cascodes are stacked two high, because at 0.2 V out
   a single cascode carries about 2.5 V and its hot-carrier current loaded the stage.

Comparator
   A resistively loaded PMOS preamplifier with a gain above 20 feeds a StrongARM latch and an SR latch.
   It compares each buffer in turn with T16, so its own offset cancels in the buffers' difference. Its
   preamplifier and latch are enabled only while a calibration runs with EN high. Its bias branch in
   ``bias`` stays on whenever EN is high and goes off with EN low.

Calibration
-----------

At start-up, or on a rising edge of CAL_START, dac_cal raises CAL_BUSY. Both buffer inputs then sit
on T16 and the comparator is enabled. For each buffer, trim words 000000 and 111111 must decide apart,
each by the majority of four strobed decisions. The word is then found MSB first. Each trial word is
written on the first of four settle clocks, so the buffer has three clock periods (600 ns) before the
first strobe edge, and is judged by four decisions, a 2:2 tie clearing the bit. The comparator is
strobed every second clock, and dac_cal samples its latched output two clocks after the strobe edge.

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks
     - At 5 MHz
   * - CAL_START rising to CAL_BUSY high (two-flop synchroniser and edge detect)
     - 3
     - 0.6 us
   * - One step (range end or bit): settle 4, then 4 decisions of 2
     - 13
     - 2.6 us
   * - One buffer: 2 range checks and 6 bits
     - 104
     - 20.8 us
   * - Wake interval: EN seen high (two-flop synchroniser), 64 counted clocks, then the first settle
       clock; it follows RST_N release with EN high too, since the synchroniser resets low
     - 67
     - 13.4 us
   * - One calibration run, first settle clock to CAL_BUSY low
     - 208
     - 41.6 us
   * - Whole calibration, RST_N release with EN high to CAL_BUSY low (wake and run)
     - 275
     - 55.0 us
   * - Range check failed to the next attempt
     - 128
     - 25.6 us

The lines between ``dac_cal`` and the analog core all change on rising CLK edges. Every line into the
core crosses from VDDD to VDDA in its own ``lsup`` (at most 10 ns, row ``ls_delay_up``), and the
comparator's output comes back through one ``lsdn``.

.. list-table::
   :header-rows: 1

   * - Line
     - Direction
     - Level
     - Timing
   * - ``cal``
     - dac_cal to core
     - VDDD, then VDDA (``cal_hv``, ``calb_hv``)
     - equal to CAL_BUSY; while high, both buffer inputs sit on T16, the tree roots are open and the
       comparator is enabled (with EN)
   * - ``sel_b``
     - dac_cal to core
     - VDDD, then VDDA
     - low for buffer A's steps, high from the clock that ends buffer A's last bit; it stays high
       after the run, so the comparator then looks at FB, until the next run starts
   * - ``strobe``
     - dac_cal to core
     - VDDD, then VDDA
     - high for one clock period, four times a step, on every second clock after the four settle
       clocks
   * - ``trim_a[5:0]``, ``trim_b[5:0]``
     - dac_cal to core
     - VDDD, then VDDA, one shifter a bit
     - the trial word is written on the first of the four settle clocks and the result on the
       step's judging clock; both words go to 100000 on a failure. At least three clock periods
       (600 ns at 5 MHz) pass between any change of a word or of ``sel_b`` and the next strobe
   * - ``cmp``
     - core to dac_cal
     - VDDA, then VDDD
     - the comparator's SR-latch output, settled within 120 ns of the clock edge that raised the
       strobe (100 ns to decide, row ``comp_decision``, and one shifter each way). dac_cal samples it
       without a synchroniser on the second rising edge after that edge, a two-cycle path in
       ``flow/constraint.sdc``
   * - EN
     - pin to core and to dac_cal
     - VDDD; to the core through one more ``lsup``
     - asynchronous; dac_cal sees it through two flops and waits 67 clocks after it rises

If a range check fails, both words go to mid-code (100000), CAL_FAIL rises, CAL_BUSY falls and the run
starts again 128 clocks later. CAL_FAIL falls when a run completes. A failed range check means that an
input had not settled, which a longer wait would not change, so the retry interval is short. With VDDA
coming up 20 us after reset the calibration ends after one retry (``startup_late`` bench).

VOUT does not follow CODE while ``cal`` is high. Both buffers then sit on T16, so every fine tap, and
VOUT with it, sits near the mid-scale level of T16 (|startup_cal_vout| on average while dac_cal
strobes in the ``startup`` bench at tt, against 0.9500 V for T16 from the ideal references), with
small steps as the trim words change. When CAL_BUSY falls, VOUT moves to the level of CODE and
settles as after any full-scale step. While attempts keep failing, VOUT alternates: each attempt
holds it near T16 from CAL_BUSY rising until the failed range check (26 clocks, 5.2 us, when buffer
A's range fails, 130 clocks, 26 us, when buffer B's does), and for the 128-clock retry wait in
between it follows CODE with both words at mid-code, that is untrimmed. During calibration the
analog core draws |startup_cal_current| from VDDA at tt (``startup`` bench, the load's share taken
off), against |supply_current| at mid-scale with the calibration idle (``supply`` bench, worst
corner).

Power-down
----------

EN low turns every static current of the analog core off and keeps the trim words, so the macro comes
back without a new calibration. EN crosses to VDDA in one more ``lsup``, and ``dac_cal`` synchronises
it with two flops like CAL_START. With EN low:

- ``bias`` pulls each gate line to its off rail: the PMOS line to VDDA, which turns off every PMOS
  mirror and the trim replica's tail, and each NMOS line (both buffers' sinks, cascodes and trim
  units, the replica diodes, the output buffer's sinks and tails and the comparator's own bias
  branch) to VSS. The IBIAS pin is held at VSS through a switch, so a bias source that is left on
  sinks its 10 uA there and the pin never floats.
- ``coarse_string`` is opened at its VREFL end by an NMOS switch (300 um / 0.45 um, at most 7.26
  Ohm with EN high, at ss_hot, in the table below), so VREFH and VREFL carry no current. Both pin
  nets stay outside the switch, and every tree leaf and tap sits on the string side of it: its drop,
  0.34 mV at 47 uA, is an offset of the whole transfer function and never INL.
- Both ``ibuf`` copies and ``obuf`` have no bias. ``obuf``'s output device has its gate pulled to
  VDDA and its sink is off, so VOUT is high impedance and the rated 10 kOhm load pulls it to VSS.
- ``comp`` is enabled by ``cal`` and EN together. With EN high and no calibration running, its
  own bias branch in ``bias`` still carries its current; with EN low that branch is off too.
- ``dac_cal`` keeps both trim words and CAL_FAIL. A calibration request (RST_N release or a CAL_START
  edge) made while EN is low raises CAL_BUSY and waits. EN falling during a calibration ends it with
  both words at mid-code and CAL_FAIL high, and nothing restarts it. During the retry wait after a
  failed range check the count goes on, and the retry then waits for EN.

After EN rises, ``dac_cal`` counts a wake interval of 67 clocks (13.4 us at 5 MHz) before its first
decision, so a pending request never judges a buffer that is still biasing. The analog wake, from EN
rising to VOUT within 0.5 LSB of its final level with VOUT starting at 0 V, is a row of the ``settling``
bench at every corner, as is VOUT at code 528 after a power-down cycle against before it.

.. list-table:: Power-down figures, whole macro (ibuf and comp extracted, other blocks schematic), from
   the ``power_down`` and ``settling`` benches of |run|
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - VDDA current with EN low, IBIAS source off (at most 1 uA)
     - |pd_vdda_current, tt|
     - |pd_vdda_current, ss_cold|
     - |pd_vdda_current, ss_hot|
     - |pd_vdda_current, ff_hot|
   * - IBIAS pin with EN low, source left on (0 to 0.1 V)
     - |pd_ibias_high, tt|
     - |pd_ibias_high, ss_cold|
     - |pd_ibias_high, ss_hot|
     - |pd_ibias_high, ff_hot|
   * - Current out of VREFH with EN low (at most 0.1 uA)
     - |pd_vrefh_current, tt|
     - |pd_vrefh_current, ss_cold|
     - |pd_vrefh_current, ss_hot|
     - |pd_vrefh_current, ff_hot|
   * - Current into VOUT held at 0.2 V with EN low (at most 0.1 uA)
     - |pd_vout_low, tt|
     - |pd_vout_low, ss_cold|
     - |pd_vout_low, ss_hot|
     - |pd_vout_low, ff_hot|
   * - Current into VOUT held at 1.7 V with EN low (at most 0.1 uA)
     - |pd_vout_high, tt|
     - |pd_vout_high, ss_cold|
     - |pd_vout_high, ss_hot|
     - |pd_vout_high, ff_hot|
   * - Power-down switch with EN high (at most 10 Ohm)
     - |pd_switch, tt|
     - |pd_switch, ss_cold|
     - |pd_switch, ss_hot|
     - |pd_switch, ff_hot|
   * - Wake, EN rising to VOUT within 0.5 LSB, worse of codes 528 and 1023 (at most 10 us)
     - |wake, tt|
     - |wake, ss_cold|
     - |wake, ss_hot|
     - |wake, ff_hot|
   * - Code 528 after a power-down cycle against before it (at most 0.1 LSB)
     - |pd_cycle, tt|
     - |pd_cycle, ss_cold|
     - |pd_cycle, ss_hot|
     - |pd_cycle, ff_hot|

The currents with EN low come from the ``power_down`` bench, a 34 us transient of the whole macro at
code 528 with the trims at mid-code: EN falls at 2 us, the IBIAS source stays on until 8 us (the pin
level is read from 6 to 8 us) and is then off, and VOUT is held through 10 kOhm at 0.2 V and from 24
us at 1.7 V. The VDDA current is the larger of the two holds, each taken as the maximum over the last
4 us before the hold changes or the run ends.

Start-up with EN: bring up the supplies, references and bias source with RST_N low; release RST_N
with EN low or high, which requests a calibration; raise EN. The calibration starts 67 clocks after
EN rises (or after RST_N is released with EN high) and ends 208 clocks later with CAL_BUSY falling.
The ``startup`` bench runs this sequence at tt: RST_N released at 5 us with EN low, EN rising at 6 us
with the request pending. In |run| the first strobe came |startup_wake| after EN rose, and the probe
codes lay within |startup_tt| of the endpoint line.

Integration
-----------

- Bring up VDDA, VDDD, VREFH, VREFL and IBIAS, and keep RST_N low until all of them have settled. The
  trim step follows VREFH - VREFL, so a word found on a ramping reference is scaled to the wrong step.
  CAL_FAIL catches a dead comparator or a missing VDDA, not a reference that is still ramping.
- The level shifters need VDDD. With VDDA up and VDDD at 0 V both outputs of every shifter are low,
  so EN cannot power the core down and its VDDA current is not bounded.
- CLK must run from the release of RST_N until CAL_BUSY falls. It can then be stopped, but a
  CAL_START pulse is only seen with the clock running.
- Hold CODE while CAL_BUSY is high. The output is not valid until CAL_BUSY falls.
- CAL_START is synchronised inside the macro, and only its rising edge starts a calibration. The
  pin must be seen low for at least one clock and then high for at least one clock. A rise while
  CAL_BUSY is high is ignored and not remembered, and a pin already high when RST_N is released
  starts nothing more than the calibration that reset starts. Firmware can therefore hold CAL_START
  high until it sees CAL_BUSY fall. A new calibration, for example after a large temperature change,
  disturbs VOUT for 42 us.
- CAL_START is sampled two clocks late by its synchroniser. A rise that reaches the pin one or two
  clocks before CAL_BUSY falls is therefore seen after the run has ended and starts a second run. A
  rise during the retry wait after a failed attempt is ignored, although CAL_BUSY is low then; the
  retry starts on its own.
- ``sel_b`` stays high after a run, so the idle comparator input sits on FB. The benches that
  sweep the codes hold it low; it does not reach VOUT either way.
- CAL_FAIL high with CAL_BUSY low means the last attempt failed. The macro retries on its own every
  128 clocks, and the words stay at mid-code until an attempt succeeds.
- Turn the IBIAS source off with EN. The pin is held at VSS while EN is low, so a source left on
  sinks its 10 uA there from the system's supply (the pin stays within 0 to 0.1 V).
- Keep CODE held while CAL_BUSY is high, the wake wait included, and once EN has risen on a
  pending request keep it high until CAL_BUSY falls. EN falling in a calibration leaves both words at mid-code and CAL_FAIL high;
  raise CAL_START after EN rises again to calibrate anew.
- The clock must run while EN rises with a request pending: the wake interval is counted in clocks,
  64 of them after the synchroniser, so it is 12.8 us at the rated 5 MHz and shorter at a faster
  clock. Once EN has been high for the whole wake interval, a CAL_START edge starts a run three
  clocks later, as before.
- VOUT is not driven with EN low, and it is valid again once the wake time given under Power-down
  has passed after EN rises.
- VOUT is rated for 50 pF in parallel with 10 kOhm to VSS. VSS also taps the substrate.

Electrical limits
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Set by, and what was run
   * - CLK frequency
     - 5 MHz rated, at most 6.4 MHz
     - the wake interval of 64 clocks must last at least 10 us (row ``logic_wake``, |logic_wake| at
       5 MHz); the trial word gets three clock periods to settle before the first strobe (600 ns at
       5 MHz) and the comparator one whole period to decide. No lower limit is set by the circuits,
       whose logic and latches are static, and a slower clock lengthens the wake and the run in
       proportion. Every bench runs CLK at 5 MHz only
   * - Settle time of a trial word before its first strobe
     - three CLK periods
     - ``dac_cal``, checked at every strobe by the ``logic`` bench
   * - Supplies, references and IBIAS settled before RST_N rises
     - no further wait
     - dac_cal waits 67 clocks (13.4 us at 5 MHz) after RST_N rises with EN high, against an analog
       wake of at most |wake| (``settling`` bench, |wake where|); the ``startup`` bench releases RST_N
       2 us after the references have settled
   * - VDDD current
     - |flow_vddd_current|
     - the routed ``dac_cal`` at 5 MHz, OpenSTA's power estimate with its default activity (``flow``
       bench), plus the level shifters' static current, at most |ls_static| (``level_shift`` bench)
   * - VDDA current while calibrating
     - |startup_cal_current| at tt
     - ``startup`` bench, the load's share taken off; |supply_current| with the calibration idle

Performance
-----------

Every row of the specification and the project's own rows are listed below with the worst figure of
one whole sign-off run, whose commit the table names. Where says the corner and, for rows with
mismatch, the sample. The source is the netlist that the row ran on: ``ibuf`` and ``comp`` extracted
(Magic, capacitance only, fingers merged, no well capacitance), every other block as its schematic
with estimated wire loads. Stretch rows gate nothing. The corners are tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C).

.. include:: performance.rst

Untrimmed, the buffers' offset difference shows as a sawtooth of half that difference between even and
odd taps, while the boundary DNL hardly moves. A static offset cancels at a leapfrog boundary, so the
calibration buys INL at the boundary codes and the residual offset, not boundary DNL. The model's
Monte Carlo below shows the same over many parts.

.. image:: plots/linearity_tt.png
   :width: 90%

The linearity bench above runs without mismatch, so its trimmed and untrimmed curves lie close. The
boundaries bench's samples show what the trims do: below is the sample of |run| where calibration
moves the INL at the boundary codes most, a sawtooth of half the buffers' offset difference
untrimmed, while the boundary DNL hardly moves.

.. image:: plots/boundaries_trim.png
   :width: 90%

.. image:: plots/settling_slow.png
   :width: 90%

.. image:: plots/obuf_loop_tt.png
   :width: 90%

Real-number model
-----------------

``model/dac_analog.sv`` models the analog core in real numbers and ``model/dac_model.sv`` puts it
under ``dac_cal``, so a calibration in the model runs the same RTL as the macro. For code 32c + f it
computes, in this order:

- the taps, T(k) = VREFL + coarse(k) (VREFH - VREFL), with buffer A on T(c + c mod 2) and B on
  T(2 floor(c/2) + 1), both on T16 in calibration;
- each buffer's drive, T + offset(k) + the sum of step(bit, k) over the bits set in its word, both
  functions of the tap k that the buffer sits on;
- the fine-string current I = (driveA - driveB) / (Rf + RclA + RclB), and FA = driveA - RclA I,
  FB = driveB + RclB I, which carries the current flip at each boundary;
- the fine tap, FA + fine(k) (FB - FA) with k = f XOR (c0 ? 31 : 0);
- VOUT = tap + obuf offset + obuf gain error (tap - 0.95 V);
- the comparator, high 50 ns after a strobe when FA (or FB) - T16 exceeds its threshold plus a
  Gaussian draw of its noise.

The ``model`` bench measures every parameter on the transistors at the corner it runs at: the 33 coarse
taps through both trees, each buffer's offset at every tap level with trim 000000 and with each bit
alone, its closed-loop output resistance from a 50 nA push and pull, the 32 fine taps and the string's
resistance, the output buffer's line through 33 levels into the rated load, and the comparator's
threshold by a bisection of two-strobe transients with its preamp noise from ``.noise``. At tt it then
calibrates the transistors with ``dac_cal`` through d_cosim, sweeps all 1024 codes with the words found
and with forced unequal words (A 0 with B 63, the reverse, and 20 with 44), and compares the INL of
model and transistors code by code.

The figures in this section come from the ``model`` and ``comparator`` benches of release 0.4 part
1's sign-off run (commit ``e232b65``), with ``ibuf`` and ``comp`` extracted, and were not taken again
from the run that the performance table names (|run|), where the model follows EN and its rows read
|model_inl| (INL) and |model_dnl| (DNL) against the transistors. At tt the model and the transistors both
calibrate to words 31 and 31.

.. list-table::
   :header-rows: 1

   * - Case at tt
     - Transistor INL, DNL
     - Model minus transistor INL, worst code
     - Model minus transistor DNL, worst code
   * - Words found by calibration (31 and 31)
     - 0.099, 0.102 LSB
     - +0.016 LSB at code 1007
     - -0.0025 LSB at code 1020
   * - A 000000, B 111111
     - 15.80, 0.512 LSB
     - +0.047 LSB at code 159
     - +0.0043 LSB at code 705
   * - A 111111, B 000000
     - 15.78, 0.512 LSB
     - -0.046 LSB at code 992
     - +0.0040 LSB at code 995
   * - A 20, B 44
     - 6.05, 0.197 LSB
     - +0.031 LSB at code 981
     - +0.0036 LSB at code 965

The largest INL difference, 0.047 LSB against the specification's 0.15 LSB, comes from the trim: the
six bits measured one at a time add up to word 111111 within 67 uV at tt, and the model adds them.
The DNL difference is the row that sees the current flip at a boundary (about 0.1 LSB): a model
without it differs from the transistors by 0.104 LSB in DNL (design notes). At the other corners the
bench runs the block runs and the model alone, and the performance table gives the model's INL and
trim step corner by corner beside the transistor INL of ``linearity``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rcl and fine string from the block runs
     - Comparator threshold, preamp gain and noise (estimate)
   * - tt
     - 1.48 kOhm, 908 kOhm
     - -0.008 mV, 28.7, 0.038 mV rms
   * - ss_cold
     - 1.24 kOhm, 989 kOhm
     - -0.008 mV, 36.1, 0.030 mV rms
   * - ss_hot
     - 1.89 kOhm, 1017 kOhm
     - -0.023 mV, 25.4, 0.046 mV rms
   * - ff_hot
     - 1.80 kOhm, 837 kOhm
     - -0.003 mV, 22.6, 0.049 mV rms

The comparator noise in the model is the preamp's and its sources', integrated from 1 kHz and divided
by the preamp gain. The latch's share, divided by the same gain, is left out there. The
``comparator`` bench puts it at 17 uV at tt, which on the preamp's 38 uV adds about 9% in quadrature. The model bench's
comparison with the transistors runs the model without noise, because the transistors are silent in
a transient.

Monte Carlo
-----------

The ``model_mc`` bench takes its mismatch from repeated blocks in one netlist under the kit's mismatch
models: 8 coarse strings, 8 fine strings, 32 buffers each on its own bias block with its own trim
replica, and 32 comparators behind their muxes, whose thresholds are found by a parallel bisection at
the FSM's strobe rate. Each repeated buffer is measured at the levels of T0, T1, T16, T31 and T32, each
with 50 nA pulled out of its output and pushed into it, which gives its offset at each level and its
closed-loop output resistance from the difference. A part of the model's Monte Carlo draws each
coarse and fine unit, each buffer's offset at the five levels and its output resistance together
(a Gaussian with the covariance of the 32 copies, interpolated over the 33 taps on the shape of the
block runs), each buffer's trim step (the replica) and each bit's weight against it, and the
comparator's threshold, and every decision draws the comparator's noise. Each part is calibrated by
``dac_cal`` and swept with the words found and with both words at mid-code.

The figures below are from ``make monte-carlo`` at commit ``b146ff1``: four mismatch samples at tt,
1000 parts on each sample's sigmas. Strings, bias and muxes are schematics there, and ``ibuf`` and
``comp`` their extracted layouts. The sigmas are given as the range over the four samples. With 32
copies a sigma is itself uncertain by about 13%, and with 8 strings by about 25%. Percentiles are
taken by nearest rank.

.. list-table::
   :header-rows: 1

   * - Quantity from repeated blocks
     - Sigma, range over 4 samples
   * - Coarse unit (8 um x 30.74 um rppd)
     - 0.093 to 0.099 %, against 0.098 % from the kit's area law (its sheet, width and length terms
       on the unit's body)
   * - Coarse tap T16, INL
     - 0.053 to 0.103 LSB
   * - Fine unit
     - 0.365 to 0.377 %
   * - Buffer offset at trim 100000
     - 0.81 to 1.25 mV (means +0.13 to +0.58 mV)
   * - Buffer offset against level, T0 and T32 against T16
     - 0.040 to 0.064 mV
   * - Buffer closed-loop output resistance, mean 1.48 kOhm
     - 0.71 to 0.84 %
   * - Trim step of a buffer (its replica), mean 0.373 to 0.378 mV
     - 5.4 to 6.7 %
   * - Each trim bit against its own buffer's step, bit 5 to bit 0
     - 0.09 to 0.11 % for bit 5, up to 0.87 to 1.04 % for bit 0
   * - Comparator threshold
     - 0.67 to 0.85 mV
   * - Comparator noise, preamp and its sources from ``.noise`` (an estimate, without the latch's share)
     - 0.048 to 0.049 mV rms

.. list-table::
   :header-rows: 1

   * - Figure over 1000 parts a sample
     - Trimmed: median, 99th percentile, worst
     - Untrimmed: median, 99th percentile, worst
     - Yield against the limit, trimmed and untrimmed
   * - INL (limit 1 LSB), and INL at the boundary codes, which is the same in every part
     - 0.24 to 0.26, 0.45 to 0.47, 0.52 to 0.54 LSB
     - 0.68 to 0.97, 2.2 to 3.4, 3.3 to 5.0 LSB
     - 100 % and 52 to 73 %
   * - DNL, and DNL at coarse boundaries (limit 0.5 LSB)
     - 0.106 to 0.108, 0.116 to 0.118, 0.120 to 0.122 LSB
     - 0.106 to 0.108, 0.116 to 0.119, 0.120 to 0.169 LSB
     - 100 % and 100 %
   * - Residual offset between buffers (limit 0.5 mV)
     - 0.11 to 0.12, 0.35 to 0.38, 0.40 to 0.46 mV
     - 0.75 to 1.23, 2.9 to 4.8, 4.7 to 7.1 mV
     - 100 % and 23 to 35 %
   * - Every limit with CAL_FAIL low
     - all 4000 parts
     - 654 to 775 of each 1000 fail
     - 100 % and 23 to 35 %

Every part calibrated without CAL_FAIL. The worst DNL of every part sits at a coarse boundary, where
the current flip adds about 0.1 LSB, so DNL hardly depends on mismatch. Calibration buys the INL and
residual-offset yield. The performance table places each of CI's boundaries samples in the
percentiles of CI's own ``model_mc`` run at tt. Every sample at tt and ss_cold lies inside the model's
distribution of INL at the boundary codes, boundary DNL and residual offset, so the yields above are
quoted for tt. At ss_hot and ff_hot the samples' boundary DNL (|dnl_boundary| at worst,
|dnl_boundary where|) lies beyond the worst tt part, because the buffers' output resistance and the fine string move
with the corner and the model's Monte Carlo runs at tt only, so no yield is quoted for the hot
corners. To see where the margins end, the bench reruns the parts with one sigma scaled. The
residual-offset yield is 96 to 98 % at four times the comparator noise (0.19 mV rms), 85 to 86 % at
eight times (0.39 mV), and falls below half at 32 times (1.55 mV rms). The INL yield stays 100 % at
twice the coarse unit sigma, is 96 to 98 % at four times and 38 to 43 % at eight times (a unit of a
sixty-fourth of the area).

.. image:: plots/monte_carlo.png
   :width: 90%

Calibration logic
-----------------

``dac_cal`` is checked three ways. The ``logic`` bench wraps it around the model in Icarus with
injected comparator decisions (2:2 ties, 3:1 both ways, alternating decisions, a comparator stuck
high and stuck low with the retry and recovery, buffer B failing its range at either end after A
passed, CAL_START during and after a run, CAL_START held high through a run, reset in a run, EN low
at reset, a request pending at EN rising, EN falling in a run, EN toggled in the retry wait, and
CAL_START and EN rising together) and checks each against its own reference. It also measures the
shortest time from EN rising, or reset released with EN high, to the next strobe. The same run counts the outputs that are X or Z after reset.
The linearity, boundaries, model and start-up benches run it through d_cosim (Verilator) against
the transistors. ``flow/run_flow.py`` takes it through the kit's stock OpenROAD flow at 5 MHz and
times the routed netlist with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries
on their own, with a 5% derate. Their figures (failed checks, unknown outputs, violations, setup and
hold slack) are rows of the performance table above. In that run the routed FSM, with its EN
synchroniser and wake counter, had 415 cells and 6,457 um2 of standard cells on a die of 18,229 um2
(about 135 x 135 um).

The planted fault ``dac_cal_tie_sets_bit``, in which a 2:2 tie keeps the bit, must fail the logic
bench, and four slips in buffer B's range handling, each tried on a copy, fail it too (design
review, E2).

The comparator's output enters dac_cal without a synchroniser. Its SR latch changes only after a
strobe, within 120 ns of the clock edge that raised the strobe, and dac_cal samples it two edges
later. ``flow/constraint.sdc`` states this as a two-cycle path from ``cmp`` with that input delay.

Layout
------

Both interpolation buffers use one drawn cell, ``ibuf`` (234 x 376 um), and the comparator is
``comp`` (82 x 74 um). Each is drawn by a Magic Tcl script in ``layout/`` that places the kit's
device generators. The input pair of ``ibuf`` is a common-centroid ABBA pair over two rows in one
n-well on TAIL with end dummies, the fold sinks are two ABBA rows of 20 um fingers with a substrate
tie strip between them, and the trim units share one array with the diode's units, each bit
symmetric about its centre inside a ring of dummies. The comparator's preamplifier pair is a
cross-coupled quad, its loads are interleaved with dummies at both ends, and the StrongARM latch is
mirrored about the clock's axis. Every N+ area outside a well lies within 20 um of a substrate tie.

.. image:: plots/ibuf_layout.png
   :width: 45%

.. image:: plots/comp_layout.png
   :width: 45%

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Drawn by
   * - ``ibuf`` (two copies)
     - 234 x 376 um, 87,914 um2 each (signoff's area figure of the run above)
     - ``layout/ibuf.tcl``, Magic
   * - ``comp``
     - 82 x 74 um, 6,068 um2 (the same run)
     - ``layout/comp.tcl``, Magic
   * - ``dac_cal``
     - 18,229 um2 die (about 135 x 135 um), 6,457 um2 of standard cells (415 cells, run above)
     - ``flow/run_flow.py``, OpenROAD flow scripts

The coarse and fine strings, the output buffer, the bias block and the level shifters are not drawn
in this release, so no area of the whole macro is given.

What this release does not guarantee
------------------------------------

Only ``ibuf`` and ``comp`` are drawn. The strings, their trees, the output buffer, the bias block, the
level shifters and ``dac_cal`` placed in the macro are simulated as schematics or as a routed block on
its own, with estimated wire loads between cells, and the extracted cells carry capacitance only, so
no wiring resistance of the signal path enters any figure. Mismatch is drawn in six fixed samples at
each of the four corners in CI, and the yields come from the model's Monte Carlo, which is only as
good as its agreement with those samples (see Monte Carlo). The corners pair slow devices with the
low supply and fast devices with the high one; the other pairings were run once outside CI
(document Crossings). CLK was simulated only at 5 MHz. Comparator noise is an estimate from
``.noise``, since ngspice devices are silent in a transient. Offset error and gain error are
reported, not limited, and the stretch row on 1 us settling is missed (see the performance table).
Nothing here covers ESD, the pads, the reference buffers, supply ramps other than those of the
``startup`` and ``startup_late`` benches, drift after calibration, or ageing.
