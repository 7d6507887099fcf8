.. Written by doc/performance.py from one whole sign-off run; do not edit.

Figures from ``signoff run --release`` of commit ``4cdb2b6`` in ``.ci/run``. Where gives the
corner and, for rows with mismatch, the sample. Extracted cells come from Magic with capacitance
only, and Magic gives no well capacitance with the kit's technology.

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 9 12 21

   * - Row
     - Limit
     - Worst figure
     - Status
     - Where
     - Source, bench
   * - DNL at every coarse boundary after calibration, trim words from a calibration run of that sample
     - at most 0.5 LSB
     - 0.143 LSB
     - met
     - ff_hot sample 4
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - INL after calibration, all 1024 codes
     - at most 1 LSB
     - 0.1331 LSB
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - Offset between the two interpolation buffers at the calibration tap after a whole calibration run
     - at most 0.5 mV
     - 0.2935 mV
     - met
     - tt sample 3
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Full-scale step, both directions, to within 0.5 LSB, into 50 pF in parallel with 10 kOhm, with the extracted core
     - at most 2 us
     - 1.132 us
     - met
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - Phase margin of the output buffer into 50 pF in parallel with 10 kOhm
     - at least 55 deg
     - 66.26 deg
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``stability``
   * - Phase margin of interpolation buffer A loaded by the fine string
     - at least 55 deg
     - 75.25 deg
     - met
     - ss_cold
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``stability``
   * - Phase margin of interpolation buffer B loaded by the fine string
     - at least 55 deg
     - 76.99 deg
     - met
     - ss_cold
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``stability``
   * - Supply current at mid-scale, load current excluded, 3.3 V and 27 C
     - at most 600 uA
     - 518.9 uA
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``supply``
   * - Real-number model INL against transistor INL, largest difference over all codes
     - at most 0.15 LSB
     - 0.04653 LSB
     - met
     - tt
     - model against the macro, ``model``
   * - DNL over all 1024 codes after calibration
     - at most 0.5 LSB
     - 0.135 LSB
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - Whole macro from power-up: the calibration FSM trims both buffers, then probe codes convert within 1 LSB of the endpoint line
     - at most 1 LSB
     - 0.09932 LSB
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - Self-checking bench of the calibration FSM around the real-number model
     - at most 0
     - 0
     - met
     - logic simulation, no analog corner
     - RTL in Icarus, ``logic``
   * - Outputs that are unknown after reset, Icarus
     - at most 0
     - 0
     - met
     - logic simulation, no analog corner
     - RTL in Icarus, ``logic``
   * - DRC and routing violations of the routed FSM from the stock OpenROAD flow
     - at most 0
     - 0
     - met
     - slow and fast corners of one flow run
     - routed netlist, OpenSTA, ``flow``
   * - Worst setup slack of the routed FSM at the slow and fast corners, 5% derate
     - at least 0 ns
     - 7.759 ns
     - met
     - slow and fast corners of one flow run
     - routed netlist, OpenSTA, ``flow``
   * - Worst hold slack of the routed FSM at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.117 ns
     - met
     - slow and fast corners of one flow run
     - routed netlist, OpenSTA, ``flow``
   * - Full-scale settling to within 0.5 LSB in 1 us
     - at most 1 us (stretch)
     - 1.132 us
     - missed (stretch, gates nothing)
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - Comparator input-referred noise, an estimate from .noise
     - at most 0.3 mV (stretch)
     - 0.04744 mV
     - met
     - ff_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - DNL at every coarse boundary with both trim words at mid-code, reported beside the trimmed row
     - reported
     - 0.143 LSB
     - reported
     - ff_hot sample 4
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Endpoint INL at the 64 boundary codes after calibration, trim words from a calibration run of that sample
     - at most 1 LSB
     - 0.4634 LSB
     - met
     - tt sample 6
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Endpoint INL at the 64 boundary codes with both trim words at mid-code, reported beside the trimmed row
     - reported
     - 2.993 LSB
     - reported
     - ff_hot sample 2
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - FA - T16 and FB - T16 at words 000000 and 111111, calibration deck against the whole deck, largest difference
     - at most 5 uV
     - 0.9 uV
     - met
     - ff_hot sample 1
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - CAL_BUSY low at the end of the calibration transient of the linearity bench
     - at most 0
     - 0
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - CAL_FAIL low at the end of the calibration transient of the linearity bench
     - at most 0
     - 0
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - CAL_BUSY low at the end of the calibration transient of the boundaries bench
     - at most 0
     - 0
     - met
     - tt sample 1
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - CAL_FAIL low at the end of the calibration transient of the boundaries bench
     - at most 0
     - 0
     - met
     - tt sample 1
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Comparator preamp output, input-referred, at words 000000 and 111111 and at the words found, calibration deck against the whole deck, largest difference
     - at most 5 uV
     - 1.127 uV
     - met
     - ff_hot sample 5
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Comparator preamp output just before each of the 128 strobes, input-referred, boundaries calibration deck against the whole macro, largest difference
     - at most 20 uV
     - 0.9447 uV
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - Trim steps between the words of the boundaries calibration deck and those of the whole macro, both buffers
     - at most 0
     - 0
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - DNL over all codes with both trim words at mid-code, reported beside the trimmed row
     - reported
     - 0.135 LSB
     - reported
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``linearity``
   * - VOUT at code 0 after calibration against VREFL + 0.5 LSB, from the pin voltages after the 10 Ohm feeds
     - reported
     - -2.542 LSB
     - reported
     - ss_hot sample 2
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - VOUT from code 0 to 1023 after calibration against 1023 LSB, from the pin voltages after the 10 Ohm feeds
     - reported
     - -0.4754 LSB
     - reported
     - ff_hot sample 3
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``boundaries``
   * - Full-scale step of the whole macro to within 0.5 LSB at the fast corner, every level shifter in the path
     - at most 2 us
     - 0.8774 us
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - EN rising to VOUT within 0.5 LSB of its final level, VOUT from 0 V, worse of codes 528 and 1023
     - at most 10 us
     - 2.834 us
     - met
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - VOUT at code 528 after a power-down cycle against before it, the same trim words
     - at most 0.1 LSB
     - 1.3e-05 LSB
     - met
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``settling``
   * - Trim words of the model's calibration against the transistors' in the model bench, buffers that differ
     - at most 0
     - 0
     - met
     - tt
     - model against the macro, ``model``
   * - Real-number model DNL against transistor DNL, largest difference over all codes, calibrated and forced words
     - at most 0.05 LSB
     - 0.00435 LSB
     - met
     - tt
     - model against the macro, ``model``
   * - Mean trim step at T16 that the model took from its block runs, both buffers, input-referred
     - at least 0.35 mV
     - 0.3737 mV
     - met
     - ss_cold
     - model against the macro, ``model``
   * - Mean trim step at T16 that the model took from its block runs, both buffers, input-referred
     - at most 0.4 mV
     - 0.3839 mV
     - met
     - ff_hot
     - model against the macro, ``model``
   * - CAL_FAIL at the end of the model's calibration by dac_cal on the block runs of each corner
     - at most 0
     - 0
     - met
     - tt
     - model against the macro, ``model``
   * - INL of the calibrated model from the block runs of each corner, printed beside the transistor rows
     - at most 1 LSB (stretch)
     - 0.1423 LSB
     - met
     - ff_hot
     - model against the macro, ``model``
   * - Mismatch sigmas of the repeated blocks that came out zero or not finite
     - at most 0
     - 0
     - met
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - Model Monte Carlo: parts within every limit of INL, DNL, boundary DNL and residual offset after calibration
     - reported
     - 1
     - reported
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - Model Monte Carlo: parts within every limit with both trim words at mid-code
     - reported
     - 0.2
     - reported
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - Model Monte Carlo: parts within the residual-offset limit, comparator noise from .noise
     - reported
     - 1
     - reported
     - tt sample 1
     - model on sigmas of repeated blocks, ``model_mc``
   * - CAL_BUSY low at the end of the start-up run
     - at most 0
     - 0
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - CAL_FAIL low at the end of the start-up run
     - at most 0
     - 0
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - Reset released with EN low: the request waits, CAL_BUSY high and CAL_FAIL low just before EN rises
     - at least 1
     - 1
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - Reset released with EN low, then EN rising: time from EN rising to dac_cal's first strobe in the whole macro
     - at least 10 us
     - 14.1 us
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - VDDA current while dac_cal strobes in the start-up run, the load's share taken off
     - reported
     - 550.7 uA
     - reported
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - VOUT while dac_cal strobes in the start-up run, mean (both buffers on T16)
     - reported
     - 0.9497 V
     - reported
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup``
   * - VDDA 20 us after reset: the range check raises CAL_FAIL
     - at least 1
     - 1
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup_late``
   * - VDDA 20 us after reset: after the retry, probe codes within 1 LSB of the endpoint line
     - at most 1 LSB
     - 0.09932 LSB
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup_late``
   * - VDDA 20 us after reset: CAL_FAIL low again after the retry
     - at most 0
     - 0
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``startup_late``
   * - ibuf open-loop gain with the input at 0.2 V
     - at least 60 dB
     - 76.93 dB
     - met
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf open-loop gain with the input at 0.25 V
     - at least 70 dB
     - 89.31 dB
     - met
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Change of the ibuf input-to-output error between 0.95 V and 0.2 V (0.3 LSB)
     - at most 0.44 mV
     - 0.007684 mV
     - met
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf open-loop gain with the input at 1.7 V, where the PMOS pair has the least headroom
     - at least 70 dB
     - 108.6 dB
     - met
     - ss_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Change of the ibuf input-to-output error between 0.95 V and 1.7 V, the fine string reversed (0.3 LSB)
     - at least -0.44 mV and at most 0.44 mV
     - -0.1981 mV
     - met
     - ss_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf closed-loop output resistance
     - at most 2 kOhm
     - 1.887 kOhm
     - met
     - ss_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Mean trim step, input-referred
     - at least 0.35 mV
     - 0.3717 mV
     - met
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Mean trim step, input-referred
     - at most 0.4 mV
     - 0.3824 mV
     - met
     - ff_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Trim step from word 31 to 32, the carry that the search crosses first, at least half a step
     - at least 0.19 mV
     - 0.3693 mV
     - met
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Trim span each way, enough for 6 sigma of buffer less comparator offset
     - at least 10.8 mV
     - 11.71 mV
     - met
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - ibuf phase margin behind the largest source resistance of that corner (tree, cal switch and string) and the fine string load
     - at least 60 deg
     - 70.66 deg
     - met
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Largest resistance into a buffer's input from its tap's division point over the 32 coarse codes, the string in place
     - reported
     - 34.36 kOhm
     - reported
     - ss_hot
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - Output buffer rising slew into 50 pF
     - at least 3 V/us
     - 4.224 V/us
     - met
     - ss_hot
     - schematic, ``obuf_step``
   * - Output buffer falling slew into 50 pF
     - at least 3 V/us
     - 3.59 V/us
     - met
     - ss_hot
     - schematic, ``obuf_step``
   * - Output buffer open-loop gain at 0.2 V out into 10 kOhm
     - at least 80 dB
     - 95.69 dB
     - met
     - ff_hot
     - schematic, ``obuf_step``
   * - Output buffer open-loop gain at 0.95 V out into 10 kOhm
     - at least 80 dB
     - 105.7 dB
     - met
     - ff_hot
     - schematic, ``obuf_step``
   * - Output buffer open-loop gain at 1.7 V out into 10 kOhm
     - at least 80 dB
     - 110.1 dB
     - met
     - ff_hot
     - schematic, ``obuf_step``
   * - Comparator preamplifier gain
     - at least 20
     - 22.32
     - met
     - ff_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - Comparator decision time for 0.1 mV, slower polarity
     - at most 100 ns
     - 2.02 ns
     - met
     - ss_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - Comparator supply current when disabled
     - at most 1 uA
     - 0.004743 uA
     - met
     - ff_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - VDDA pin current with EN low and the IBIAS source off, VOUT held at 0.2 V and at 1.7 V, from a transient
     - at most 1 uA
     - 0.274 uA
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - IBIAS pin with EN low and the 10 uA source left on, highest level
     - at most 0.1 V
     - 0.01091 V
     - met
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - IBIAS pin with EN low and the 10 uA source left on, lowest level
     - at least 0 V
     - 0.006459 V
     - met
     - ss_cold
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - Current out of VREFH with EN low
     - at most 0.1 uA
     - 0.005554 uA
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - Current into VOUT held at 0.2 V with EN low
     - at most 0.1 uA
     - 0.006701 uA
     - met
     - ff_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - Current into VOUT held at 1.7 V with EN low
     - at most 0.1 uA
     - 0.004533 uA
     - met
     - tt
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - On-resistance of the power-down switch at the VREFL end of the coarse string, EN high, from the string's current
     - at most 10 Ohm
     - 7.26 Ohm
     - met
     - ss_hot
     - macro: ibuf and comp extracted (Magic, capacitance only, no well capacitance), other blocks schematic, ``power_down``
   * - VDDD current of the routed dac_cal at 5 MHz, OpenSTA's power estimate with its default activity, larger of the slow and fast libraries
     - reported
     - 21.03 uA
     - reported
     - slow and fast corners of one flow run
     - routed netlist, OpenSTA, ``flow``
   * - Shortest time from EN rising (or reset released with EN high) to the first comparator strobe, Icarus at 5 MHz
     - at least 10 us
     - 14.06 us
     - met
     - logic simulation, no analog corner
     - RTL in Icarus, ``logic``
   * - lsup delay, worst edge
     - at most 10 ns
     - 1.851 ns
     - met
     - ss_hot
     - schematic, ``level_shift``
   * - lsdn delay, worst edge
     - at most 10 ns
     - 1.287 ns
     - met
     - ss_cold
     - schematic, ``level_shift``
   * - Static supply current of both shifters in either state
     - at most 0.1 uA
     - 0.02722 uA
     - met
     - ff_hot
     - schematic, ``level_shift``
   * - Every shifter output within 10% of its rail in both states
     - at least 1
     - 1
     - met
     - tt
     - schematic, ``level_shift``
   * - lsup delay with VDDD 1.08 V and VDDA 3.6 V
     - at most 10 ns
     - 1.379 ns
     - met
     - ss_cold vdd=3.6
     - schematic, ``level_shift``
   * - Shifter outputs at their rails with VDDD 1.08 V and VDDA 3.6 V
     - at least 1
     - 1
     - met
     - ss_cold vdd=3.6
     - schematic, ``level_shift``
   * - lsup delay with VDDD 1.32 V and VDDA 3.0 V
     - at most 10 ns
     - 1.27 ns
     - met
     - ff_hot vdd=3.0
     - schematic, ``level_shift``
   * - Static current with VDDD 1.32 V and VDDA 3.0 V
     - at most 0.1 uA
     - 0.02722 uA
     - met
     - ff_hot vdd=3.0
     - schematic, ``level_shift``
   * - ibuf: Phase margin of the drawn interpolation buffer, extracted, loaded by the fine string and fed through the tap tree's resistance
     - at least 55 deg
     - 72.35 deg
     - met
     - ss_cold
     - ibuf extracted (Magic, capacitance only, no well capacitance), bias and coarse string schematic, ``ibuf_range``
   * - comp: Drawn comparator, extracted: a 0.1 mV input at the T16 common mode decided correctly in both polarities, time from the strobe edge, slower polarity
     - at most 100 ns
     - 2.048 ns
     - met
     - ss_hot
     - comp extracted (Magic, capacitance only, no well capacitance), lsdn schematic, ``comparator``
   * - comp: Input-referred noise of the drawn comparator, extracted, an estimate from .noise
     - at most 0.3 mV (stretch)
     - 0.0472 mV
     - met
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
     - 0.09931
     - 0.09671
     - 0.1122
     - 0.1331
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
     - 94.48
     - 89.49
   * - ``pm_buffer_b`` (deg)
     - 84.47
     - 76.99
     - 95.87
     - 90.44
   * - ``dnl`` (LSB)
     - 0.1019
     - 0.08562
     - 0.1153
     - 0.135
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
   * - ``cal_deck_preamp`` (uV)
     - 0.2242
     - 0.1352
     - 0.3116
     - 0.9447
   * - ``cal_deck_words`` (figure)
     - 0
     - 0
     - 0
     - 0
   * - ``dnl_untrimmed`` (LSB)
     - 0.1019
     - 0.08563
     - 0.1153
     - 0.135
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
     - 0.3785
     - 0.3737
     - 0.3756
     - 0.3839
   * - ``model_trim_step_high`` (mV)
     - 0.3785
     - 0.3737
     - 0.3756
     - 0.3839
   * - ``model_cal_fail`` (figure)
     - 0
     - 0
     - 0
     - 0
   * - ``model_inl_corner`` (LSB)
     - 0.09866
     - 0.07477
     - 0.1108
     - 0.1423
   * - ``ibuf_gain_0v2`` (dB)
     - 88.89
     - 99.51
     - 77.02
     - 76.93
   * - ``ibuf_gain_0v25`` (dB)
     - 100
     - 108.3
     - 90.17
     - 89.31
   * - ``ibuf_error_delta`` (mV)
     - 0.002813
     - 0.001368
     - 0.006813
     - 0.007684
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
     - 0.3769
     - 0.3717
     - 0.3742
     - 0.3824
   * - ``trim_step_high`` (mV)
     - 0.3769
     - 0.3717
     - 0.3742
     - 0.3824
   * - ``trim_step_carry`` (mV)
     - 0.3745
     - 0.3693
     - 0.373
     - 0.3813
   * - ``trim_span`` (mV)
     - 11.87
     - 11.71
     - 11.79
     - 12.04
   * - ``ibuf_pm_alone`` (deg)
     - 78.27
     - 70.66
     - 88.68
     - 83.13
   * - ``ibuf_source`` (kOhm)
     - 21.42
     - 22.34
     - 34.36
     - 21.58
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
     - 0.002737
     - 0.005452
     - 0.005554
   * - ``pd_vout_low`` (uA)
     - 2.94e-05
     - 9.861e-08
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
   * - ``flow_vddd_current`` (uA)
     - 21.03
     - 21.03
     - 21.03
     - 21.03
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

