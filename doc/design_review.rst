Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it. The table keeps
each failing case that held, what was done about it and which run now covers it. "Open" means the
covering run exists but the figure is not met yet, and the row stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Trim span follows absolute temperature when trim and tail currents both come from the fixed
       bias current: +-9.3 mV at -40 C and +-15.1 mV (0.47 mV step) at 105 C.
     - Serious
     - The trim unit current comes from a replica of the input pair in ``bias`` with half a coarse
       segment (T16 to the middle of unit 16) across its gates, so span over gm1 is a ratio of
       matched parts. Comparator offset budget 1 mV sigma.
     - ``ibuf_range`` bench (``trim_step_mv`` at every corner); ``boundaries`` bench
       (``residual_offset_mv``) at every corner.
   * - R2
     - No room for trim unit mismatch or comparator noise in the 0.5 mV residual.
     - Serious
     - Binary trim units built from repeated unit devices; comparator designed for 0.1 mV rms.
     - ``comparator`` bench (``noise_mv``); ``boundaries`` bench; ``model_mc`` bench, whose
       Monte Carlo draws comparator noise from ``.noise`` and the trim bits' own mismatch from 32
       buffers.
   * - R3
     - ibuf gain collapses at a 0.2 V output at 105 C.
     - Serious
     - Gain-boosted NMOS cascodes, the fold voltage set against an NMOS-only reference so that it
       tracks temperature. The project rows hold the gain at 0.2 V and 0.25 V and the change of the
       buffer's error between 0.95 V and 0.2 V.
     - ``ibuf_range`` bench at every corner; ``linearity`` bench at the hot corners.
   * - R4
     - A dead comparator during calibration ends silently at a trim rail.
     - Serious
     - ``dac_cal`` checks that both ends of the trim range decide apart, otherwise it sets both words
       to mid-code, raises CAL_FAIL, drops CAL_BUSY and retries after 128 clocks (1024 in release
       0.1, see D4).
     - ``startup_late`` bench (VDDA 20 us after reset): ``fail_seen`` and ``code_error_lsb``.
   * - R5
     - Level shifters never run at VDDD 1.08 V with VDDA 3.6 V, nor 1.32 V with 3.0 V.
     - Serious
     - Project rows at those pairings.
     - ``level_shift`` bench at ss_cold with VDDA 3.6 V and at ff_hot with VDDA 3.0 V.
   * - R6
     - Phase margins left out the source resistance at each buffer input.
     - Serious
     - Every loop is measured in place by series voltage injection at its inverting input, with the
       real tree and fine string ahead of it.
     - ``stability`` bench: obuf at codes 0, 16 and 528; ibufs at codes 0, 512, 1023 and in
       calibration.
   * - R7
     - A PMOS output stage behind a mirror-loaded PMOS pair cannot be driven at low outputs.
     - Serious
     - Folded-cascode first stage into a PMOS common-source output with an NMOS sink.
     - ``linearity`` bench (all codes); ``stability`` bench at code 0.
   * - R8
     - Trim words found in one deck applied to another mismatch draw.
     - Serious
     - The calibration and the sweep run in one ngspice process on one netlist. From release 0.2
       the calibration is ``dac_cal`` itself through d_cosim (see D2).
     - ``linearity`` and ``boundaries`` benches (``benches/calibrated.py``).
   * - R9
     - CI time about twice the estimate.
     - Serious
     - One transient of four strobes for each trim step; boundary codes only in the seeded runs.
     - The wall time printed by ``.ci/run``.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Calibration on a reference still ramping stores trims scaled to the wrong step, and CAL_FAIL
       stays low.
     - Serious
     - RST_N and CAL_START must stay inactive until VDDA, VREFH, VREFL and IBIAS have settled. The
       datasheet states it, and CAL_FAIL no longer claims to catch a partial supply.
     - ``startup`` bench brings the references up last and releases RST_N after them.
   * - 2
     - The settling row is read from the schematic core while the specification binds it to the
       extracted core.
     - Serious
     - From release 0.2 the settling deck, like every bench of ``signoff/dobbin_taps.toml``, runs
       on the extracted ``ibuf`` and ``comp`` (release 0.1 read it from the schematic).
     - ``settling`` bench at ss_cold and ss_hot, extracted core.
   * - 3
     - Output buffer margin is lowest at code 16, which no run measured.
     - Serious
     - Code 16 added to the output buffer's runs, the lowest margin is reported.
     - ``stability`` bench.
   * - 4
     - The ibuf gain limits at 0.2 V and 0.25 V cannot be met at 105 C with plain cascodes.
     - Minor
     - Held for plain cascodes (54 dB at 0.25 V at tt). The buffer uses gain-boosted cascodes, which
       give 77 dB at 0.2 V and 89 dB at 0.25 V at ss_hot, so both gain rows stay. The suggested row on
       the change of input-to-output error between 0.95 V and 0.2 V (0.44 mV) was added as well.
     - ``ibuf_range`` bench at every corner.

