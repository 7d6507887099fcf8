dobbin-taps datasheet
=====================

dobbin-taps is a 10-bit voltage-output DAC macro for IHP SG13G2, built from 3.3 V sg13_hv devices. It
converts CODE[9:0] to VOUT = VREFL + (CODE + 0.5) x LSB, with VREFL = 0.2 V, VREFH = 1.7 V and an LSB of
1.465 mV, and drives 50 pF in parallel with 10 kOhm. A start-up calibration trims the offsets of its
two interpolation buffers. Release 0.1 is the schematic design at the typical corner. Every figure here
names the bench that made it and comes from the schematic netlists, since no layout is drawn yet.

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
   fit the current budget.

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

Figures are from the schematic at the typical corner (tt, 3.3 V, 27 C) unless stated, each from the
bench named in the whole ``signoff run`` of release 0.1.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Bench
   * - INL after calibration
     - 0.100 LSB (0.148 LSB worst corner, ss_hot)
     - ``linearity``
   * - DNL after calibration
     - 0.102 LSB (0.135 LSB worst corner, ff_hot)
     - ``linearity``
   * - DNL at coarse boundaries, 6 mismatch seeds at every corner
     - 0.203 LSB worst of all corners and seeds (ss_hot)
     - ``boundaries``
   * - Residual buffer offset after calibration, 6 seeds at every corner
     - 0.358 mV worst of all corners and seeds (ss_cold)
     - ``boundaries``
   * - Full-scale settling to 0.5 LSB
     - 0.968 us at ss_hot, 0.956 us at ss_cold
     - ``settling``
   * - Mid fine-tap settling (code 0 to 528)
     - 0.694 us at ss_hot, 0.684 us at ss_cold
     - ``settling``
   * - Phase margin, output buffer (codes 0, 16, 528)
     - 73.6 degrees (67.3 at ff_hot)
     - ``stability``
   * - Phase margin, interpolation buffers
     - 71.5 and 72.5 degrees (68.9 and 70.2 at ff_hot)
     - ``stability``
   * - Supply current at code 512, load current excluded
     - 505 uA
     - ``supply``
   * - Trim step, input-referred
     - 0.378 mV (0.373 to 0.383 mV over the corners)
     - ``ibuf_range``
   * - Comparator input noise, estimate from .noise
     - 0.041 mV rms
     - ``comparator``
   * - Level shifter delay, lsup and lsdn
     - 1.23 ns and 0.83 ns
     - ``level_shift``
   * - Calibration at power-up, probe codes off the endpoint line
     - 0.099 LSB
     - ``startup``

The limits at every corner, and the figures not met yet, are in ``signoff/pending`` and in the table
that ``signoff run`` writes.
