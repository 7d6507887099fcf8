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
     - ``comparator`` bench (``noise_mv``); ``boundaries`` bench. The model's Monte Carlo with
       comparator noise is not built yet (pending).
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
       to mid-code, raises CAL_FAIL, drops CAL_BUSY and retries after 1024 clocks.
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
     - The trim search and the sweep run in one ngspice process on one netlist; the search follows
       ``dac_cal`` step for step.
     - ``linearity`` and ``boundaries`` benches (``benches/trimmed.py``).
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
     - Not built in this release: the core is not drawn yet. The row stays pending with its
       schematic figure until the settling deck runs on the extracted ``ibuf`` and ``comp``.
     - ``settling`` bench (schematic, pending).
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
