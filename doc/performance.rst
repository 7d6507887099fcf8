.. Written by doc/performance.py from one whole sign-off run; do not edit.

Figures from ``signoff run --release`` of commit ``e0e2fcf`` in ``.ci/run``. Where gives the
corner and, for rows with mismatch, the sample. Extracted cells come from Magic with capacitance
only, and Magic gives no well capacitance with the kit's technology.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 14 24

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source, bench
   * - DNL at every coarse boundary after calibration, trim words from a calibration run of that sample
     - at most 0.5 LSB
     - 0.1906 LSB
     - tt sample 2
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - INL after calibration, all 1024 codes
     - at most 1 LSB
     - 0.133 LSB
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - Offset between the two interpolation buffers at the calibration tap after a whole calibration run
     - at most 0.5 mV
     - 0.293 mV
     - tt sample 3
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Full-scale step, both directions, to within 0.5 LSB, into 50 pF in parallel with 10 kOhm, with the extracted core
     - at most 2 us
     - 1.132 us
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - Phase margin of the output buffer into 50 pF in parallel with 10 kOhm
     - at least 55 deg
     - 66.26 deg
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``stability``
   * - Phase margin of interpolation buffer A loaded by the fine string
     - at least 55 deg
     - 75.25 deg
     - ss_cold
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``stability``
   * - Phase margin of interpolation buffer B loaded by the fine string
     - at least 55 deg
     - 76.95 deg
     - ss_cold
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``stability``
   * - Supply current at mid-scale, load current excluded, 3.3 V and 27 C
     - at most 600 uA
     - 518.9 uA
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``supply``
   * - Real-number model INL against transistor INL, largest difference over all codes
     - at most 0.15 LSB
     - 0.04649 LSB
     - tt
     - model against the macro, ``model``
   * - DNL over all 1024 codes after calibration
     - at most 0.5 LSB
     - 0.1349 LSB
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - Whole macro from power-up: the calibration FSM trims both buffers, then probe codes convert within 1 LSB of the endpoint line
     - at most 1 LSB
     - 0.09897 LSB
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - Self-checking bench of the calibration FSM around the real-number model
     - at most 0
     - 0
     - tt
     - RTL in Icarus, ``logic``
   * - Outputs that are unknown after reset, Icarus
     - at most 0
     - 0
     - tt
     - RTL in Icarus, ``logic``
   * - DRC and routing violations of the routed FSM from the stock OpenROAD flow
     - at most 0
     - 0
     - tt
     - routed netlist, OpenSTA, ``flow``
   * - Worst setup slack of the routed FSM at the slow and fast corners, 5% derate
     - at least 0 ns
     - 7.759 ns
     - tt
     - routed netlist, OpenSTA, ``flow``
   * - Worst hold slack of the routed FSM at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.117 ns
     - tt
     - routed netlist, OpenSTA, ``flow``
   * - Full-scale settling to within 0.5 LSB in 1 us
     - at most 1 us (stretch)
     - 1.132 us
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - Comparator input-referred noise, an estimate from .noise
     - at most 0.3 mV (stretch)
     - 0.04744 mV
     - ff_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - DNL at every coarse boundary with both trim words at mid-code, reported beside the trimmed row
     - reported
     - 0.2178 LSB
     - ff_hot sample 2
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Endpoint INL at the 64 boundary codes after calibration, trim words from a calibration run of that sample
     - at most 1 LSB
     - 0.7986 LSB
     - tt sample 6
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Endpoint INL at the 64 boundary codes with both trim words at mid-code, reported beside the trimmed row
     - reported
     - 2.945 LSB
     - ff_hot sample 2
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - FA - T16 and FB - T16 at words 000000 and 111111, calibration deck against the whole deck, largest difference
     - at most 5 uV
     - 0.9 uV
     - ff_hot sample 2
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - CAL_BUSY low at the end of the calibration transient of the linearity bench
     - at most 0
     - 0
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - CAL_FAIL low at the end of the calibration transient of the linearity bench
     - at most 0
     - 0
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - Full-scale step of the whole macro to within 0.5 LSB at the fast corner, every level shifter in the path
     - at most 2 us
     - 0.8814 us
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - EN rising to VOUT within 0.5 LSB of its final level, VOUT from 0 V, worse of codes 528 and 1023
     - at most 10 us
     - 2.834 us
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - VOUT at code 528 after a power-down cycle against before it, the same trim words
     - at most 0.1 LSB
     - 1.3e-05 LSB
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - Trim words of the model's calibration against the transistors' in the model bench, buffers that differ
     - at most 0
     - 0
     - tt
     - model against the macro, ``model``
   * - Real-number model DNL against transistor DNL, largest difference over all codes, calibrated and forced words
     - at most 0.05 LSB
     - 0.00435 LSB
     - tt
     - model against the macro, ``model``
   * - Mean trim step at T16 that the model took from its block runs, both buffers, input-referred
     - at least 0.35 mV
     - 0.3735 mV
     - ss_cold
     - model against the macro, ``model``
   * - Mean trim step at T16 that the model took from its block runs, both buffers, input-referred
     - at most 0.4 mV
     - 0.3838 mV
     - ff_hot
     - model against the macro, ``model``
   * - CAL_FAIL at the end of the model's calibration by dac_cal on the block runs of each corner
     - at most 0
     - 0
     - tt
     - model against the macro, ``model``
   * - INL of the calibrated model from the block runs of each corner, printed beside the transistor rows
     - at most 1 LSB (stretch)
     - 0.1421 LSB
     - ff_hot
     - model against the macro, ``model``
   * - Mismatch sigmas of the repeated blocks that came out zero or not finite
     - at most 0
     - 0
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - Model Monte Carlo: parts within every limit of INL, DNL, boundary DNL and residual offset after calibration
     - reported
     - 1
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - Model Monte Carlo: parts within every limit with both trim words at mid-code
     - reported
     - 0.18
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - Model Monte Carlo: parts within the residual-offset limit, comparator noise from .noise
     - reported
     - 1
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - CAL_BUSY low at the end of the start-up run
     - at most 0
     - 0
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - CAL_FAIL low at the end of the start-up run
     - at most 0
     - 0
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - Reset released with EN low: the request waits, CAL_BUSY high and CAL_FAIL low just before EN rises
     - at least 1
     - 1
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - Reset released with EN low, then EN rising: time from EN rising to dac_cal's first strobe in the whole macro
     - at least 10 us
     - 14.1 us
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - VDDA 20 us after reset: the range check raises CAL_FAIL
     - at least 1
     - 1
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup_late``
   * - VDDA 20 us after reset: after the retry, probe codes within 1 LSB of the endpoint line
     - at most 1 LSB
     - 0.09897 LSB
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup_late``
   * - VDDA 20 us after reset: CAL_FAIL low again after the retry
     - at most 0
     - 0
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup_late``
   * - ibuf open-loop gain with the input at 0.2 V
     - at least 60 dB
     - 76.93 dB
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf open-loop gain with the input at 0.25 V
     - at least 70 dB
     - 89.31 dB
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Change of the ibuf input-to-output error between 0.95 V and 0.2 V (0.3 LSB)
     - at most 0.44 mV
     - 0.007685 mV
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf open-loop gain with the input at 1.7 V, where the PMOS pair has the least headroom
     - at least 70 dB
     - 108.6 dB
     - ss_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Change of the ibuf input-to-output error between 0.95 V and 1.7 V, the fine string reversed (0.3 LSB)
     - at least -0.44 mV and at most 0.44 mV
     - -0.1981 mV
     - ss_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf closed-loop output resistance
     - at most 2 kOhm
     - 1.887 kOhm
     - ss_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Mean trim step, input-referred
     - at least 0.35 mV
     - 0.3716 mV
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Mean trim step, input-referred
     - at most 0.4 mV
     - 0.3823 mV
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Trim step from word 31 to 32, the carry that the search crosses first, at least half a step
     - at least 0.19 mV
     - 0.3692 mV
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Trim span each way, enough for 6 sigma of buffer less comparator offset
     - at least 10.8 mV
     - 11.7 mV
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf phase margin with 28 kOhm at its input, the most that the tap tree presents, and the fine string load
     - at least 60 deg
     - 72.07 deg
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Output buffer rising slew into 50 pF
     - at least 3 V/us
     - 4.224 V/us
     - ss_hot
     - schematic, ``obuf_step``
   * - Output buffer falling slew into 50 pF
     - at least 3 V/us
     - 3.59 V/us
     - ss_hot
     - schematic, ``obuf_step``
   * - Output buffer open-loop gain at 0.2 V out into 10 kOhm
     - at least 80 dB
     - 95.69 dB
     - ff_hot
     - schematic, ``obuf_step``
   * - Output buffer open-loop gain at 0.95 V out into 10 kOhm
     - at least 80 dB
     - 105.7 dB
     - ff_hot
     - schematic, ``obuf_step``
   * - Output buffer open-loop gain at 1.7 V out into 10 kOhm
     - at least 80 dB
     - 110.1 dB
     - ff_hot
     - schematic, ``obuf_step``
   * - Comparator preamplifier gain
     - at least 20
     - 22.32
     - ff_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - Comparator decision time for 0.1 mV, slower polarity
     - at most 100 ns
     - 2.02 ns
     - ss_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - Comparator supply current when disabled
     - at most 1 uA
     - 0.004743 uA
     - ff_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - VDDA pin current with EN low and the IBIAS source off, VOUT held at 0.2 V and at 1.7 V, from a transient
     - at most 1 uA
     - 0.274 uA
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - IBIAS pin with EN low and the 10 uA source left on, highest level
     - at most 0.1 V
     - 0.01091 V
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - IBIAS pin with EN low and the 10 uA source left on, lowest level
     - at least 0 V
     - 0.006459 V
     - ss_cold
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - Current out of VREFH with EN low
     - at most 0.1 uA
     - 0.005553 uA
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - Current into VOUT held at 0.2 V with EN low
     - at most 0.1 uA
     - 0.006701 uA
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - Current into VOUT held at 1.7 V with EN low
     - at most 0.1 uA
     - 0.004533 uA
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - On-resistance of the power-down switch at the VREFL end of the coarse string, EN high, from the string's current
     - at most 10 Ohm
     - 7.26 Ohm
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - Shortest time from EN rising (or reset released with EN high) to the first comparator strobe, Icarus at 5 MHz
     - at least 10 us
     - 14.06 us
     - tt
     - RTL in Icarus, ``logic``
   * - lsup delay, worst edge
     - at most 10 ns
     - 1.851 ns
     - ss_hot
     - schematic, ``level_shift``
   * - lsdn delay, worst edge
     - at most 10 ns
     - 1.287 ns
     - ss_cold
     - schematic, ``level_shift``
   * - Static supply current of both shifters in either state
     - at most 0.1 uA
     - 0.02722 uA
     - ff_hot
     - schematic, ``level_shift``
   * - Every shifter output within 10% of its rail in both states
     - at least 1
     - 1
     - tt
     - schematic, ``level_shift``
   * - lsup delay with VDDD 1.08 V and VDDA 3.6 V
     - at most 10 ns
     - 1.379 ns
     - ss_cold vdd=3.6
     - schematic, ``level_shift``
   * - Shifter outputs at their rails with VDDD 1.08 V and VDDA 3.6 V
     - at least 1
     - 1
     - ss_cold vdd=3.6
     - schematic, ``level_shift``
   * - lsup delay with VDDD 1.32 V and VDDA 3.0 V
     - at most 10 ns
     - 1.27 ns
     - ff_hot vdd=3.0
     - schematic, ``level_shift``
   * - Static current with VDDD 1.32 V and VDDA 3.0 V
     - at most 0.1 uA
     - 0.02722 uA
     - ff_hot vdd=3.0
     - schematic, ``level_shift``
   * - ibuf: Phase margin of the drawn interpolation buffer, extracted, loaded by the fine string and fed through the tap tree's resistance
     - at least 55 deg
     - 72.35 deg
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - comp: Drawn comparator, extracted: a 0.1 mV input at the T16 common mode decided correctly in both polarities, time from the strobe edge, slower polarity
     - at most 100 ns
     - 2.048 ns
     - ss_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - comp: Input-referred noise of the drawn comparator, extracted, an estimate from .noise
     - at most 0.3 mV (stretch)
     - 0.0472 mV
     - ff_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``