Each boundaries sample against the model's Monte Carlo after calibration (``model_mc``, 100 parts at
tt sample 1 and 100 parts at tt sample 2). A column gives the share of the model's parts at or below
the sample, bracketed by the nearest-rank percentiles that ``model_mc`` prints. The model runs at tt
only, so a sample at another corner is set against the tt distribution. A sample above the model's
worst part is marked in the last column.

.. list-table::
   :header-rows: 1

   * - Sample
     - Figure
     - Value
     - Parts at or below, model tt sample 1
     - Parts at or below, model tt sample 2
     - Beyond the worst part
   * - tt sample 1
     - ``inl_boundary_lsb``
     - 0.2136
     - 30 to 40 %
     - 30 to 40 %
     - no
   * - tt sample 1
     - ``dnl_boundary_lsb``
     - 0.1076
     - 50 to 60 %
     - 40 to 50 %
     - no
   * - tt sample 1
     - ``residual_offset_mv``
     - 0.00579
     - 0 to 1 %
     - 2 to 5 %
     - no
   * - tt sample 2
     - ``inl_boundary_lsb``
     - 0.2486
     - 50 to 60 %
     - 50 to 60 %
     - no
   * - tt sample 2
     - ``dnl_boundary_lsb``
     - 0.1088
     - 60 to 70 %
     - 50 to 60 %
     - no
   * - tt sample 2
     - ``residual_offset_mv``
     - 0.02572
     - 5 to 10 %
     - 10 to 20 %
     - no
   * - tt sample 3
     - ``inl_boundary_lsb``
     - 0.3814
     - 80 to 90 %
     - 80 to 90 %
     - no
   * - tt sample 3
     - ``dnl_boundary_lsb``
     - 0.106
     - 30 to 40 %
     - 30 to 40 %
     - no
   * - tt sample 3
     - ``residual_offset_mv``
     - 0.2935
     - 95 to 98 %
     - 95 to 98 %
     - no
   * - tt sample 4
     - ``inl_boundary_lsb``
     - 0.2569
     - 50 to 60 %
     - 60 to 70 %
     - no
   * - tt sample 4
     - ``dnl_boundary_lsb``
     - 0.1101
     - 70 to 80 %
     - 60 to 70 %
     - no
   * - tt sample 4
     - ``residual_offset_mv``
     - 0.02257
     - 5 to 10 %
     - 10 to 20 %
     - no
   * - tt sample 5
     - ``inl_boundary_lsb``
     - 0.4609
     - 98 to 99 %
     - 95 to 98 %
     - no
   * - tt sample 5
     - ``dnl_boundary_lsb``
     - 0.1023
     - 10 to 20 %
     - 5 to 10 %
     - no
   * - tt sample 5
     - ``residual_offset_mv``
     - 0.285
     - 95 to 98 %
     - 95 to 98 %
     - no
   * - tt sample 6
     - ``inl_boundary_lsb``
     - 0.4634
     - 98 to 99 %
     - 95 to 98 %
     - no
   * - tt sample 6
     - ``dnl_boundary_lsb``
     - 0.107
     - 40 to 50 %
     - 40 to 50 %
     - no
   * - tt sample 6
     - ``residual_offset_mv``
     - 0.201
     - 70 to 80 %
     - 70 to 80 %
     - no
   * - ss_cold sample 1
     - ``inl_boundary_lsb``
     - 0.1913
     - 10 to 20 %
     - 20 to 30 %
     - no
   * - ss_cold sample 1
     - ``dnl_boundary_lsb``
     - 0.08358
     - 0 to 1 %
     - 0 to 1 %
     - no
   * - ss_cold sample 1
     - ``residual_offset_mv``
     - 0.06847
     - 30 to 40 %
     - 30 to 40 %
     - no
   * - ss_cold sample 2
     - ``inl_boundary_lsb``
     - 0.3395
     - 80 to 90 %
     - 80 to 90 %
     - no
   * - ss_cold sample 2
     - ``dnl_boundary_lsb``
     - 0.08486
     - 0 to 1 %
     - 0 to 1 %
     - no
   * - ss_cold sample 2
     - ``residual_offset_mv``
     - 0.2566
     - 80 to 90 %
     - 90 to 95 %
     - no
   * - ss_cold sample 3
     - ``inl_boundary_lsb``
     - 0.2324
     - 40 to 50 %
     - 40 to 50 %
     - no
   * - ss_cold sample 3
     - ``dnl_boundary_lsb``
     - 0.08225
     - 0 to 1 %
     - 0 to 1 %
     - no
   * - ss_cold sample 3
     - ``residual_offset_mv``
     - 0.105
     - 40 to 50 %
     - 40 to 50 %
     - no
   * - ss_cold sample 4
     - ``inl_boundary_lsb``
     - 0.2474
     - 50 to 60 %
     - 50 to 60 %
     - no
   * - ss_cold sample 4
     - ``dnl_boundary_lsb``
     - 0.08648
     - 0 to 1 %
     - 0 to 1 %
     - no
   * - ss_cold sample 4
     - ``residual_offset_mv``
     - 0.09335
     - 40 to 50 %
     - 40 to 50 %
     - no
   * - ss_cold sample 5
     - ``inl_boundary_lsb``
     - 0.2602
     - 50 to 60 %
     - 60 to 70 %
     - no
   * - ss_cold sample 5
     - ``dnl_boundary_lsb``
     - 0.07855
     - 0 to 1 %
     - 0 to 1 %
     - no
   * - ss_cold sample 5
     - ``residual_offset_mv``
     - 0.01478
     - 5 to 10 %
     - 5 to 10 %
     - no
   * - ss_cold sample 6
     - ``inl_boundary_lsb``
     - 0.3822
     - 80 to 90 %
     - 80 to 90 %
     - no
   * - ss_cold sample 6
     - ``dnl_boundary_lsb``
     - 0.08297
     - 0 to 1 %
     - 0 to 1 %
     - no
   * - ss_cold sample 6
     - ``residual_offset_mv``
     - 0.0848
     - 30 to 40 %
     - 40 to 50 %
     - no
   * - ss_hot sample 1
     - ``inl_boundary_lsb``
     - 0.2265
     - 30 to 40 %
     - 40 to 50 %
     - no
   * - ss_hot sample 1
     - ``dnl_boundary_lsb``
     - 0.1209
     - 99 to 99.5 %
     - 100 %
     - yes, model tt sample 2
   * - ss_hot sample 1
     - ``residual_offset_mv``
     - 0.07516
     - 30 to 40 %
     - 30 to 40 %
     - no
   * - ss_hot sample 2
     - ``inl_boundary_lsb``
     - 0.31
     - 70 to 80 %
     - 70 to 80 %
     - no
   * - ss_hot sample 2
     - ``dnl_boundary_lsb``
     - 0.1221
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ss_hot sample 2
     - ``residual_offset_mv``
     - 0.1006
     - 40 to 50 %
     - 40 to 50 %
     - no
   * - ss_hot sample 3
     - ``inl_boundary_lsb``
     - 0.3648
     - 80 to 90 %
     - 80 to 90 %
     - no
   * - ss_hot sample 3
     - ``dnl_boundary_lsb``
     - 0.1192
     - 99 to 99.5 %
     - 99 to 99.5 %
     - no
   * - ss_hot sample 3
     - ``residual_offset_mv``
     - 0.2047
     - 70 to 80 %
     - 70 to 80 %
     - no
   * - ss_hot sample 4
     - ``inl_boundary_lsb``
     - 0.37
     - 80 to 90 %
     - 80 to 90 %
     - no
   * - ss_hot sample 4
     - ``dnl_boundary_lsb``
     - 0.1234
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ss_hot sample 4
     - ``residual_offset_mv``
     - 0.2234
     - 70 to 80 %
     - 80 to 90 %
     - no
   * - ss_hot sample 5
     - ``inl_boundary_lsb``
     - 0.372
     - 80 to 90 %
     - 80 to 90 %
     - no
   * - ss_hot sample 5
     - ``dnl_boundary_lsb``
     - 0.1155
     - 98 to 99 %
     - 95 to 98 %
     - no
   * - ss_hot sample 5
     - ``residual_offset_mv``
     - 0.1387
     - 50 to 60 %
     - 60 to 70 %
     - no
   * - ss_hot sample 6
     - ``inl_boundary_lsb``
     - 0.3308
     - 70 to 80 %
     - 80 to 90 %
     - no
   * - ss_hot sample 6
     - ``dnl_boundary_lsb``
     - 0.1203
     - 99 to 99.5 %
     - 100 %
     - yes, model tt sample 2
   * - ss_hot sample 6
     - ``residual_offset_mv``
     - 0.02708
     - 10 to 20 %
     - 10 to 20 %
     - no
   * - ff_hot sample 1
     - ``inl_boundary_lsb``
     - 0.2784
     - 50 to 60 %
     - 60 to 70 %
     - no
   * - ff_hot sample 1
     - ``dnl_boundary_lsb``
     - 0.1408
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ff_hot sample 1
     - ``residual_offset_mv``
     - 0.04647
     - 20 to 30 %
     - 20 to 30 %
     - no
   * - ff_hot sample 2
     - ``inl_boundary_lsb``
     - 0.2611
     - 50 to 60 %
     - 60 to 70 %
     - no
   * - ff_hot sample 2
     - ``dnl_boundary_lsb``
     - 0.1419
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ff_hot sample 2
     - ``residual_offset_mv``
     - 0.04604
     - 20 to 30 %
     - 20 to 30 %
     - no
   * - ff_hot sample 3
     - ``inl_boundary_lsb``
     - 0.2893
     - 60 to 70 %
     - 60 to 70 %
     - no
   * - ff_hot sample 3
     - ``dnl_boundary_lsb``
     - 0.139
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ff_hot sample 3
     - ``residual_offset_mv``
     - 0.1008
     - 40 to 50 %
     - 40 to 50 %
     - no
   * - ff_hot sample 4
     - ``inl_boundary_lsb``
     - 0.3375
     - 70 to 80 %
     - 80 to 90 %
     - no
   * - ff_hot sample 4
     - ``dnl_boundary_lsb``
     - 0.143
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ff_hot sample 4
     - ``residual_offset_mv``
     - 0.09984
     - 40 to 50 %
     - 40 to 50 %
     - no
   * - ff_hot sample 5
     - ``inl_boundary_lsb``
     - 0.3737
     - 80 to 90 %
     - 80 to 90 %
     - no
   * - ff_hot sample 5
     - ``dnl_boundary_lsb``
     - 0.1355
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ff_hot sample 5
     - ``residual_offset_mv``
     - 0.2214
     - 70 to 80 %
     - 80 to 90 %
     - no
   * - ff_hot sample 6
     - ``inl_boundary_lsb``
     - 0.311
     - 70 to 80 %
     - 70 to 80 %
     - no
   * - ff_hot sample 6
     - ``dnl_boundary_lsb``
     - 0.1401
     - 100 %
     - 100 %
     - yes, model tt sample 1 and tt sample 2
   * - ff_hot sample 6
     - ``residual_offset_mv``
     - 0.07026
     - 30 to 40 %
     - 30 to 40 %
     - no
