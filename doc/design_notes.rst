Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the block
benches on the schematic at the corner named.

Interpolation buffer and bias
-----------------------------

Tail current 25% high
   The first cut mirrored IB into the PMOS reference with an L=1u NMOS at 2.2 V drain while the IB
   diode sat at 0.6 V. Weak-inversion hv NMOS devices have strong DIBL at short L, so the copy ran at
   12.4 uA. Every NMOS mirror is now L=4u, and a cascode holds the reference copy's drain at the fold
   voltage like the sinks.

Fold nodes at 0.45 V and 1 uA in the cascodes
   The cascode bias diode (1u/4u) ran in strong inversion and set VCN at 1.12 V. It is now 2.2u/2u,
   which puts the fold reference near 0.11 V at 27 C.

Possible zero-current state
   Cascoding the reference copy with a VCN fed from VBP made a loop with a stable all-off point. VCN
   is now fed from a copy of the VCP branch, and VCP comes from an uncascoded IB mirror that always
   conducts.

Gain of 54 dB at 0.25 V and 43 dB at 0.2 V with plain cascodes
   With these models an hv NMOS in weak inversion needs about 0.15 V of Vds before gds/Id falls
   below 0.5 /V, at any length. A sink and a cascode cannot both get that within 0.25 V. Each NMOS
   cascode now has a gain-boost amplifier, which gives 89 dB at 0.2 V and 100 dB at 0.25 V at tt and
   77 dB at 0.2 V at ss_hot (``ibuf_range`` bench).

Booster set point drifting 100 mV over temperature
   The first booster set the fold voltage by the difference of an NMOS and a PMOS gate voltage, and
   the PMOS threshold falls faster with temperature. The booster is now a PMOS pair that compares each
   fold node with an NMOS-only reference, and the fold voltage stays within 0.10 to 0.13 V.

Phase margin of 35 degrees behind the 20 kOhm source
   The input pair sits in a well tied to its tail, so its gate-to-bulk capacitance couples INP to the
   tail and put the input pole near 23 MHz. About 1 kOhm of rppd in series with the 9.6 pF output
   capacitor and 0.22 pF on each booster output give 62 to 74 degrees.

27 mV overshoot after a full-scale step
   During slewing the idle fold node rose to the tail voltage and its booster pulled the cascode gate
   to 0 V. Clamps on the fold nodes and booster outputs, and 6 uA booster tails, fixed it.

Trim step 7% high
   A 1:2 split of the replica difference current gave 0.40 mV a step, because one mirror device ran
   at a higher Vds. The difference mirror in ``bias`` is now 15:7, and the step is 0.373 to 0.383 mV
   over the corners.

Phase margin of 55 degrees with low-value passives at ss cold
   The crossing run with slow devices and bcs resistors and capacitors (``make crossings``,
   schematic) gave 55.0 degrees in ``ibuf_range``, because the Miller capacitor is lower there
   while gm is high, which moves the crossover up towards the input pole. The zero resistor went
   from 16u to 24u (about 1.5 kOhm), which gives 61.4 degrees there and 69.2 at ff_hot on the
   schematic.

Drawn buffer at 39.7 degrees
   The first complete layout of ``ibuf`` met DRC and LVS with 39.7 degrees of margin. The trim
   drain wires and the X1 and X2 wires loaded the fold nodes, and their coupling to each other cost
   the most. Each trim row now carries only the bits it holds, with the MSB apart, the trunks are
   spaced wider, the device strips carry Metal1 only, and VSS or TAIL runs between X1 and X2.

Drawn buffer at 50.6 degrees with low-value passives at ss cold
   With the zero resistor at 24u, the extracted ``ibuf`` alone behind 20 kOhm kept 60.3 degrees at
   ss_cold but 50.6 degrees at the ss_cold_bcs crossing (``make crossings``), where the schematic
   gave 61.4. The cause is the same crossover against the input pole as above, with the layout's
   parasitics added. On the extracted cell, Miller capacitor halves of 40u x 100u gave 59.0
   degrees there and 40u x 120u gave 65.5. The capacitor is now 14.4 pF (two 40u x 120u halves),
   which gives 65.1 degrees at that crossing and 70.3 at ss_cold in the drawn cell. It costs the
   buffers slew: full-scale settling at ss_hot went from 0.928 to 1.128 us, within the 2 us limit
   but no longer within the 1 us stretch row.

