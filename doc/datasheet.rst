dobbin-taps datasheet
=====================

dobbin-taps is a 10-bit voltage-output DAC macro for IHP SG13G2, built from 3.3 V sg13_hv devices. It
converts CODE[9:0] to VOUT = VREFL + (CODE + 0.5) x LSB, with VREFL = 0.2 V, VREFH = 1.7 V and an LSB of
1.465 mV, and drives 50 pF in parallel with 10 kOhm. A start-up calibration trims the offsets of its
two interpolation buffers. Every figure here names the bench that made it. The strings, bias, output
buffer and level shifters are simulated as schematics, and both interpolation buffers and the
comparator as their extracted layouts.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Function
   * - VDDA, VSS
     - 3.0 to 3.6 V, 0 V
     - analog supply and the one ground, which also taps the substrate
   * - VDDD
     - 1.08 to 1.32 V
     - logic supply of dac_cal and of the level-shifter inputs
   * - VREFH, VREFL
     - 1.7 V, 0.2 V
     - reference rails, about 47 uA through the coarse string
   * - IBIAS
     - 10 uA into the pin
     - bias current
   * - CLK
     - VDDD, 5 MHz
     - dac_cal clock
   * - RST_N, CAL_START
     - VDDD
     - calibration runs after reset and on a CAL_START pulse
   * - CODE[9:0]
     - VDDD
     - input code, applied asynchronously
   * - CAL_BUSY, CAL_FAIL
     - VDDD
     - CAL_BUSY is high while dac_cal calibrates; CAL_FAIL is high after a range check failed
   * - VOUT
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
   It compares each buffer in turn with T16, so its own offset cancels in the buffers' difference. It is
   powered only while calibrating.

Calibration
-----------

At start-up, or on a CAL_START pulse, dac_cal raises CAL_BUSY. Both buffer inputs then sit on T16 and
the comparator is enabled. For each buffer, trim words 000000 and 111111 must decide apart, each by the
majority of four strobed decisions. The word is then found MSB first. Each bit is set, held for two
strobe periods, and judged by four decisions, a 2:2 tie clearing the bit. A step (range end or bit)
takes 13 clocks and the whole calibration 208 clocks (41.6 us at 5 MHz).

If a range check fails, both words go to mid-code (100000), CAL_FAIL rises, CAL_BUSY falls and the run
starts again 128 clocks (26 us) later. CAL_FAIL falls when a run completes. A failed range check means
that an input had not settled, which a longer wait would not change, so the retry interval is short.
With VDDA coming up 20 us after reset the calibration ends after one retry (``startup_late`` bench).

The trim step follows VREFH - VREFL, so the calibration is only valid with settled references. RST_N
and CAL_START must stay inactive until VDDA, VREFH, VREFL and IBIAS have settled. CAL_FAIL catches a
dead comparator or a missing VDDA, not a reference that is still ramping. CODE must be held while
CAL_BUSY is high.

Performance
-----------

Figures are from the whole ``signoff run`` of ``signoff/dobbin_taps.toml`` that the README names, with
``ibuf`` and ``comp`` extracted and the rest schematic. The typical corner is tt, 3.3 V, 27 C, and the
worst of the four corners is given where it differs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Bench
   * - INL after calibration
     - 0.099 LSB (0.133 LSB worst corner, ff_hot)
     - ``linearity``
   * - DNL after calibration
     - 0.102 LSB (0.135 LSB worst corner, ff_hot)
     - ``linearity``
   * - DNL at coarse boundaries, 6 mismatch seeds at every corner, trimmed and at mid-code
     - 0.201 and 0.204 LSB worst of all corners and seeds
     - ``boundaries``
   * - Endpoint INL at the boundary codes, 6 seeds at every corner, trimmed and at mid-code
     - 0.436 and 2.42 LSB worst of all corners and seeds
     - ``boundaries``
   * - Residual buffer offset after calibration, 6 seeds at every corner
     - 0.266 mV worst of all corners and seeds (ff_hot)
     - ``boundaries``
   * - Full-scale settling to 0.5 LSB
     - 1.128 us at ss_hot, 1.094 us at ss_cold, 0.874 us at ff_hot
     - ``settling``
   * - Phase margin, output buffer (codes 0, 16, 528)
     - 66.3 degrees worst (ff_hot)
     - ``stability``
   * - Phase margin, interpolation buffers A and B
     - 75.3 and 76.9 degrees worst (ss_cold)
     - ``stability``
   * - Output buffer open-loop gain at 0.2, 0.95 and 1.7 V out
     - 95.7, 105.7 and 110.1 dB worst (ff_hot)
     - ``obuf_step``
   * - Supply current at code 512, load current excluded
     - 519 uA
     - ``supply``
   * - Trim step, input-referred
     - 0.372 to 0.383 mV over the corners
     - ``ibuf_range``
   * - Comparator input noise, estimate from .noise
     - 0.047 mV rms worst (ff_hot)
     - ``comparator``
   * - Comparator decision for 0.1 mV
     - 2.02 ns worst (ss_hot)
     - ``comparator``
   * - Level shifter delay, lsup and lsdn
     - 1.85 ns and 1.29 ns worst
     - ``level_shift``
   * - Calibration at power-up, probe codes off the endpoint line
     - 0.099 LSB
     - ``startup``

Untrimmed, the buffers' offset difference shows as a sawtooth of half that difference between even
and odd taps, up to 2.42 LSB of endpoint INL over these seeds, while the boundary DNL hardly moves
(0.204 LSB at mid-code against 0.201 LSB trimmed). A static offset cancels at a leapfrog boundary, so
the calibration buys INL, not boundary DNL.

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

The limits at every corner, and the items not built yet, are in ``signoff/pending`` and in the
table that ``signoff run`` writes.
