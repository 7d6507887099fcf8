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

The run on the present design, with the extracted cells, meets every row at every crossing. Since
release 0.5 ``ibuf_range`` measures the largest resistance into a buffer's input over the 32 coarse
codes, with the string, its trees and the cal switch in place, and runs the buffer's phase margin
behind that figure at each crossing (28 kOhm, called the most that the tree presents, stood there
before). The coarse units are 8u x 30.74u. Well capacitance is not in any extracted figure here,
because Magic's extraction with the kit's technology gives none. Where several rows read one
figure (a shifter's delay at each supply pairing), the table gives the worst.

.. results: written by doc/crossings.py from one make crossings run, do not edit

From ``make crossings`` at commit ``ccc6464``, ``ibuf`` and ``comp`` extracted (Magic, capacitance only, no well capacitance), the other blocks schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
   * - largest source resistance at an ibuf input, string in place (kOhm, reported)
     - 17.94
     - 26.11
     - 21.15
     - 32.97
     - 23.1
   * - ibuf phase margin behind that resistance (deg, at least 60)
     - 69.45
     - 81.79
     - 65.3
     - 79.84
     - 89.93
   * - ibuf gain at 0.2 V and 1.7 V in (dB, at least 60 and 70)
     - 94.75, 116.4
     - 77.42, 108.6
     - 99.52, 114.8
     - 77.02, 108.6
     - 76.92, 110.6
   * - ibuf error change from 0.95 V to 0.2 V and to 1.7 V (mV, within 0.44)
     - 0.002804, -0.1272
     - 0.006827, -0.1928
     - 0.001367, -0.1291
     - 0.006811, -0.1981
     - 0.007687, -0.1892
   * - trim step, mean and from word 31 to 32 (mV, 0.35 to 0.40, and at least 0.19)
     - 0.3789, 0.3765
     - 0.3764, 0.3747
     - 0.3723, 0.3695
     - 0.3747, 0.3732
     - 0.3819, 0.3801
   * - obuf gain at 0.2 V out (dB, at least 80)
     - 121.4
     - 95.86
     - 121.4
     - 104.5
     - 94.71
   * - obuf slew, rising and falling (V/us, at least 3)
     - 4.529, 3.495
     - 5.28, 3.897
     - 5.364, 4.05
     - 5.21, 3.815
     - 4.419, 3.638
   * - comparator preamplifier gain (at least 20)
     - 36.26
     - 21.87
     - 29.84
     - 21.14
     - 26.6
   * - comparator decision for 0.1 mV (ns, at most 100)
     - 1.334
     - 1.907
     - 1.741
     - 2.581
     - 1.495
   * - lsup delay, worst supply pairing (ns, at most 10)
     - 1.212
     - 1.415
     - 1.474
     - 1.851
     - 1.27
   * - phase margin in place, obuf and buffers A, B (deg, at least 55)
     - 79.11, 73.65, 76.28
     - 66.23, 87.78, 89.39
     - 69.88, 70.64, 71.46
     - 65.75, 85.15, 87.07
     - 75.32, 96.05, 96.82

.. end of results