Miller capacitor over the MIM area limit
   One 80u x 80u MIM breaks the kit's largest-device rule (5625 um2). The capacitor is drawn as two
   halves in the schematic and the layout, now 40u x 120u each.

Well capacitance of the drawn buffer
   Magic's extraction with the kit's technology gives no well-to-substrate capacitance, which is
   about 150 fF on the input pair's well (TAIL) and 17 fF on each fold node of ``ibuf``. Added by
   hand to a copy of the merged extraction, they moved ``ibuf_range``'s margin from 78.46 to 78.38
   degrees at tt and left 72.07 degrees at ss_cold, with the crossover 1% lower. Every extracted
   figure is given without them.

Output buffer
-------------

Slew short of 3 V/us in the first draft
   The fold sinks carried 22 uA against a 30 uA tail, because the mirrors mixed 5u and 10u fingers at
   L=1u and ran at different drain voltages. The mirrors now use 5u fingers at L=2u, and each cascode
   keeps at least half the tail.

PMOS cascode out of saturation at ff_hot
   At 3.6 V and 0.2 V out the cascode had 20 mV of margin, which cost 10 dB. Lowering PCASC made it
   worse. Raising it (bias diode L from 8u to 6u) shares the room between the two PMOS devices.

Falling slew of 2.99 V/us at ss_hot
   The first cut's 11 uA tails just missed 3 V/us at the slow, hot corner (``obuf_step`` bench).
   The tails are now nine 5u/2u fingers, 12.4 uA, which gives 3.15 V/us at ss_hot and costs about
   3 uA of supply; the cascodes still keep 11.6 uA at full steering. The margin at ff_hot fell from
   63.2 to 62.3 degrees.

Gain of 78.5 to 80.0 dB at 0.2 V out at ff_hot
   Avalanche current in the NMOS cascode at 2.5 V drain to source loaded the first stage like
   20 MOhm. A longer cascode gained 0.7 dB. A second cascode is now stacked on each side
   (MN6U, MN7U), biased by a diode at its own current density on top of a copy of the NCASC
   diode, so the lower cascode keeps about 0.7 V and the upper one takes the rest. The gain at
   0.2 V out went from 80.0 to 101.5 dB at ff_hot (``obuf_step`` bench, schematic).

Falling slew of 3.0 V/us at ss_cold
   Each slew direction gets the smaller of the tail current and what the sink leaves at full
   steering. With 24 uA sinks and 12.4 uA tails the falling edge had 11.6 uA, 3.0005 V/us at
   ss_cold. Raising the tails to 13.8 uA dropped it to 2.58 V/us, and lowering them to 11 uA cut
   the rising slew instead. The sinks now carry 30 uA and the tails 15 uA, which gives 3.59 V/us
   falling and 4.39 V/us rising at ss_cold for 12 uA more supply (``obuf_step``, schematic).

Offset sigma about 5 mV
   The fold sinks run at a gm/Id five times the degenerated pair's, so their mismatch dominated.
   Sinks at 160u/4u bring it to 2.7 mV over 20 seeds at tt.

Comparator and level shifters
-----------------------------

Decisions at 0.1 mV repeated the previous result
   The hold-latch NAND gates hung directly on the latch outputs and loaded them differently in each
   state, which acted as about 2 mV of hysteresis. Each latch output now drives two identical
   inverters.

Latch kickback flipped the preamplifier output
   A 6u/0.5u latch pair kicked a +2.25 mV preamp signal to -10 mV through the 133 kOhm loads. The
   pair is now 2u/0.45u with 51 fF across the preamp outputs.

Preamp gain of 13 at ss_hot
   With the pair's body on its source, the pair had 0.16 V across it. The body now goes to VDDA and
   the loads are 250u long.

Preamp offset of 1.3 mV with a 160u/0.6u pair
   The kit models a fixed length mismatch that is large at short L. A 240u/1u pair gives 0.63 mV
   over 30 seeds at tt.

Preamp gain of 19.6 with low-value resistors at ss hot
   The crossing run with slow devices, 105 C and bcs resistors gave a preamp gain of 19.6. The
   loads went from 250u to 270u, 21.1 at that crossing and 28.3 at tt (schematic).