Review of release 0.1
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - INL after calibration reached 1.43 LSB at tt and 1.60 LSB at ss_cold at one seed in six,
       because the coarse units (2u x 7.5u) had twice the planned mismatch. The locked INL row runs
       without mismatch, so CI stayed green.
     - Serious
     - Coarse units of 4u x 15.25u (61 um2, same resistance). The unit sigma of the string alone is
       0.15 to 0.27% a sample over 16 seeds, with a T16 INL sigma of 0.21 LSB (``make
       coarse-mismatch``, schematic, tt). A project row holds the endpoint INL at the boundary codes
       after calibration at 1 LSB at every corner and seed, with the untrimmed value beside it.
     - ``boundaries`` bench, row ``inl_boundary`` (6 seeds, every corner).
   * - D2
     - The benches calibrated with a copy of the FSM in control language, which a change of the RTL
       would leave behind.
     - Serious
     - ``dac_cal`` calibrates in both benches through d_cosim, one transient from reset until
       CAL_BUSY falls. The copy is gone.
     - ``linearity`` and ``boundaries`` benches; each prints its words.
   * - D3
     - The whole circuit with its logic ran at tt only.
     - Serious
     - The linearity bench's calibration transient holds ``dac_trimmed`` (every block and level
       shifter that acts in calibration, the output buffer and its load) at every corner, with
       CAL_BUSY and CAL_FAIL as rows. The ten code level shifters are static during calibration and
       the sweep drives the code at VDDA (a DC sweep through them costs a gmin-stepping solve a
       code), so the whole ``dobbin_dac`` with every level shifter runs in ``settling`` at ss_cold,
       ss_hot and, as a project row, ff_hot, and in ``startup`` at tt.
     - ``linearity`` (rows ``cal_done``, ``cal_no_fail``), ``settling`` (row ``settling_ff_hot``),
       ``startup``.
   * - D4
     - CI took 47 to 91 minutes against a 30-minute aim.
     - Serious
     - ``dac_cal`` retries after 128 clocks, the benches are listed longest first, the probe dwell is
       2 us, the start-up decks save only what they measure, and the calibrated and start-up decks
       solve with KLU. The CI time that remains is stated in the README.
     - The wall time and core count printed by ``.ci/run``.
   * - D5
     - Output buffer gain of 78.5 dB at 0.2 V out at ff_hot, unmeasured by its bench.
     - Serious
     - Stacked NMOS cascodes in the first stage, and the bench measures the gain at 0.2, 0.95 and
       1.7 V out, each a row of 80 dB at every corner.
     - ``obuf_step`` bench (rows ``obuf_gain_0v2``, ``obuf_gain``, ``obuf_gain_1v7``).
   * - D6
     - Irregular leaf cells were typed out through a generic schematic writer.
     - Minor
     - ``ibuf``, ``comp``, ``obuf``, ``bias``, ``lsup`` and ``lsdn`` are now the xschem sources, and
       the scripts are gone. The strings stay scripted. The planted bias fault patches
       ``xschem/bias.sch``.
     - ``make netlists``; fault ``bias_full_width_reference``.
   * - D7
     - Bench time limits within 20% of the run time, so two ss_cold boundaries runs timed out.
     - Serious
     - Every bench's ``minutes`` is at least twice its longest run measured with all cores busy.
     - The whole sign-off run of ``.ci/run``.