The rows that run at several corners without mismatch, corner by corner:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``inl`` (LSB)
     - 0.09901
     - 0.09493
     - 0.1104
     - 0.133
   * - ``settling`` (us)
     - 
     - 1.099
     - 1.132
     - 
   * - ``pm_output`` (deg)
     - 73
     - 79.01
     - 74.67
     - 66.26
   * - ``pm_buffer_a`` (deg)
     - 83.87
     - 75.25
     - 94.49
     - 90.01
   * - ``pm_buffer_b`` (deg)
     - 84.45
     - 76.95
     - 95.87
     - 90.43
   * - ``dnl`` (LSB)
     - 0.1018
     - 0.08561
     - 0.1153
     - 0.1349
   * - ``settling_1us`` (us)
     - 
     - 1.099
     - 1.132
     - 
   * - ``comparator_noise`` (mV)
     - 0.03601
     - 0.02746
     - 0.0439
     - 0.04744
   * - ``cal_done`` (figure)
     - 0
     - 0
     - 0
     - 0
   * - ``cal_no_fail`` (figure)
     - 0
     - 0
     - 0
     - 0
   * - ``wake`` (us)
     - 2.587
     - 2.828
     - 2.834
     - 2.35
   * - ``pd_cycle`` (LSB)
     - 1e-06
     - 0
     - 1.3e-05
     - 1.3e-05
   * - ``model_trim_step_low`` (mV)
     - 0.3784
     - 0.3735
     - 0.375
     - 0.3838
   * - ``model_trim_step_high`` (mV)
     - 0.3784
     - 0.3735
     - 0.375
     - 0.3838
   * - ``model_cal_fail`` (figure)
     - 0
     - 0
     - 0
     - 0
   * - ``model_inl_corner`` (LSB)
     - 0.09836
     - 0.07427
     - 0.109
     - 0.1421
   * - ``ibuf_gain_0v2`` (dB)
     - 88.89
     - 99.51
     - 77.01
     - 76.93
   * - ``ibuf_gain_0v25`` (dB)
     - 100
     - 108.3
     - 90.17
     - 89.31
   * - ``ibuf_error_delta`` (mV)
     - 0.002813
     - 0.001369
     - 0.006816
     - 0.007685
   * - ``ibuf_gain_1v7`` (dB)
     - 112.7
     - 114.8
     - 108.6
     - 110.6
   * - ``ibuf_error_delta_1v7`` (mV)
     - -0.1555
     - -0.1291
     - -0.1981
     - -0.1892
   * - ``ibuf_rout`` (kOhm)
     - 1.484
     - 1.235
     - 1.887
     - 1.804
   * - ``trim_step_low`` (mV)
     - 0.3767
     - 0.3716
     - 0.3735
     - 0.3823
   * - ``trim_step_high`` (mV)
     - 0.3767
     - 0.3716
     - 0.3735
     - 0.3823
   * - ``trim_step_carry`` (mV)
     - 0.3744
     - 0.3692
     - 0.3727
     - 0.3813
   * - ``trim_span`` (mV)
     - 11.87
     - 11.7
     - 11.77
     - 12.04
   * - ``ibuf_pm_alone`` (deg)
     - 78.46
     - 72.07
     - 90.4
     - 81.01
   * - ``obuf_slew_rise`` (V/us)
     - 4.882
     - 4.391
     - 4.224
     - 5.462
   * - ``obuf_slew_fall`` (V/us)
     - 3.841
     - 3.607
     - 3.59
     - 3.902
   * - ``obuf_gain_0v2`` (dB)
     - 114
     - 120.3
     - 103.6
     - 95.69
   * - ``obuf_gain`` (dB)
     - 119.6
     - 124.9
     - 111.1
     - 105.7
   * - ``obuf_gain_1v7`` (dB)
     - 121.9
     - 126.5
     - 113.9
     - 110.1
   * - ``comp_preamp_gain`` (figure)
     - 28.41
     - 35.86
     - 25.22
     - 22.32
   * - ``comp_decision`` (ns)
     - 1.543
     - 1.393
     - 2.02
     - 1.911
   * - ``comp_off_current`` (uA)
     - 0.001585
     - 0.00128
     - 0.002994
     - 0.004743
   * - ``pd_vdda_current`` (uA)
     - 0.1668
     - 0.124
     - 0.2283
     - 0.274
   * - ``pd_vrefh_current`` (uA)
     - 0.003963
     - 0.00274
     - 0.005451
     - 0.005553
   * - ``pd_vout_low`` (uA)
     - 2.94e-05
     - 9.852e-08
     - 0.0006816
     - 0.006701
   * - ``pd_vout_high`` (uA)
     - 0.004533
     - 0.004402
     - 0.004458
     - 0.003358
   * - ``pd_switch`` (Ohm)
     - 4.888
     - 4.31
     - 7.26
     - 5.541
   * - ``ls_delay_up`` (ns)
     - 1.225
     - 1.474
     - 1.851
     - 1.115
   * - ``ls_delay_down`` (ns)
     - 0.8276
     - 1.287
     - 1.084
     - 0.669
   * - ``ls_static`` (uA)
     - 0.0002295
     - 9.82e-06
     - 0.0005351
     - 0.02722
   * - ``ls_levels`` (figure)
     - 1
     - 1
     - 1
     - 1