Drawn latch deciding +0.1 mV wrongly
   In the first layout of ``comp`` the EN and clock tracks ran beside only one latch output, which
   put 0.22 fF (1.3%) more on outn, and the +0.1 mV case decided low at tt. The outputs now cross
   over at the axis so each spends half its length beside either track, and the clock track is
   symmetric.

Comparator bench on the extracted cell
   The bench read the gm of the latch input pair from the devices inside ``comp``, which an
   extracted netlist does not name. Two replicas of that pair outside the cell now see the cell's
   own gate, drain and source voltages, and their gm gives the latch noise.

Macro
-----

INL after calibration of 1.43 LSB at one seed in six
   The boundaries runs of release 0.1 put the endpoint INL at the boundary codes between 0.64 and
   1.43 LSB at tt over six seeds, worst at tap T9 of seed 6. The coarse units were 2u x 7.5u of
   rppd, about 0.44% sigma against the 0.2% of the plan. They are now 4u x 15.25u (61 um2, the same
   1 kOhm). The coarse string alone over 16 seeds at tt (``make coarse-mismatch``, schematic) gives
   a unit sigma of 0.15 to 0.27% a sample, a worst tap INL of 0.19 to 0.65 LSB and a T16 INL sigma
   of 0.21 LSB.

INL at the boundary codes with 12% margin
   With 4u x 15.25u units the INL at the boundary codes after calibration reached 0.799 LSB at tt
   sample 6, a bow from the coarse units' own draw that peaks near tap 9 at every corner. The units
   are now 8u x 30.74u (246 um2, the same 1,007 Ohm), and the replica's two half units of unit 16
   take the same width. The draws keep their order, so each sample sees the same normalised draws at
   about half the sigma. The table gives each sample before and after (``signoff sim ... boundaries
   --corner C --samples 6``, ``ibuf`` and ``comp`` extracted, other blocks schematic, at commit
   ``8b8faad`` before and ``d1aac14`` after). The worst fell from 0.799 to 0.466 LSB, and a sample
   kept 72% of its INL on average, not half, because the residual-offset sawtooth and the buffers'
   gain error at the ends stay. Every boundaries row was met in both runs.

   .. list-table:: INL at the boundary codes after calibration (LSB), per sample
      :header-rows: 1

      * - Corner
        - sample 1
        - sample 2
        - sample 3
        - sample 4
        - sample 5
        - sample 6
      * - tt
        - 0.355 to 0.217
        - 0.302 to 0.258
        - 0.422 to 0.381
        - 0.397 to 0.254
        - 0.629 to 0.456
        - 0.799 to 0.466
      * - ss_cold
        - 0.332 to 0.191
        - 0.381 to 0.339
        - 0.297 to 0.232
        - 0.380 to 0.247
        - 0.433 to 0.260
        - 0.717 to 0.382
      * - ss_hot
        - 0.356 to 0.225
        - 0.373 to 0.328
        - 0.515 to 0.374
        - 0.401 to 0.394
        - 0.543 to 0.372
        - 0.682 to 0.334
      * - ff_hot
        - 0.409 to 0.278
        - 0.334 to 0.266
        - 0.343 to 0.289
        - 0.484 to 0.369
        - 0.449 to 0.374
        - 0.592 to 0.311

Level shifter outputs shorted to their inputs
   ``dobbin_dac`` named the level-shifted copy of CAL ``cal`` and that of STROBE ``strobe``. SPICE
   names are case-blind, so each shifter's output was its own input, and the comparator never saw a
   clean enable or strobe. The first start-up run failed its range check at tt and ended with
   CAL_FAIL high. The VDDA-side nets now carry the suffix ``_hv``, and every netlist was checked for
   names that differ only in case.

Operating point with the comparator enabled did not converge
   An early comparator made gmin and source stepping fail once EN was high in the whole macro, so
   every trim decision transient of the search failed at its first point. The comparator delivered
   for the macro converges in 6 s at tt with KLU.

Power-down
----------