Review of the plan for releases 0.2 and 0.3
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - The trim words vanish at the hand-over from the calibration transient to the sweep, because
       every new analysis resets d_cosim and its outputs sit at 0 V.
     - Serious
     - A hold source in series after each bridge is set to the FSM's final level after the
       transient (cal forced high for the residual offset, mid-code for the untrimmed figures), and
       the trim pins are read back after every analysis. The read-back caught a hold source of the
       wrong sign in the first version of the bench.
     - ``linearity`` and ``boundaries`` benches (a difference fails the run).
   * - R11
     - The CI budget could not reach 30 minutes with the measures first planned.
     - Serious
     - As D4. One boundaries run with the d_cosim calibration was timed at ss_cold first: 25
       minutes of transient with the Sparse solver, 7.6 minutes a sample with KLU.
     - The wall time printed by ``.ci/run``.
   * - R12
     - 40 um NMOS fingers in a tie ring leave N+ more than 20 um from a tie, which the kit's LU.b
       deck does not see.
     - Serious
     - NMOS fingers of at most 20 um in ``ibuf`` (the fold sinks on 44 fingers each side in two
       rows with a tie strip between them), and the project's own rule script checks the strict
       form on both drawn cells. The planted layout fault drops that tie strip.
     - ``make rules`` (``layout/own_rules.py``), fault ``sink_tie_strip_dropped``.
   * - R13
     - The model row is met by an ideal model: at tt without mismatch both buffers get the same word
       and the transistor INL is 0.10 LSB, so a model with the trim step doubled, or without the
       current-flip term, also agrees within 0.15 LSB.
     - Serious
     - The model bench also forces unequal words on the transistors and the model (A at 000000 with B
       at 111111, the reverse, and 20 against 44), one DC sweep of all 1024 codes each, and its figure
       is the worst over these and the calibrated case. The model's words must equal the
       transistors' in the calibrated case (project row ``model_words``). The forced cases reach 15.8
       LSB of transistor INL, which a doubled trim step would miss by about that much.
     - ``model`` bench at tt (rows ``model_inl``, ``model_words``).
   * - R14
     - The model's Monte Carlo would have no mismatch to draw from, because the model bench runs at
       tt without samples and the kit's nominal sections hold no random terms.
     - Serious
     - The Monte Carlo is a bench of its own, ``model_mc``, whose rows have samples, so signoff
       loads the mismatch sections. It repeats each block in one netlist (8 coarse and 8 fine
       strings, 32 buffers each on its own bias block and trim replica, 32 comparators behind their
       muxes), prints every sigma, and fails when one is zero. Run by hand with the nominal tt header, all
       18 sigmas of ``benches/mc_blocks.py`` came out zero and it exited with an error, as it must.
     - ``model_mc`` bench (row ``mc_sigmas``, two samples in CI; ``make monte-carlo`` for the long
       run).

