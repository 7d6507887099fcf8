Crossings
=========

The locked corners pair slow devices with the low supply and fast devices with the high one, and
always move the resistors and capacitors with the devices. The specification's ranges also allow
the other pairings, so each block's shortest bench was run once, outside CI, at five more corners
(``make crossings``, configuration ``crossings/crossings.toml``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply, temperature
     - Resistors and capacitors
   * - ss_cold_3v6
     - ss
     - 3.6 V, -40 C, VDDD 1.32 V
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V, 105 C, VDDD 1.08 V
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V, -40 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 3.0 V, 105 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6 V, 105 C
     - wcs

The benches are ``ibuf_range`` (``ibuf`` and ``bias``), ``obuf_step``, ``comparator`` (with ``lsdn``
as its load), ``level_shift``, ``coarse_units`` and ``stability`` (the strings, trees and
``cal_mux`` around every loop). ``ibuf`` and ``comp`` are their extracted layouts, the rest
schematics. The project's own rows of these benches are judged at each crossing as at a locked
corner.

First run
---------

The first run, on the schematics before the drawn cells existed, found two misses, and both blocks
were mended:

- ``comp`` preamplifier gain 19.6 at ss_hot_bcs against 20. The loads went from 250u to 270u.
- ``ibuf`` phase margin 55.0 degrees at ss_cold_bcs against 60 (``ibuf_range``). The zero resistor
  went from 16u to 24u.

Second run
----------

The second run, with the drawn cells extracted, met every row but one: the drawn ``ibuf`` alone
behind 20 kOhm kept 50.6 degrees at ss_cold_bcs against the project's 60, where the schematic gave
61.4 (58.5 degrees in place, ``stability``). The Miller capacitor is at its lowest and gm at its
highest in that corner, so the crossover moves up towards the input pole, and the extracted layout
cost about ten degrees against the schematic there. The Miller capacitor went from 9.6 to 14.4 pF,
drawn as two 40u x 120u halves.

Result
------

The run on the present design, with the extracted cells, meets every row at every crossing. The
``ibuf_range`` rows below are from a rerun of that bench at the five crossings in release 0.4, after
its source resistance went from 20 to 28 kOhm (the most that the tap tree presents) and its rows at
1.7 V and on the trim's carry from word 31 to 32 were added. The margin at ss_cold_bcs rose from 65.1
to 66.9 degrees with the larger source. The ``stability`` rows are from the run after the Miller
capacitor change, the others from the second run, whose circuits no later change touches. Well
capacitance is not in any extracted figure here, because Magic's extraction with the kit's
technology gives none.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
   * - ibuf phase margin behind 28 kOhm (deg, at least 60)
     - 71.7
     - 81.1
     - 66.9
     - 81.6
     - 89.0
   * - ibuf gain at 0.2 V and 1.7 V in (dB, at least 60 and 70)
     - 94.7, 116.4
     - 77.4, 108.6
     - 99.5, 114.9
     - 77.0, 108.6
     - 76.9, 110.6
   * - ibuf error change from 0.95 V to 0.2 V and to 1.7 V (mV, within 0.44)
     - 0.003, -0.127
     - 0.007, -0.193
     - 0.001, -0.129
     - 0.007, -0.198
     - 0.008, -0.189
   * - trim step, mean and from word 31 to 32 (mV, 0.35 to 0.40, and at least 0.19)
     - 0.379, 0.376
     - 0.376, 0.375
     - 0.373, 0.370
     - 0.375, 0.373
     - 0.381, 0.380
   * - obuf gain at 0.2 V out (dB, at least 80)
     - 121.4
     - 95.9
     - 121.4
     - 104.5
     - 94.7
   * - obuf slew, rising and falling (V/us, at least 3)
     - 4.53, 3.50
     - 5.28, 3.90
     - 5.36, 4.05
     - 5.21, 3.82
     - 4.42, 3.64
   * - comparator preamplifier gain (at least 20)
     - 36.3
     - 21.9
     - 29.8
     - 21.1
     - 26.6
   * - comparator decision for 0.1 mV (ns, at most 100)
     - 1.33
     - 1.91
     - 1.74
     - 2.58
     - 1.50
   * - lsup delay, worst supply pairing (ns, at most 10)
     - 1.21
     - 1.42
     - 1.47
     - 1.85
     - 1.27
   * - phase margin in place, obuf and buffers A, B (deg, at least 55)
     - 79.1, 73.7, 76.2
     - 66.2, 88.0, 89.4
     - 69.9, 70.6, 71.4
     - 65.7, 85.7, 87.1
     - 75.3, 96.1, 96.8