No operating point with EN low
   With EN low from the start, the operating point of the settling deck failed: dynamic gmin
   stepping, true gmin stepping, source stepping and the transient operating point all gave up
   (``signoff sim ... settling --corner tt`` on a copy with EN held at 0 V, ``op`` only). With every
   bias line at its rail, the ibuf and obuf internal nodes connect only to gates and to the junctions
   of devices that are off. The settling and power-down decks find their operating point with EN high
   and drop EN in the transient, 0.1 us and 2 us after it starts.

Interpolated output that did not follow the run
   The power-down deck first wrote interpolated rows (``.option interp``) with steps of up to
   100 ns, and the settling deck did the same with steps of up to 10 ns: the settling waveform at tt
   read 21.9 V at 4 us and -2.8 V at 5 us, where VOUT was waking towards 1.7 V. Both decks now write
   the simulator's own points.

Settling transient capped at its print step
   With ``tran 2n 41u`` ngspice holds every step to the 2 ns print step, and the settling deck with
   its wake windows and power-down cycle took 10.4 CPU-minutes at tt, against about 3 for the steps
   alone before. With steps of at most 10 ns and the simulator's own points it took 3.3 minutes
   (``signoff sim ... settling --corner tt``). ``settle_time`` took the last point outside the band,
   which on points up to 10 ns apart can fall before the true entry, so it now takes the first point
   from which the waveform stays inside, late by at most one step. At tt the full-scale figure went
   from 0.982 us (2 ns grid) to 0.986 us, and the wake from 2.584 to 2.587 us.

Leakage read as a unit slip
   At tt the current into VOUT held at 0.2 V with EN low is 29 fA, and the sign-off command judged
   the row not measured, taking so small a figure for one printed in the wrong unit. The
   ``power_down`` bench names its four currents as printed in uA.

Benches
-------

Untrimmed boundary steps of up to 5 LSB in the upper segments
   The trim-search bench left SEL and SELB both at 0 V until the search began, so both PMOS devices
   of the comparator input mux conducted and shorted FA to FB through about 10 kOhm at high codes.
   The untrimmed sweep ran first and showed boundary steps growing from 0.3 LSB at code 704 to 5 LSB
   at code 992. The bench now drives SEL low before the first sweep. In the macro dac_cal drives
   SEL_B from reset, so the product was not affected.

Level-shifter latches in DC sweeps
   With the whole macro in the linearity sweep, every code step that flipped a level shifter needed a
   gmin-stepping solve, about 2 s a code, and steps such as 191 to 192 failed outright. The sweep now
   restarts from a fresh operating point where a step fails, and the linearity and boundary benches
   drive dac_core at VDDA levels, which sweeps 100 codes in 8 s.

Start-up run with a late VDDA over its time limit
   The 297 us transient of ``startup_late`` had not finished after 30 minutes, because a 10 ns
   output step also capped the time step at 10 ns through the long idle wait before the retry. The
   start-up decks now allow 50 ns steps (the clock edges still force short ones), and the bench may
   take 60 minutes. It then ran in 27 minutes at tt beside other runs.

Comparisons in ngspice control blocks
   ``>`` and ``<`` redirect output even inside ``let`` and ``if``. Every bench compares with ``gt``,
   ``lt`` and ``ge``.

Vectors lost between analyses
   A vector made with ``let`` after an analysis belongs to that analysis's plot. Vectors the trim
   search carries from one transient to the next are made before the first analysis, and figures of
   the block benches are echoed right after their own analysis.

Calibration transient of 25 minutes at ss_cold
   The first calibration by ``dac_cal`` through d_cosim in the whole core ran at about 0.4 s a
   time point at ss_cold. ngspice's rusage showed the Sparse solver's factorisation taking 42 s of
   80 s (5839 equations). KLU factors the same matrix in 2 s, but it stopped at the operating point
   on the internal nodes of PSP devices that are off. The calibrated benches and the start-up
   decks now use KLU with 1 TOhm from every node to ground (``rshunt``) and keep trtol at 7 where
   XSPICE parts would force 1. A boundaries sample at ss_cold now takes 7.6 minutes with the
   calibration and both sweeps, the start-up run 8.6 minutes and the late-VDDA run 10.5 minutes.