Review of releases 0.2 and 0.3
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The settling bench passed on an output that never moved: a flat waveform or a jump to the
       wrong level settles at once.
     - Serious
     - ``dobbin/settling.py`` checks that the rise and fall finals lie 1023 LSB apart within 1% and
       that the mid step ends within 2 LSB of code 528's ideal level, and the bench fails otherwise.
       At ss_hot the swing read 1497.5 mV and code 528 +0.15 LSB (``signoff sim ... settling
       --corner ss_hot``).
     - ``settling`` bench; ``tests/test_settling.py`` (flat, half-height and swapped steps must fail).
   * - E2
     - The logic bench never failed buffer B's range check, so four slips in B's range handling
       passed it.
     - Serious
     - Scenario "range of B": A passes, then B fails at its low end, at its high end and on a tie,
       each followed by the retry and a normal run. Each of the four slips, applied to a copy of
       ``dac_cal``, now fails the bench: B's check removed (45 failed checks), B's low end dropped
       (30), fail raised for A only (6), trim_a kept when B fails (6).
     - ``logic`` bench.
   * - E3
     - CAL_START acted on its level, so a pin held high restarted the calibration.
     - Serious
     - ``dac_cal`` starts on the synchronised rising edge, and a pin already high when reset ends is
       no edge. Scenario "cal_start held" holds the pin through a run and 416 clocks beyond, drops
       and raises it, and resets with it high. The level-triggered FSM fails it (27 failed checks).
       The datasheet states the rule.
     - ``logic`` bench; ``flow`` (setup slack 7.95 ns, hold 0.116 ns at tt after the change).
   * - E4
     - The model row could not see the current-flip term.
     - Serious
     - The model bench also prints the largest difference of model and transistor DNL over every
       code, worst over the calibrated and the three forced-word cases, and row ``model_dnl``
       holds it at 0.05 LSB at tt. It read 0.0044 LSB (tt, schematic with ibuf and comp
       extracted). On a copy whose model had no closed-loop output resistance it read 0.104 LSB.
     - ``model`` bench, row ``model_dnl``.
   * - E5
     - The model's trim step was printed as a comment only, so no row showed the model following
       the circuit.
     - Serious
     - The bench prints the mean trim step at T16 that the model took from its block runs, 0.374 to
       0.384 mV over the corners, with the limits of the transistor rows (0.35 to 0.40 mV). The
       planted fault ``coarse_mid_tap_off_centre``, run through the model bench on a copy at tt,
       moved it to 0.550 mV. The fault stays on ``ibuf_range``, whose runs are short.
     - ``model`` bench, rows ``model_trim_step_low`` and ``model_trim_step_high``; fault
       ``coarse_mid_tap_off_centre`` on ``ibuf_range``.
   * - E6
     - CI's cost stood outside the list of open items.
     - Serious
     - A row ``ci_cpu_time`` in ``signoff/pending`` carried CI's CPU figure while it was over about
       180 core-minutes. The clean-clone ``.ci/run`` of release 0.4 measured 142.8 core-minutes
       (1,563 s on 8 cores), so the row went. The README states the figure of the run that it cites.
       Release 0.4 part 2 put it back at 278.7 core-minutes; release 0.5 part 1's clean-clone run of
       ``4cdb2b6`` measured 171.5 (185.4 for ``dc65711`` with the same benches), and it went again.
     - The CPU line of ``.ci/run``.
   * - Minor
     - The layout fault removed the tie strip under the lower sink row, not the one between the two
       sink rows that its header names.
     - Minor
     - The patch now drops the strip between the two sink rows (y 57.5 um). On a copy, ``make rules``
       then reports eight LU.b violations in both sink rows.
     - Fault ``sink_tie_strip_dropped`` in ``signoff/ibuf.toml``.
   * - Minor
     - Magic's extraction gives no well-to-substrate capacitance.
     - Minor
     - Stated beside every extracted figure (README, performance table). ``ibuf_range`` with the
       estimated well diodes added as 150 fF on TAIL and 17 fF on each fold node kept 78.4 degrees
       at tt (78.5 without) and 72.1 at ss_cold (72.1 without).
     - Design notes, "Well capacitance of the drawn buffer".
   * - Minor
     - ``ibuf_range`` fed the buffer through 20 kOhm where the tree presents up to 28 kOhm.
     - Minor
     - 28 kOhm in ``ibuf_range`` and in the drawn cell's own bench. The margin is 72.1 degrees at
       ss_cold and 66.9 at the ss_cold_bcs crossing. 28 kOhm was not the most: release 0.5 measures
       21.4 to 34.4 kOhm over the corners with the string and cal switch in place and feeds each
       corner's own figure (Q4 below).
     - ``ibuf_range`` (row ``ibuf_pm_alone``), ``signoff/ibuf.toml``, ``doc/crossings.rst``.
   * - Minor
     - The trim rows could not see a non-monotonic trim.
     - Minor
     - Row ``trim_step_carry``: the step from word 31 to 32 at least 0.19 mV (0.369 mV worst, ss_cold).
       A copy of the deck with the MSB's two lines swapped read -23.7 mV at tt and failed it.
     - ``ibuf_range``.
   * - Minor
     - The ibuf error and gain rows stopped at 0.95 V.
     - Minor
     - Rows ``ibuf_gain_1v7`` (at least 70 dB, 108.6 dB worst) and ``ibuf_error_delta_1v7``
       (within 0.44 mV, -0.198 mV worst), with the far end of the fine string one segment below.
       The error at 1.7 V is the fine-string current reversing through the buffer's output
       resistance (2 x 52 nA x 1.48 kOhm at tt).
     - ``ibuf_range``.
   * - Minor
     - Stale reasons beside ibuf RZ and CC, obuf CC, comp R1 and ML1.
     - Minor
     - Each recomputed from the schematic and its bench, and the netlists are unchanged.
     - ``make netlists``.
   * - Minor
     - ``make crossings`` could not fail.
     - Minor
     - Each run's output goes to a log beside its folder and every failed run fails the target.
       A copy run with a bench that does not exist ended in an error, where the old target exited 0.
     - ``make crossings``.
   * - Minor
     - The settle time before the first strobe was given as two strobe periods, while ``dac_cal``
       writes the trim on the first of four settle clocks and strobes three clock periods (600 ns)
       later.
     - Minor
     - The datasheet follows the RTL.
     - ``doc/datasheet.rst``, ``logic`` bench (clock counts).
   * - Minor
     - ``model_mc`` took its 99th percentile at the worst part of 100, and the model bench did not
       check the model's CAL_FAIL at the corners without a transistor sweep.
     - Minor
     - Percentiles by nearest rank (the 99th of 100 parts is the second worst), with known-answer
       tests. The model bench prints the model's CAL_FAIL at every corner as row ``model_cal_fail``
       and exits with an error when it is high.
     - ``model_mc``, ``model``; ``tests/test_model_benches.py``.
   * - Minor
     - Figures disagreed between documents, and the plots named no run.
     - Minor
     - ``doc/performance.py`` writes the README's table and the datasheet's table of rows from one
       sign-off run and names its commit. Every plot names its run and its source, the settling
       plot shows both steps, and ``make`` writes its plots under ``build/``.
     - ``doc/performance.py``, ``make plots``.

   * - Minor
     - ``comp_off_current`` leaves out the comparator's bias branch, which stays on while EN gates
       only MB3.
     - Minor
     - Done in the power-down mode: MXC in ``bias`` pulls the comparator's bias line to VSS with EN
       low, and ``comp`` is enabled by ``cal`` and EN together. With EN high and ``cal`` low the
       branch still carries its current, which the supply row at mid-scale includes.
     - ``power_down``, row ``pd_vdda_current``, which reads the macro's VDDA pin; ``supply``.
   * - Minor
     - ``ibuf`` is not mirror-symmetric outside its matched core (clamps on either side of the NMOS
       ring, a one-sided booster row, fold nodes of 216 and 232 fF).
     - Minor
     - Not changed: it acts at AC only, and the cell is not redrawn in this release. The clamps and
       the booster row are mirrored when ``ibuf`` is next redrawn.
     - ``stability`` and ``ibuf_range`` hold the margins meanwhile.