Code level shifters in the calibrated sweeps
   A DC sweep of the whole ``dobbin_dac`` needed a gmin-stepping solve at every code that flips a
   code level shifter, and nine codes took about two minutes with the first operating point. The
   calibrated benches therefore use ``dac_trimmed``: every block and level shifter that acts in
   calibration, with the code lines driven at VDDA. The ten code level shifters are held by the ``level_shift`` rows at every
   corner, and in the whole macro by ``settling`` at both slow corners and ``startup`` at tt.

Hold sources of the wrong sign
   The first hold sources were written from the bridge output to the hold node, so every
   analysis after the calibration saw minus VDDD on CAL and the trim pins. The read-back caught
   it: the words read 0 and 0 where the calibration had found 28 and 30, and the residual offset
   read -45.9 mV, the difference of taps T0 and T1.

Comparator threshold by a staircase
   The model bench first found the comparator's threshold with a staircase of 61 steps under
   strobes at the FSM's rate, in the same deck as the other blocks and at its reltol of 1e-6. The
   transient had not finished after six minutes at tt, and with reltol 1e-4 it still took 95 s. The
   comparator now has a deck of its own, with the mid taps as their 8 kOhm Thevenin sources, and
   the threshold is found by nine bisection rounds of two strobes each, 9.5 s for the whole deck
   with the noise analysis (tt: -7.5 uV threshold, 5 uV resolution).

Forcing the model's nets
   Icarus refused to elaborate ``dac_model`` once a testbench forced ``cal`` and the trim words,
   because they were declared ``logic`` and driven by ``dac_cal``'s output ports. They are nets
   (``wire``) now, which both the forced and the normal case accept.

Trim replica fed by ideal sources in ibuf_range
   ``ibuf_range`` drove the bias block's TAP_MID and TAP_MIDH from two ideal sources, so a mid tap of
   coarse unit 16 drawn off centre would only have shown in the long calibrated benches. The bench
   now takes both from a ``coarse_string``, and the planted fault ``coarse_mid_tap_off_centre``
   (unit 16 split at three quarters) fails ``trim_step_high`` at every corner (0.535 to 0.556 mV
   against 0.40 mV, ``signoff run --only faults``).

Newton iterations of the calibration transient
   ``rusage`` of the calibration transient at tt (5897 equations) showed 415 s of 490 s in loading
   the devices, 26528 time points of which 6297 were rejected, and 4.5 iterations a point. A larger
   maximum step and a higher itl4 changed nothing. The trapezoidal rule took 20% fewer iterations over
   the first 12 us, and a reltol of 2e-4 18% fewer. The calibrated benches now integrate with the
   trapezoidal rule and keep reltol at 1e-4. The six tt samples of ``boundaries`` gave the same words
   and the same figures to the last printed digit as with gear.

Comparator copies stopped at strobe edges with gear
   The 32 comparators of the Monte Carlo stopped with 'timestep too small' at strobe edges (node
   ``gate_mid`` of the latch) under gear with both solvers. Their deck integrates with the
   trapezoidal rule. Separate two-strobe transients for a parallel bisection took 43 s a round on 32
   copies, so the bisection runs inside one 4 us transient, where a bench integrator on each copy's
   input steps by the next binary step after each decision. The bench replays the search from the
   sampled decisions and checks it against the integrators (within 0.02 uV).

Mismatch draw follows instance order
   Leaving the level-shifter loads out of the comparator copies moved the comparator offset sigma of
   seed 1 from 0.58 to 0.85 mV, because ngspice draws mismatch in instance order and every copy then
   got other numbers. With 32 copies a sigma is uncertain by about 13%, which is the size of that
   change. Any change to the Monte Carlo decks gives each seed a new sample.

Logic bench blind to buffer B's range check
   Every range failure of the logic bench failed buffer A, so four slips in B's handling passed all
   288 checks. With the scenario "range of B" (A passes, then B fails at its low end, at its high
   end and on a tie, each followed by the retry), each slip applied to a copy of ``dac_cal`` fails
   the bench: B's range check removed 45 failed checks, B's low-end test dropped 30, fail raised for
   A alone 6, trim_a kept at A's word when B fails 6. A CAL_START that acts on its level fails the
   new scenario "cal_start held" with 27. The bench now runs 457 checks.

Model without the current-flip term
   The INL row between model and transistors could not see the current flip at a boundary. With
   the model's closed-loop output resistance set to zero on a copy, the model bench at tt read an
   INL difference of 0.194 LSB and a DNL difference of 0.104 LSB, where the model as built reads
   0.047 and 0.0044 LSB. The DNL difference is now a row at 0.05 LSB.

Planted mid-tap fault through the model
   With unit 16 split at three quarters (``coarse_mid_tap_off_centre``, on a copy), the model bench
   at tt took a trim step of 0.550 mV from its block runs against 0.378 mV without the fault, and
   its INL difference rose to 0.140 LSB, still inside 0.15. Only the trim step row catches the fault
   in the model, as ``trim_step_high`` catches it on the transistors.

Crossing inputs without an input delay
   With only ``set_max_delay`` on ``cal_start`` and ``rst_n``, OpenSTA's ``check_setup`` reported
   both as unconstrained and left ``start_sync[0]/D`` untimed. Each now has an input delay of 0 on
   ``clk`` as well.

CI over its CPU budget
   The first clean-clone run of release 0.3 took 49.5 minutes on 8 cores. The run folders' file
   times add up to about 302 minutes of one core for the ``dobbin_taps`` sign-off alone: 183 for the
   24 boundaries samples (7.0 to 8.4 minutes each with eight at a time), 31 for linearity, 25 for the
   two start-up runs, 17 for the model bench, 13 for the Monte Carlo, 12 for settling and 11 for
   stability. The last clean-clone run, with the same figures, took 54 minutes on 8 cores and 335
   minutes of CPU time by ``times`` in ``.ci/run``, 208 of them in the boundaries runs by their file
   times. A 2-core machine would need about 170 minutes, above CI's limit of 120. About 85% of it is
   the calibration transient with d_cosim. Its time points cluster in the 10 ns after each
   rising clock edge, about 50 a clock even while reset holds the FSM still, and device loading
   takes 85% of the time. The trapezoidal rule saves a fifth of the iterations over the first 12 us
   but not visibly over whole runs, and a larger maximum step and itl4 changed nothing. A reltol of
   2e-4 during the calibration saved 18% of the iterations over the first 12 us, but it was not
   taken, because the comparator decides on 0.1 mV and a tolerance of 0.2 mV on a 1 V node could
   change a word.
   The start-up runs and the model bench's tt run, the longest single runs, now start first, which
   shortens the wall time but not the CPU time.
   A digital clock straight into d_cosim was tried in place of the analog pulse through a bridge,
   since CLK feeds ``dac_cal`` alone. Two boundaries runs at tt (seeds 1 and 2) took 7.5 minutes of
   CPU each with the pulse. Of a 43 us calibration the pulse version needed 71,516 iterations on
   15,936 accepted points. With a ``d_osc`` clock the start-up run at tt ended in "timestep too small"
   at 31.7 us and both boundaries runs left CAL_BUSY high at 43 us with other words. With a
   ``d_source`` clock the calibration ended in "timestep too small" at 18.5 us, a rising edge, after
   about 5% fewer iterations than the pulse run's average over as much time. The pulse stays. The time points cluster
   over the 2 ns after each strobe edge at 20 to 30 ps apart, as the comparator regenerates and
   resets, and 84% of the transient's time goes to loading devices (6 us of the calibration at tt
   with ``.option acct``). The deck holds 744 MOS transistors and 82 rppd resistors, and the two
   switch trees and the twelve trim level shifters, 500 of those transistors, sit still during the
   calibration.
   They could not leave the deck while the sweep had to run in the same process as the
   calibration. Release 0.4 splits the boundaries bench instead (next entry).