Review of the plan for releases 0.4 and 0.5
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P2
     - Splitting every calibration would remove the whole macro with its logic from the corners.
     - Serious
     - Only the boundaries bench splits. Linearity and model keep one process on ``dac_trimmed``,
       level shifters and ``obuf`` included, and linearity runs at every corner.
     - ``linearity`` (rows ``cal_done``, ``cal_no_fail``), ``model``.
   * - P3
     - About 180 core-minutes was out of reach with the split alone while the FSM's level shifters
       stayed in the calibration deck.
     - Serious
     - The calibration deck drives the FSM's lines at VDDA from its bridges and holds 183 of the
       macro's 744 MOS transistors. A ss_cold sample took about 2 minutes (61 s calibration, 55 s
       whole deck) against 7.6 before. The whole of CI then took 142.8 core-minutes.
     - The CPU line of ``.ci/run``; design notes, "Boundaries bench in two processes".
   * - P5
     - A check on FA - FB alone cannot see another draw of the bias replica.
     - Serious
     - Both decks print FA - T16 and FB - T16 at words 000000 and 111111, and the row holds their
       difference at 5 uV at every corner and seed. A copy with ``bias`` after the fine string read
       129.7 and 200.1 uV at tt.
     - ``boundaries`` bench, row ``boundaries_alignment``.
   * - P1
     - IBIAS has nowhere to go in power-down: pulled to VSS with the source on, 10 uA flows from
       VDDA; left open, the node floats above VDDA in simulation and the row passes on a node that
       cannot exist.
     - Serious
     - ``bias`` holds the pin at VSS through MXI with EN low, and the datasheet's integration rules
       ask for the source to be turned off with EN. The VDDA row reads the pin with the source off,
       and two rows hold the pin within 0 to 0.1 V with the source left on. A copy whose MXI gate was
       tied to VSS left the pin at 0.777 V and failed ``pd_ibias_high`` (``signoff sim ... power_down
       --corner tt``).
     - ``power_down`` at every corner, rows ``pd_vdda_current``, ``pd_ibias_high``,
       ``pd_ibias_low``.
   * - P4
     - A request pending at EN rising would start two clocks later and judge buffers whose bias
       lines take about 2.7 us to come up at ss_cold.
     - Serious
     - ``dac_cal`` counts 64 clocks after its EN synchroniser before a run's first settle clock
       (67 clocks, 13.4 us at 5 MHz), after reset with EN high too. The logic bench measures the
       shortest time from EN rising (or reset released with EN high) to the next strobe, 14.063 us,
       and runs five EN scenarios. Copies of ``dac_cal`` each failed it at tt: WAKE_CYCLES of 8 (40 failed checks, wake 2.863 us),
       the EN-falling branch removed (27 failed checks), a request in IDLE going to SETTLE without the
       wake (24, 1.263 us) and a retry going to SETTLE without it (14, 6.263 us). The start-up
       bench runs the microcontroller's sequence, reset released with EN low and EN rising with the
       request pending.
     - ``logic`` (rows ``logic_bench``, ``logic_wake``); ``startup`` (rows ``startup_pending``,
       ``startup_wake``, ``startup_tt``, ``startup_done``, ``startup_no_fail``). In the whole macro
       the first strobe came 14.10 us after EN rose (``signoff sim ... startup --corner tt``); a copy
       with WAKE_CYCLES of 8 read 2.90 us and failed ``startup_wake``, and one whose WAIT state
       ignored the wake stopped at once on EN low with CAL_FAIL high and no strobe, which fails the
       bench.
   * - P4, minor
     - The power-down switch in the coarse string could put its resistance inside the string, where it
       would be INL, or leave a tree leaf or tap outside it.
     - Minor
     - One NMOS switch, MEN (300 um / 0.45 um), between the VREFL pin net and T0, the string's
       bottom node. Both pin nets stay outside it, and T0, every tap, every tree leaf (tree A's leaf
       for tap 0 is T0) and the replica taps lie on the string side, so its drop is a shift of the
       whole transfer function. A project row holds its resistance, from the drop between T0 and the
       VREFL net over the string's current with EN high, at 10 Ohm at every corner. A copy at 100 um read
       14.66 Ohm at tt and failed the row, and one with MEN's gate on VDDA drew 46.57 uA from VREFH
       with EN low and failed ``pd_vrefh_current``.
     - ``power_down``, row ``pd_switch``; ``pd_vrefh_current`` for the open string.
   * - P1, P4, tries
     - The power-down rows tried on copies with the slips they guard, and what they did not see.
     - Minor
     - The planted fault ``obuf_gate_not_pulled`` (the output device's gate left to float) fails
       ``pd_vout_low`` at all four corners (80.6 to 82.3 uA, in the sign-off run of commit
       ``e0e2fcf``) and ``pd_vdda_current`` with it (80.8 to 82.5 uA), while the current into VOUT
       held at 1.7 V stays at 0.0004 to 0.026 uA. The rest ran on copies at tt (``signoff sim``): trim bit A0 rising while EN is
       low fails ``pd_cycle`` (0.124 LSB), and bit B0 likewise (0.132 LSB). 200 pF on ibuf A's bias
       line fails the settling bench, VOUT at 0.99 V at the end of the wake window at code 1023, and
       the same on ibuf B's line fails it with VOUT 7.7 LSB short of its level there. Listed miss: MXO's gate tied
       to VSS (the output buffer's bias line left floating rather than pulled down) is not caught. It
       raises the current into VOUT at 1.7 V from 0.0045 to 0.067 uA at tt and to 0.087 uA at ff_hot
       (a copy run there too), under the 0.1 uA row, and the VDDA current from 0.17 to 0.21 uA at tt.
       MXO pulling that line to VDDA, the wrong off rail, fails ``pd_vout_high`` (169.4 uA),
       ``pd_vout_low`` (19.9 uA) and ``pd_vdda_current`` (1,500 uA) at tt. No slip was found that
       pulls the IBIAS pin below VSS, so ``pd_ibias_low`` was not tried on a copy.
     - ``power_down``, ``settling``; the miss stays listed here.

Review of release 0.4 part 1
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - No row saw a failed calibration in the boundaries bench, where 32/32 would have passed every
       boundaries row in 5 of 24 runs.
     - Serious
     - Rows ``boundaries_cal_done`` and ``boundaries_cal_no_fail`` at every corner and sample. A
       run whose CAL_BUSY never falls now prints ``cal_busy = 1`` rather than stopping on a failed
       measurement. On copies at tt (two samples, ``signoff sim ... boundaries``, patches in
       ``tests/tries``): the comparator's inputs swapped and buffer B's trim held both gave CAL_FAIL
       high and failed ``boundaries_cal_no_fail``, while sample 1 passed every other boundaries row;
       the transient stopped at 55 us (in buffer B's last bit) and at 30 us both failed
       ``boundaries_cal_done``, the first with every other row met.
     - ``boundaries`` at every corner and sample.
   * - G2, Q2
     - The reduced calibration deck was shown equal to the whole macro at tt only, and equal words
       alone would pass a 0.15 mV difference.
     - Serious
     - The linearity bench also runs the boundaries bench's calibration deck at its corner and reads
       the comparator preamp's differential output just before each of the 64 strobes of each
       transient (128 in all; any other count, or strobes more than 1 ns apart, fails the bench),
       referred to the input through each deck's preamp gain, the chord over one trim step at the
       words found. Row ``cal_deck_preamp`` holds the largest difference at 20 uV and
       ``cal_deck_words`` the words equal. The boundaries alignment points add the preamp output,
       row ``boundaries_preamp_alignment`` at 5 uV. A copy whose calibration deck loads FA (or FB)
       with 30 MOhm, about 32 nA, read 47.7 uV with the words equal and failed the row. Listed
       miss: one trim line's bridge at 2.5 V in place of VDDA level, tried on bits 5 and 0 of each
       buffer, read 6.4, 6.8, 0.78 and 0.83 uV and passed. A 2.5 V gate still turns its NMOS switch
       fully on, so the static trim is unchanged and only the switching kick differs, which has
       decayed by the next strobe.
     - ``linearity`` at every corner; ``boundaries`` at every corner and sample.
   * - G3, Q3
     - The model's Monte Carlo drew no part-to-part offset against level or output resistance, and
       could not place CI's boundaries samples.
     - Serious
     - Each part draws its buffers' offset at T0, T1, T16, T31 and T32 and their closed-loop output
       resistance from the repeated buffers, measured with 50 nA either way, as one Gaussian with the
       copies' covariance. ``model_mc`` prints the coarse unit sigma beside the kit's area law
       (0.093 to 0.099 % against 0.098 % for 8u x 30.74u) and the percentiles of every figure, and
       ``doc/performance.py`` places each boundaries sample of the run in them. Copies of the bench
       that give every part the nominal shape (both buffers, each alone, the offset shape alone, Rcl
       alone) move each part's INL at the boundary codes by up to 0.13 LSB but its boundary DNL by at
       most 0.003 LSB. The gap in boundary DNL was numerical, the boundaries sweep deck's reltol of
       1e-4 (design notes, "Model Monte Carlo narrower than the transistors"); at 1e-6 the
       transistors read 0.108 LSB, inside the model's spread.
     - ``model_mc``; ``make monte-carlo``; ``doc/performance.py``.
   * - G4
     - The INL at the boundary codes had 12% margin (0.876 LSB at tt sample 6 then, 0.799 in the
       run of ``e0e2fcf``), a bow from the coarse units' draw.
     - Serious
     - Coarse units of 8u x 30.74u (246 um2, the same resistance), the replica's half units alike.
       Rerun at every corner and seed before and after (design notes, "INL at the boundary codes
       with 12% margin"): the worst fell from 0.799 to 0.466 LSB, and every sample fell.
     - ``boundaries``, row ``inl_boundary``, at every corner and sample.
   * - G5
     - Untrimmed DNL was printed but in no row and no table.
     - Minor
     - Reported row ``dnl_untrimmed`` on the linearity bench at every corner; it sits beside DNL in
       the performance table.
     - ``linearity``.
   * - G6
     - Settling could not see a stuck low code bit.
     - Serious
     - Finals held within 0.55 LSB of their ideal levels from the pin voltages, and a carry step
       528 to 495 (design notes, "Settling blind to a stuck low code bit"). Copies with bit 0 and
       bit 9 stuck at either level fail it at tt, bit 0 low at ff_hot too, and bit 3 at the slow
       corners. These are recorded once here and in the design notes, not as fault entries.
     - ``settling`` at every corner.
   * - G7
     - Nothing checked the settle interval between a trim write and the first strobe.
     - Serious
     - The logic bench fails any strobe less than three clocks after a change of either trim word
       or ``sel_b``. A ``dac_cal`` writing the trial word on the strobe's own edge fails it (905
       failed checks), and so do the neighbours tried (design notes, "Trim written on the strobe
       edge passed the logic bench").
     - ``logic``, row ``logic_bench``; ``tests/test_logic_settle.py`` applies that patch to a copy.
   * - G8
     - The datasheet left out what an integrator needs and what is not guaranteed.
     - Serious
     - Reported rows ``offset_error`` and ``gain_error`` from the boundaries sweep's codes 0 and 1023
       against the pin voltages at every corner and sample. The datasheet gains the table of lines
       between ``dac_cal`` and the core, an electrical limits table (clock range, settle time, the
       wait before reset release, VDDD current from the flow bench's OpenSTA estimate, VDDA current
       while calibrating from the ``startup`` bench), what VOUT does during calibration and retries,
       the CAL_START corner cases, a status column in the performance table (the missed stretch
       row on 1 us settling now says so) and a section on what this release does not guarantee. The
       comparator's "powered only while calibrating" now says that its bias branch stays on with EN
       high.
     - ``boundaries``, ``startup`` (rows ``startup_cal_current``, ``startup_cal_vout``), ``flow``
       (row ``flow_vddd_current``); the datasheet.
   * - G9
     - Figures disagreed between documents.
     - Minor
     - ``doc/performance.py`` also writes ``doc/figures.rst``, substitutions for every row's worst
       figure and each entry, which the datasheet includes, so a figure that the datasheet shares
       with the tables comes from the same run. Figures in the design notes and the datasheet that
       come from other runs name their run.
     - ``doc/performance.py`` on the clean-clone run.
   * - G, minor
     - The plots, stale reasons and small gaps of the review's minor points.
     - Minor
     - A boundaries plot of the sample where the trims move the INL most, beside the nominal
       linearity plot; the output loop plotted at its least-margin code, which the stability bench
       names; ``make plots`` draws the GDS beside the run it names, not this checkout's; the MSL
       switches' currents (0.125 to 4 uA by bit), MU0's "1 unit" and MN4's cascode current made
       true; ``dac_cal``'s sampling comment counts two edges; the calibration deck's vmax warnings
       gone (a nodeset of the fine string at T16; at tt its log went from 517 kB with 5,578 warning lines to
       23 kB with none); the crossings
       table written by ``doc/crossings.py`` with its commit; the flow and logic rows' where no longer
       reads tt; ``settling_post.py``'s worst-of pairs tested in both orders; ``fine_load`` selects
       the units on the chain from FA to FB, tested with tied dummies and a missing unit.
     - ``tests/test_plots.py``, ``tests/test_settling_post.py``, ``tests/test_fine_load.py``;
       ``make plots``; ``make crossings``.

Review of the plan for release 0.5
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - No check sees the coarse string's wiring, and a fold cancels a gradient only at T16.
     - Serious
     - Open: it belongs to the drawn coarse string of release 0.5 part 2.
     - ``signoff/pending``.
   * - Q2
     - Equal words cannot show that the two calibration decks agree.
     - Serious
     - See G2 above.
     - ``linearity``, row ``cal_deck_preamp``.
   * - Q3
     - The Monte Carlo cannot place CI's boundaries samples.
     - Serious
     - See G3 above.
     - ``doc/performance.py``.
   * - Q4
     - A tree row on the tree alone limits the wrong resistance.
     - Serious
     - ``ibuf_range`` measures the largest resistance into either buffer's input over the 32 coarse
       codes with the string, both trees and the cal switch in place, and runs the margin behind it
       (21.4 kOhm at tt, 34.4 kOhm at ss_hot; design notes, "Buffer source resistance taken from the
       tree alone"). The review's 34.4 kOhm is this whole figure, string included, so the tree alone
       is about 22 kOhm there. The stability bench adds buffer A on T22 (code 672). Texts that called
       28.4 kOhm the most now give the measured figures.
     - ``ibuf_range`` (rows ``ibuf_pm_alone``, ``ibuf_source``), ``stability``.
   * - Q5
     - Dropping a drawn cell's wire loads would drop routes that nothing extracts.
     - Serious
     - Nothing is drawn in part 1, so every estimate stays; part 2 keeps those between cells.
     - Release 0.5 part 2.

Review of release 0.5 part 1
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With VDDA up and VDDD at 0 V both outputs of every level shifter are low, so EN cannot power
       the core down.
     - Minor
     - No requirement sets the supply order; the datasheet states the case.
     - Datasheet, Integration.