Boundaries bench in two processes
   ngspice draws mismatch in the order in which it expands instances, so a deck that holds only the
   first instances of another gets the same draws for them. ``cal_core`` now holds every block that
   acts in calibration, in a fixed order (coarse string with its ``cal`` switches and mid taps, both
   ``ibuf``, ``cal_mux``, ``comp``, ``bias``), and comes first in ``dac_core``, whose tap trees were
   split from ``coarse_string`` into ``coarse_trees``. ``dac_trimmed`` and ``dobbin_dac`` put the core
   ahead of their level shifters. The calibration transient runs on ``cal_core`` with the fine
   string's 33 rppd units, obuf's bias input and lsdn's input as its loads and the FSM's lines at
   VDDA from its bridges: 183 MOS transistors, 80 rppd resistors and 9 MIM capacitors against 744, 82
   and 10 in ``dac_trimmed``. The residual point and the sweeps then run on ``dac_trimmed`` in a
   second process. Timed at ss_cold beside six other simulations (two samples, ``signoff sim ...
   boundaries --corner ss_cold --samples 2``): 61 s for the calibration deck and 55 s for the whole
   deck, about 2 minutes a sample against 7.6 minutes for the one-process bench of release 0.3. At tt
   both samples also took about 2 minutes. The new order gives each seed other draws, so the tt
   words of seeds 1 and 2 went from 36/28 and 42/40 to 33/30 and 34/31.
   The clean-clone ``.ci/run`` then took 142.8 core-minutes in all (1,563 s on 8 cores), 45 of them
   in the 24 boundaries samples, against 335 for release 0.3.
   Both decks print FA - T16 and FB - T16 at words 000000 and 111111, and the project row
   ``boundaries_alignment`` holds their largest difference at 5 uV. It read 0.0 and 0.1 uV at tt and
   0.0 at ss_cold in the first runs, and at most 0.9 uV (ff_hot) over the 24 samples of CI. On a copy in which ``dac_core`` placed ``bias`` after the fine string, as release
   0.3 did, it read 129.7 and 200.1 uV for the same two tt seeds, with the same words, so a
   calibration deck that draws another bias replica fails the row.

Calibration deck slow with KLU
   The first calibration on ``cal_core`` alone had not finished after 16 CPU-minutes at tt, longer
   than the whole macro. With ``.option acct`` its first microsecond, still in reset, took 17,643
   Newton iterations on 462 accepted points, against 974 on 250 for the whole macro, and KLU warned
   of singular pivots at internal nodes of the bias and mux devices. Sparse took 596 iterations on
   194 points (0.7 s) for the same microsecond and 10 s for the first 6 us, against 67 s for the
   whole macro with KLU. The calibration deck now solves with Sparse, and the whole deck keeps KLU.

Buffer source resistance taken from the tree alone
   ``ibuf_range`` fed the buffer through a fixed 28 kOhm, called the most that the tap tree
   presents. The bench now measures, on a copy of the string and both trees with their own
   references, the resistance into TAP_A and TAP_B (the cal switch's far side, where the buffer's
   input sits) over all 32 coarse codes, by a DC sweep with +1 uA and -1 uA probes, and runs the
   phase margin behind the largest. It read 21.4 kOhm at tt, 22.3 kOhm at ss_cold and 34.4 kOhm at
   ss_hot (coarse code 21, buffer A on T22), of which 7.7 kOhm is the string's own at T22 and about
   4.4 kOhm the cal switch; at the roots the figures are 19.0, 19.7 and 29.9 kOhm (``signoff sim ...
   ibuf_range`` at each corner, commit ``2950093``). An AC probe of 1 A at code 21, ss_hot, gave
   34.39 kOhm against the sweep's 34.36 kOhm. The review's 34.4 kOhm is therefore this whole figure,
   string and switch included, not the tree alone. The margin behind it is 78.3 degrees at tt, 70.7
   at ss_cold and 88.7 at ss_hot, and the stability bench now also runs buffer A on T22 (code 672).

Settling blind to a stuck low code bit
   The settling bench allowed 10 LSB on the full-scale swing and 2 LSB on its level checks against
   nominal references, so CODE bit 0 stuck at either level passed at tt and ff_hot, and by
   arithmetic bit 1 stuck low would have passed too. Each settled final is now held within 0.55 LSB
   of its code's ideal level from the VREFH and VREFL pin voltages, which the deck writes beside
   VOUT, and a carry step from 528 to its complement 495 holds every bit at both levels. Healthy
   finals sit between +0.07 and +0.44 LSB (largest at code 0, ff_hot, the MEN switch's drop and the
   output buffer's offset), which sets the 0.55 LSB. On copies with one bit's shifter input tied to
   a rail, the bench failed for bit 0 stuck low (tt and ff_hot, -0.92 and -0.90 LSB) and high (tt,
   +1.34 LSB), bit 9 stuck low and high (tt, about 512 LSB), bit 3 stuck low (ss_cold) and high
   (ss_hot). The carry step added 0.8% to the bench's CPU time at tt.

Trim written on the strobe edge passed the logic bench
   A ``dac_cal`` that wrote the trial word on the edge that raises the strobe passed all of the
   logic bench's checks. The bench now records every change of trim_a, trim_b and sel_b and fails any
   strobe that comes less than three clocks after one (the healthy FSM gives exactly three, over
   1,815 strobes). Copies that write the word on the strobe edge (905 failures), one or two clocks
   before it (453 each) or on the edge after it (452), and one that moves sel_b on the strobe edge
   (141), all fail it; the first is also a test in ``tests/test_logic_settle.py``.

Model Monte Carlo narrower than the transistors
   Over 4000 parts the model's boundary DNL had a worst of 0.123 LSB while the boundaries bench read
   0.19 to 0.20 LSB on some samples, and every part took one buffer copy's offset against level and
   output resistance. Each part now draws both from the 32 repeated buffers, measured at five levels
   with 50 nA either way (``model_mc``, ``make monte-carlo`` at commit ``b146ff1``). That widened the
   INL at the boundary codes, each part moving by up to 0.13 LSB against a copy of the bench that
   gave every part the nominal shape, but left boundary DNL at about 2 Rcl I, 0.107 LSB, since Rcl
   varies by only 0.8% between copies. The transistors' excess was numerical: the boundaries sweep
   deck solved at reltol 1e-4, which let VOUT off by about 0.1 mV on the sweep's jump into code 768.
   At reltol 1e-6 and vntol 1 nV the two tt samples read 0.1076 and 0.1088 LSB, inside the model's
   spread, and the deck now runs there (``signoff sim ... boundaries --corner tt --samples 2``, 3.9
   CPU-minutes against 3.5). At 1e-6 sample 2 still alternates between 0.090 and 0.108 LSB at
   the boundaries where buffer A and buffer B hold the shared tap, more than the repeated buffers'
   Rcl spread explains; it is not explained yet.

Planted fault that no longer applied
   The clean-clone CI run of ``a6c6fae`` met every row but ended in SIGNOFF FAIL: the planted fault
   ``coarse_mid_tap_off_centre`` patches the schematic's unit 16, whose lines the wider units had
   changed, so the patch did not apply and the faults check stood in error. The patch now splits the
   8 um unit at three quarters (22.99 um and 7.485 um), and a copy with it read a trim step of
   0.546 mV at tt and missed ``trim_step_high``. A test now dry-runs every fault's patch against the
   tree; with the old patch it failed.

Split log lines
   With the sweep deck at reltol 1e-6 one tt sample stopped on a missing ``RESIDUAL untrimmed`` line.
   ngspice buffers its stdout, and a singular-matrix warning on stderr, written into the same log
   between two flushes, had split the echoed line. The calibration benches now write ngspice's
   stderr to its own file and search both files for errors.

Preamp read on an interpolated step
   The linearity bench's first comparison of the comparator preamp between the two calibration decks
   read 29.3 uV at tt on a sound design. It took the last 10 ns step before each strobe, and with
   ``.option interp`` the step on a bridge edge sometimes interpolated the strobe line to -8 to -23 V
   and the preamp to a value no time point had. The reading now takes the last step where the strobe
   sits within 5% of 0 V, and tt reads 0.22 uV. The preamp gain, which refers the difference to the
   input, is the chord over one trim step of buffer A at the words found, taken as a magnitude, so a
   copy with the comparator's inputs swapped reaches the CAL_FAIL row instead of stopping on a
   negative gain.

vmax warnings in the calibration deck
   In the calibration deck the fine string's inner nodes touch nothing but rppd units, and from 0 V
   the first Newton attempt at each operating point drove them past r3_cmc's vmax: 5,578 warning
   lines and a 517 kB log at tt. A nodeset of FA, FB and the 32 inner nodes at 0.95 V removes them
   without moving any figure (a side-by-side operating point gave the same node voltages).

Coarse taps on the trim nets
   When ``coarse_string`` got its taps as ports, ``ibuf_range`` first named them T1 to T31, which
   joined T1 to T5 to the trim word's nets of the same names. The trim step read 0.242 mV against
   0.377 mV (tt) and the margin 88.3 against 78.3 degrees. The string's taps are CT1 to CT31 in
   that deck.
