.. Written by doc/performance.py from one whole sign-off run; do not edit.
.. Every substitution below comes from ``signoff run --release`` of commit ``4cdb2b6``.

.. |run| replace:: the clean-clone sign-off run of commit ``4cdb2b6``
.. |dnl_boundary| replace:: 0.143 LSB
.. |dnl_boundary where| replace:: ff_hot sample 4
.. |dnl_boundary, tt sample 1| replace:: 0.1076 LSB
.. |dnl_boundary, tt sample 2| replace:: 0.1088 LSB
.. |dnl_boundary, tt sample 3| replace:: 0.106 LSB
.. |dnl_boundary, tt sample 4| replace:: 0.1101 LSB
.. |dnl_boundary, tt sample 5| replace:: 0.1023 LSB
.. |dnl_boundary, tt sample 6| replace:: 0.107 LSB
.. |dnl_boundary, ss_cold sample 1| replace:: 0.08358 LSB
.. |dnl_boundary, ss_cold sample 2| replace:: 0.08486 LSB
.. |dnl_boundary, ss_cold sample 3| replace:: 0.08225 LSB
.. |dnl_boundary, ss_cold sample 4| replace:: 0.08648 LSB
.. |dnl_boundary, ss_cold sample 5| replace:: 0.07855 LSB
.. |dnl_boundary, ss_cold sample 6| replace:: 0.08297 LSB
.. |dnl_boundary, ss_hot sample 1| replace:: 0.1209 LSB
.. |dnl_boundary, ss_hot sample 2| replace:: 0.1221 LSB
.. |dnl_boundary, ss_hot sample 3| replace:: 0.1192 LSB
.. |dnl_boundary, ss_hot sample 4| replace:: 0.1234 LSB
.. |dnl_boundary, ss_hot sample 5| replace:: 0.1155 LSB
.. |dnl_boundary, ss_hot sample 6| replace:: 0.1203 LSB
.. |dnl_boundary, ff_hot sample 1| replace:: 0.1408 LSB
.. |dnl_boundary, ff_hot sample 2| replace:: 0.1419 LSB
.. |dnl_boundary, ff_hot sample 3| replace:: 0.139 LSB
.. |dnl_boundary, ff_hot sample 4| replace:: 0.143 LSB
.. |dnl_boundary, ff_hot sample 5| replace:: 0.1355 LSB
.. |dnl_boundary, ff_hot sample 6| replace:: 0.1401 LSB
.. |inl| replace:: 0.1331 LSB
.. |inl where| replace:: ff_hot
.. |inl, tt| replace:: 0.09931 LSB
.. |inl, ss_cold| replace:: 0.09671 LSB
.. |inl, ss_hot| replace:: 0.1122 LSB
.. |inl, ff_hot| replace:: 0.1331 LSB
.. |residual_offset| replace:: 0.2935 mV
.. |residual_offset where| replace:: tt sample 3
.. |residual_offset, tt sample 1| replace:: 0.00579 mV
.. |residual_offset, tt sample 2| replace:: 0.02572 mV
.. |residual_offset, tt sample 3| replace:: 0.2935 mV
.. |residual_offset, tt sample 4| replace:: 0.02257 mV
.. |residual_offset, tt sample 5| replace:: 0.285 mV
.. |residual_offset, tt sample 6| replace:: 0.201 mV
.. |residual_offset, ss_cold sample 1| replace:: 0.06847 mV
.. |residual_offset, ss_cold sample 2| replace:: 0.2566 mV
.. |residual_offset, ss_cold sample 3| replace:: 0.105 mV
.. |residual_offset, ss_cold sample 4| replace:: 0.09335 mV
.. |residual_offset, ss_cold sample 5| replace:: 0.01478 mV
.. |residual_offset, ss_cold sample 6| replace:: 0.0848 mV
.. |residual_offset, ss_hot sample 1| replace:: 0.07516 mV
.. |residual_offset, ss_hot sample 2| replace:: 0.1006 mV
.. |residual_offset, ss_hot sample 3| replace:: 0.2047 mV
.. |residual_offset, ss_hot sample 4| replace:: 0.2234 mV
.. |residual_offset, ss_hot sample 5| replace:: 0.1387 mV
.. |residual_offset, ss_hot sample 6| replace:: 0.02708 mV
.. |residual_offset, ff_hot sample 1| replace:: 0.04647 mV
.. |residual_offset, ff_hot sample 2| replace:: 0.04604 mV
.. |residual_offset, ff_hot sample 3| replace:: 0.1008 mV
.. |residual_offset, ff_hot sample 4| replace:: 0.09984 mV
.. |residual_offset, ff_hot sample 5| replace:: 0.2214 mV
.. |residual_offset, ff_hot sample 6| replace:: 0.07026 mV
.. |settling| replace:: 1.132 us
.. |settling where| replace:: ss_hot
.. |settling, ss_cold| replace:: 1.099 us
.. |settling, ss_hot| replace:: 1.132 us
.. |pm_output| replace:: 66.26 deg
.. |pm_output where| replace:: ff_hot
.. |pm_output, tt| replace:: 73 deg
.. |pm_output, ss_cold| replace:: 79.01 deg
.. |pm_output, ss_hot| replace:: 74.67 deg
.. |pm_output, ff_hot| replace:: 66.26 deg
.. |pm_buffer_a| replace:: 75.25 deg
.. |pm_buffer_a where| replace:: ss_cold
.. |pm_buffer_a, tt| replace:: 83.87 deg
.. |pm_buffer_a, ss_cold| replace:: 75.25 deg
.. |pm_buffer_a, ss_hot| replace:: 94.48 deg
.. |pm_buffer_a, ff_hot| replace:: 89.49 deg
.. |pm_buffer_b| replace:: 76.99 deg
.. |pm_buffer_b where| replace:: ss_cold
.. |pm_buffer_b, tt| replace:: 84.47 deg
.. |pm_buffer_b, ss_cold| replace:: 76.99 deg
.. |pm_buffer_b, ss_hot| replace:: 95.87 deg
.. |pm_buffer_b, ff_hot| replace:: 90.44 deg
.. |supply_current| replace:: 518.9 uA
.. |supply_current where| replace:: tt
.. |supply_current, tt| replace:: 518.9 uA
.. |model_inl| replace:: 0.04653 LSB
.. |model_inl where| replace:: tt
.. |model_inl, tt| replace:: 0.04653 LSB
.. |dnl| replace:: 0.135 LSB
.. |dnl where| replace:: ff_hot
.. |dnl, tt| replace:: 0.1019 LSB
.. |dnl, ss_cold| replace:: 0.08562 LSB
.. |dnl, ss_hot| replace:: 0.1153 LSB
.. |dnl, ff_hot| replace:: 0.135 LSB
.. |startup_tt| replace:: 0.09932 LSB
.. |startup_tt where| replace:: tt
.. |startup_tt, tt| replace:: 0.09932 LSB
.. |logic_bench| replace:: 0
.. |logic_bench where| replace:: logic simulation, no analog corner
.. |logic_bench, tt| replace:: 0
.. |logic_reset| replace:: 0
.. |logic_reset where| replace:: logic simulation, no analog corner
.. |logic_reset, tt| replace:: 0
.. |flow_violations| replace:: 0
.. |flow_violations where| replace:: slow and fast corners of one flow run
.. |flow_violations, tt| replace:: 0
.. |flow_setup_slack| replace:: 7.759 ns
.. |flow_setup_slack where| replace:: slow and fast corners of one flow run
.. |flow_setup_slack, tt| replace:: 7.759 ns
.. |flow_hold_slack| replace:: 0.117 ns
.. |flow_hold_slack where| replace:: slow and fast corners of one flow run
.. |flow_hold_slack, tt| replace:: 0.117 ns
.. |settling_1us| replace:: 1.132 us
.. |settling_1us where| replace:: ss_hot
.. |settling_1us, ss_cold| replace:: 1.099 us
.. |settling_1us, ss_hot| replace:: 1.132 us
.. |comparator_noise| replace:: 0.04744 mV
.. |comparator_noise where| replace:: ff_hot
.. |comparator_noise, tt| replace:: 0.03601 mV
.. |comparator_noise, ss_cold| replace:: 0.02746 mV
.. |comparator_noise, ss_hot| replace:: 0.0439 mV
.. |comparator_noise, ff_hot| replace:: 0.04744 mV
.. |dnl_boundary_untrimmed| replace:: 0.143 LSB
.. |dnl_boundary_untrimmed where| replace:: ff_hot sample 4
.. |dnl_boundary_untrimmed, tt sample 1| replace:: 0.1076 LSB
.. |dnl_boundary_untrimmed, tt sample 2| replace:: 0.1088 LSB
.. |dnl_boundary_untrimmed, tt sample 3| replace:: 0.1059 LSB
.. |dnl_boundary_untrimmed, tt sample 4| replace:: 0.1101 LSB
.. |dnl_boundary_untrimmed, tt sample 5| replace:: 0.1023 LSB
.. |dnl_boundary_untrimmed, tt sample 6| replace:: 0.107 LSB
.. |dnl_boundary_untrimmed, ss_cold sample 1| replace:: 0.08358 LSB
.. |dnl_boundary_untrimmed, ss_cold sample 2| replace:: 0.08487 LSB
.. |dnl_boundary_untrimmed, ss_cold sample 3| replace:: 0.0822 LSB
.. |dnl_boundary_untrimmed, ss_cold sample 4| replace:: 0.08649 LSB
.. |dnl_boundary_untrimmed, ss_cold sample 5| replace:: 0.07851 LSB
.. |dnl_boundary_untrimmed, ss_cold sample 6| replace:: 0.08296 LSB
.. |dnl_boundary_untrimmed, ss_hot sample 1| replace:: 0.1209 LSB
.. |dnl_boundary_untrimmed, ss_hot sample 2| replace:: 0.1221 LSB
.. |dnl_boundary_untrimmed, ss_hot sample 3| replace:: 0.1192 LSB
.. |dnl_boundary_untrimmed, ss_hot sample 4| replace:: 0.1234 LSB
.. |dnl_boundary_untrimmed, ss_hot sample 5| replace:: 0.1155 LSB
.. |dnl_boundary_untrimmed, ss_hot sample 6| replace:: 0.1203 LSB
.. |dnl_boundary_untrimmed, ff_hot sample 1| replace:: 0.1408 LSB
.. |dnl_boundary_untrimmed, ff_hot sample 2| replace:: 0.1419 LSB
.. |dnl_boundary_untrimmed, ff_hot sample 3| replace:: 0.1389 LSB
.. |dnl_boundary_untrimmed, ff_hot sample 4| replace:: 0.143 LSB
.. |dnl_boundary_untrimmed, ff_hot sample 5| replace:: 0.1355 LSB
.. |dnl_boundary_untrimmed, ff_hot sample 6| replace:: 0.1401 LSB
.. |inl_boundary| replace:: 0.4634 LSB
.. |inl_boundary where| replace:: tt sample 6
.. |inl_boundary, tt sample 1| replace:: 0.2136 LSB
.. |inl_boundary, tt sample 2| replace:: 0.2486 LSB
.. |inl_boundary, tt sample 3| replace:: 0.3814 LSB
.. |inl_boundary, tt sample 4| replace:: 0.2569 LSB
.. |inl_boundary, tt sample 5| replace:: 0.4609 LSB
.. |inl_boundary, tt sample 6| replace:: 0.4634 LSB
.. |inl_boundary, ss_cold sample 1| replace:: 0.1913 LSB
.. |inl_boundary, ss_cold sample 2| replace:: 0.3395 LSB
.. |inl_boundary, ss_cold sample 3| replace:: 0.2324 LSB
.. |inl_boundary, ss_cold sample 4| replace:: 0.2474 LSB
.. |inl_boundary, ss_cold sample 5| replace:: 0.2602 LSB
.. |inl_boundary, ss_cold sample 6| replace:: 0.3822 LSB
.. |inl_boundary, ss_hot sample 1| replace:: 0.2265 LSB
.. |inl_boundary, ss_hot sample 2| replace:: 0.31 LSB
.. |inl_boundary, ss_hot sample 3| replace:: 0.3648 LSB
.. |inl_boundary, ss_hot sample 4| replace:: 0.37 LSB
.. |inl_boundary, ss_hot sample 5| replace:: 0.372 LSB
.. |inl_boundary, ss_hot sample 6| replace:: 0.3308 LSB
.. |inl_boundary, ff_hot sample 1| replace:: 0.2784 LSB
.. |inl_boundary, ff_hot sample 2| replace:: 0.2611 LSB
.. |inl_boundary, ff_hot sample 3| replace:: 0.2893 LSB
.. |inl_boundary, ff_hot sample 4| replace:: 0.3375 LSB
.. |inl_boundary, ff_hot sample 5| replace:: 0.3737 LSB
.. |inl_boundary, ff_hot sample 6| replace:: 0.311 LSB
.. |inl_boundary_untrimmed| replace:: 2.993 LSB
.. |inl_boundary_untrimmed where| replace:: ff_hot sample 2
.. |inl_boundary_untrimmed, tt sample 1| replace:: 0.4936 LSB
.. |inl_boundary_untrimmed, tt sample 2| replace:: 2.709 LSB
.. |inl_boundary_untrimmed, tt sample 3| replace:: 1.497 LSB
.. |inl_boundary_untrimmed, tt sample 4| replace:: 1.881 LSB
.. |inl_boundary_untrimmed, tt sample 5| replace:: 1.741 LSB
.. |inl_boundary_untrimmed, tt sample 6| replace:: 0.7629 LSB
.. |inl_boundary_untrimmed, ss_cold sample 1| replace:: 0.4494 LSB
.. |inl_boundary_untrimmed, ss_cold sample 2| replace:: 2.454 LSB
.. |inl_boundary_untrimmed, ss_cold sample 3| replace:: 1.345 LSB
.. |inl_boundary_untrimmed, ss_cold sample 4| replace:: 1.673 LSB
.. |inl_boundary_untrimmed, ss_cold sample 5| replace:: 1.521 LSB
.. |inl_boundary_untrimmed, ss_cold sample 6| replace:: 0.6768 LSB
.. |inl_boundary_untrimmed, ss_hot sample 1| replace:: 0.4471 LSB
.. |inl_boundary_untrimmed, ss_hot sample 2| replace:: 2.257 LSB
.. |inl_boundary_untrimmed, ss_hot sample 3| replace:: 1.33 LSB
.. |inl_boundary_untrimmed, ss_hot sample 4| replace:: 1.297 LSB
.. |inl_boundary_untrimmed, ss_hot sample 5| replace:: 1.644 LSB
.. |inl_boundary_untrimmed, ss_hot sample 6| replace:: 0.6249 LSB
.. |inl_boundary_untrimmed, ff_hot sample 1| replace:: 0.5488 LSB
.. |inl_boundary_untrimmed, ff_hot sample 2| replace:: 2.993 LSB
.. |inl_boundary_untrimmed, ff_hot sample 3| replace:: 1.669 LSB
.. |inl_boundary_untrimmed, ff_hot sample 4| replace:: 2.135 LSB
.. |inl_boundary_untrimmed, ff_hot sample 5| replace:: 1.975 LSB
.. |inl_boundary_untrimmed, ff_hot sample 6| replace:: 0.8647 LSB
.. |boundaries_alignment| replace:: 0.9 uV
.. |boundaries_alignment where| replace:: ff_hot sample 1
.. |boundaries_alignment, tt sample 1| replace:: 0.1 uV
.. |boundaries_alignment, tt sample 2| replace:: 0.1 uV
.. |boundaries_alignment, tt sample 3| replace:: 0 uV
.. |boundaries_alignment, tt sample 4| replace:: 0.1 uV
.. |boundaries_alignment, tt sample 5| replace:: 0 uV
.. |boundaries_alignment, tt sample 6| replace:: 0 uV
.. |boundaries_alignment, ss_cold sample 1| replace:: 0 uV
.. |boundaries_alignment, ss_cold sample 2| replace:: 0.1 uV
.. |boundaries_alignment, ss_cold sample 3| replace:: 0.1 uV
.. |boundaries_alignment, ss_cold sample 4| replace:: 0.1 uV
.. |boundaries_alignment, ss_cold sample 5| replace:: 0.1 uV
.. |boundaries_alignment, ss_cold sample 6| replace:: 0 uV
.. |boundaries_alignment, ss_hot sample 1| replace:: 0.3 uV
.. |boundaries_alignment, ss_hot sample 2| replace:: 0.3 uV
.. |boundaries_alignment, ss_hot sample 3| replace:: 0.3 uV
.. |boundaries_alignment, ss_hot sample 4| replace:: 0.3 uV
.. |boundaries_alignment, ss_hot sample 5| replace:: 0.3 uV
.. |boundaries_alignment, ss_hot sample 6| replace:: 0.3 uV
.. |boundaries_alignment, ff_hot sample 1| replace:: 0.9 uV
.. |boundaries_alignment, ff_hot sample 2| replace:: 0.9 uV
.. |boundaries_alignment, ff_hot sample 3| replace:: 0.9 uV
.. |boundaries_alignment, ff_hot sample 4| replace:: 0.9 uV
.. |boundaries_alignment, ff_hot sample 5| replace:: 0.9 uV
.. |boundaries_alignment, ff_hot sample 6| replace:: 0.9 uV
.. |cal_done| replace:: 0
.. |cal_done where| replace:: tt
.. |cal_done, tt| replace:: 0
.. |cal_done, ss_cold| replace:: 0
.. |cal_done, ss_hot| replace:: 0
.. |cal_done, ff_hot| replace:: 0
.. |cal_no_fail| replace:: 0
.. |cal_no_fail where| replace:: tt
.. |cal_no_fail, tt| replace:: 0
.. |cal_no_fail, ss_cold| replace:: 0
.. |cal_no_fail, ss_hot| replace:: 0
.. |cal_no_fail, ff_hot| replace:: 0
.. |boundaries_cal_done| replace:: 0
.. |boundaries_cal_done where| replace:: tt sample 1
.. |boundaries_cal_done, tt sample 1| replace:: 0
.. |boundaries_cal_done, tt sample 2| replace:: 0
.. |boundaries_cal_done, tt sample 3| replace:: 0
.. |boundaries_cal_done, tt sample 4| replace:: 0
.. |boundaries_cal_done, tt sample 5| replace:: 0
.. |boundaries_cal_done, tt sample 6| replace:: 0
.. |boundaries_cal_done, ss_cold sample 1| replace:: 0
.. |boundaries_cal_done, ss_cold sample 2| replace:: 0
.. |boundaries_cal_done, ss_cold sample 3| replace:: 0
.. |boundaries_cal_done, ss_cold sample 4| replace:: 0
.. |boundaries_cal_done, ss_cold sample 5| replace:: 0
.. |boundaries_cal_done, ss_cold sample 6| replace:: 0
.. |boundaries_cal_done, ss_hot sample 1| replace:: 0
.. |boundaries_cal_done, ss_hot sample 2| replace:: 0
.. |boundaries_cal_done, ss_hot sample 3| replace:: 0
.. |boundaries_cal_done, ss_hot sample 4| replace:: 0
.. |boundaries_cal_done, ss_hot sample 5| replace:: 0
.. |boundaries_cal_done, ss_hot sample 6| replace:: 0
.. |boundaries_cal_done, ff_hot sample 1| replace:: 0
.. |boundaries_cal_done, ff_hot sample 2| replace:: 0
.. |boundaries_cal_done, ff_hot sample 3| replace:: 0
.. |boundaries_cal_done, ff_hot sample 4| replace:: 0
.. |boundaries_cal_done, ff_hot sample 5| replace:: 0
.. |boundaries_cal_done, ff_hot sample 6| replace:: 0
.. |boundaries_cal_no_fail| replace:: 0
.. |boundaries_cal_no_fail where| replace:: tt sample 1
.. |boundaries_cal_no_fail, tt sample 1| replace:: 0
.. |boundaries_cal_no_fail, tt sample 2| replace:: 0
.. |boundaries_cal_no_fail, tt sample 3| replace:: 0
.. |boundaries_cal_no_fail, tt sample 4| replace:: 0
.. |boundaries_cal_no_fail, tt sample 5| replace:: 0
.. |boundaries_cal_no_fail, tt sample 6| replace:: 0
.. |boundaries_cal_no_fail, ss_cold sample 1| replace:: 0
.. |boundaries_cal_no_fail, ss_cold sample 2| replace:: 0
.. |boundaries_cal_no_fail, ss_cold sample 3| replace:: 0
.. |boundaries_cal_no_fail, ss_cold sample 4| replace:: 0
.. |boundaries_cal_no_fail, ss_cold sample 5| replace:: 0
.. |boundaries_cal_no_fail, ss_cold sample 6| replace:: 0
.. |boundaries_cal_no_fail, ss_hot sample 1| replace:: 0
.. |boundaries_cal_no_fail, ss_hot sample 2| replace:: 0
.. |boundaries_cal_no_fail, ss_hot sample 3| replace:: 0
.. |boundaries_cal_no_fail, ss_hot sample 4| replace:: 0
.. |boundaries_cal_no_fail, ss_hot sample 5| replace:: 0
.. |boundaries_cal_no_fail, ss_hot sample 6| replace:: 0
.. |boundaries_cal_no_fail, ff_hot sample 1| replace:: 0
.. |boundaries_cal_no_fail, ff_hot sample 2| replace:: 0
.. |boundaries_cal_no_fail, ff_hot sample 3| replace:: 0
.. |boundaries_cal_no_fail, ff_hot sample 4| replace:: 0
.. |boundaries_cal_no_fail, ff_hot sample 5| replace:: 0
.. |boundaries_cal_no_fail, ff_hot sample 6| replace:: 0
.. |boundaries_preamp_alignment| replace:: 1.127 uV
.. |boundaries_preamp_alignment where| replace:: ff_hot sample 5
.. |boundaries_preamp_alignment, tt sample 1| replace:: 0.1736 uV
.. |boundaries_preamp_alignment, tt sample 2| replace:: 0.2328 uV
.. |boundaries_preamp_alignment, tt sample 3| replace:: 0.051 uV
.. |boundaries_preamp_alignment, tt sample 4| replace:: 0.0493 uV
.. |boundaries_preamp_alignment, tt sample 5| replace:: 0.1772 uV
.. |boundaries_preamp_alignment, tt sample 6| replace:: 0.0456 uV
.. |boundaries_preamp_alignment, ss_cold sample 1| replace:: 0.0406 uV
.. |boundaries_preamp_alignment, ss_cold sample 2| replace:: 0.0683 uV
.. |boundaries_preamp_alignment, ss_cold sample 3| replace:: 0.0603 uV
.. |boundaries_preamp_alignment, ss_cold sample 4| replace:: 0.044 uV
.. |boundaries_preamp_alignment, ss_cold sample 5| replace:: 0.0274 uV
.. |boundaries_preamp_alignment, ss_cold sample 6| replace:: 0.0519 uV
.. |boundaries_preamp_alignment, ss_hot sample 1| replace:: 0.3717 uV
.. |boundaries_preamp_alignment, ss_hot sample 2| replace:: 0.2687 uV
.. |boundaries_preamp_alignment, ss_hot sample 3| replace:: 0.3006 uV
.. |boundaries_preamp_alignment, ss_hot sample 4| replace:: 0.2804 uV
.. |boundaries_preamp_alignment, ss_hot sample 5| replace:: 0.2896 uV
.. |boundaries_preamp_alignment, ss_hot sample 6| replace:: 0.2678 uV
.. |boundaries_preamp_alignment, ff_hot sample 1| replace:: 0.9627 uV
.. |boundaries_preamp_alignment, ff_hot sample 2| replace:: 0.8181 uV
.. |boundaries_preamp_alignment, ff_hot sample 3| replace:: 0.9777 uV
.. |boundaries_preamp_alignment, ff_hot sample 4| replace:: 0.8157 uV
.. |boundaries_preamp_alignment, ff_hot sample 5| replace:: 1.127 uV
.. |boundaries_preamp_alignment, ff_hot sample 6| replace:: 0.8397 uV
.. |cal_deck_preamp| replace:: 0.9447 uV
.. |cal_deck_preamp where| replace:: ff_hot
.. |cal_deck_preamp, tt| replace:: 0.2242 uV
.. |cal_deck_preamp, ss_cold| replace:: 0.1352 uV
.. |cal_deck_preamp, ss_hot| replace:: 0.3116 uV
.. |cal_deck_preamp, ff_hot| replace:: 0.9447 uV
.. |cal_deck_words| replace:: 0
.. |cal_deck_words where| replace:: tt
.. |cal_deck_words, tt| replace:: 0
.. |cal_deck_words, ss_cold| replace:: 0
.. |cal_deck_words, ss_hot| replace:: 0
.. |cal_deck_words, ff_hot| replace:: 0
.. |dnl_untrimmed| replace:: 0.135 LSB
.. |dnl_untrimmed where| replace:: ff_hot
.. |dnl_untrimmed, tt| replace:: 0.1019 LSB
.. |dnl_untrimmed, ss_cold| replace:: 0.08563 LSB
.. |dnl_untrimmed, ss_hot| replace:: 0.1153 LSB
.. |dnl_untrimmed, ff_hot| replace:: 0.135 LSB
.. |offset_error| replace:: -2.542 LSB
.. |offset_error where| replace:: ss_hot sample 2
.. |offset_error, tt sample 1| replace:: -0.3124 LSB
.. |offset_error, tt sample 2| replace:: -2.373 LSB
.. |offset_error, tt sample 3| replace:: 0.6904 LSB
.. |offset_error, tt sample 4| replace:: 1.058 LSB
.. |offset_error, tt sample 5| replace:: 1.771 LSB
.. |offset_error, tt sample 6| replace:: -0.9267 LSB
.. |offset_error, ss_cold sample 1| replace:: -0.02303 LSB
.. |offset_error, ss_cold sample 2| replace:: -2.486 LSB
.. |offset_error, ss_cold sample 3| replace:: 0.8699 LSB
.. |offset_error, ss_cold sample 4| replace:: 0.7513 LSB
.. |offset_error, ss_cold sample 5| replace:: 2.226 LSB
.. |offset_error, ss_cold sample 6| replace:: -1.013 LSB
.. |offset_error, ss_hot sample 1| replace:: -0.139 LSB
.. |offset_error, ss_hot sample 2| replace:: -2.542 LSB
.. |offset_error, ss_hot sample 3| replace:: 0.4872 LSB
.. |offset_error, ss_hot sample 4| replace:: 1.015 LSB
.. |offset_error, ss_hot sample 5| replace:: 1.786 LSB
.. |offset_error, ss_hot sample 6| replace:: -0.8466 LSB
.. |offset_error, ff_hot sample 1| replace:: -0.5808 LSB
.. |offset_error, ff_hot sample 2| replace:: -2.189 LSB
.. |offset_error, ff_hot sample 3| replace:: 0.579 LSB
.. |offset_error, ff_hot sample 4| replace:: 1.188 LSB
.. |offset_error, ff_hot sample 5| replace:: 1.551 LSB
.. |offset_error, ff_hot sample 6| replace:: -0.758 LSB
.. |gain_error| replace:: -0.4754 LSB
.. |gain_error where| replace:: ff_hot sample 3
.. |gain_error, tt sample 1| replace:: -0.3146 LSB
.. |gain_error, tt sample 2| replace:: -0.3729 LSB
.. |gain_error, tt sample 3| replace:: -0.3805 LSB
.. |gain_error, tt sample 4| replace:: -0.3468 LSB
.. |gain_error, tt sample 5| replace:: -0.2986 LSB
.. |gain_error, tt sample 6| replace:: -0.2627 LSB
.. |gain_error, ss_cold sample 1| replace:: -0.2616 LSB
.. |gain_error, ss_cold sample 2| replace:: -0.322 LSB
.. |gain_error, ss_cold sample 3| replace:: -0.3225 LSB
.. |gain_error, ss_cold sample 4| replace:: -0.2844 LSB
.. |gain_error, ss_cold sample 5| replace:: -0.244 LSB
.. |gain_error, ss_cold sample 6| replace:: -0.2129 LSB
.. |gain_error, ss_hot sample 1| replace:: -0.3873 LSB
.. |gain_error, ss_hot sample 2| replace:: -0.4446 LSB
.. |gain_error, ss_hot sample 3| replace:: -0.4541 LSB
.. |gain_error, ss_hot sample 4| replace:: -0.42 LSB
.. |gain_error, ss_hot sample 5| replace:: -0.3731 LSB
.. |gain_error, ss_hot sample 6| replace:: -0.3317 LSB
.. |gain_error, ff_hot sample 1| replace:: -0.4048 LSB
.. |gain_error, ff_hot sample 2| replace:: -0.4547 LSB
.. |gain_error, ff_hot sample 3| replace:: -0.4754 LSB
.. |gain_error, ff_hot sample 4| replace:: -0.4451 LSB
.. |gain_error, ff_hot sample 5| replace:: -0.3941 LSB
.. |gain_error, ff_hot sample 6| replace:: -0.3439 LSB
.. |settling_ff_hot| replace:: 0.8774 us
.. |settling_ff_hot where| replace:: ff_hot
.. |settling_ff_hot, ff_hot| replace:: 0.8774 us
.. |wake| replace:: 2.834 us
.. |wake where| replace:: ss_hot
.. |wake, tt| replace:: 2.587 us
.. |wake, ss_cold| replace:: 2.828 us
.. |wake, ss_hot| replace:: 2.834 us
.. |wake, ff_hot| replace:: 2.35 us
.. |pd_cycle| replace:: 1.3e-05 LSB
.. |pd_cycle where| replace:: ss_hot
.. |pd_cycle, tt| replace:: 1e-06 LSB
.. |pd_cycle, ss_cold| replace:: 0 LSB
.. |pd_cycle, ss_hot| replace:: 1.3e-05 LSB
.. |pd_cycle, ff_hot| replace:: 1.3e-05 LSB
.. |model_words| replace:: 0
.. |model_words where| replace:: tt
.. |model_words, tt| replace:: 0
.. |model_dnl| replace:: 0.00435 LSB
.. |model_dnl where| replace:: tt
.. |model_dnl, tt| replace:: 0.00435 LSB
.. |model_trim_step_low| replace:: 0.3737 mV
.. |model_trim_step_low where| replace:: ss_cold
.. |model_trim_step_low, tt| replace:: 0.3785 mV
.. |model_trim_step_low, ss_cold| replace:: 0.3737 mV
.. |model_trim_step_low, ss_hot| replace:: 0.3756 mV
.. |model_trim_step_low, ff_hot| replace:: 0.3839 mV
.. |model_trim_step_high| replace:: 0.3839 mV
.. |model_trim_step_high where| replace:: ff_hot
.. |model_trim_step_high, tt| replace:: 0.3785 mV
.. |model_trim_step_high, ss_cold| replace:: 0.3737 mV
.. |model_trim_step_high, ss_hot| replace:: 0.3756 mV
.. |model_trim_step_high, ff_hot| replace:: 0.3839 mV
.. |model_cal_fail| replace:: 0
.. |model_cal_fail where| replace:: tt
.. |model_cal_fail, tt| replace:: 0
.. |model_cal_fail, ss_cold| replace:: 0
.. |model_cal_fail, ss_hot| replace:: 0
.. |model_cal_fail, ff_hot| replace:: 0
.. |model_inl_corner| replace:: 0.1423 LSB
.. |model_inl_corner where| replace:: ff_hot
.. |model_inl_corner, tt| replace:: 0.09866 LSB
.. |model_inl_corner, ss_cold| replace:: 0.07477 LSB
.. |model_inl_corner, ss_hot| replace:: 0.1108 LSB
.. |model_inl_corner, ff_hot| replace:: 0.1423 LSB
.. |mc_sigmas| replace:: 0
.. |mc_sigmas where| replace:: tt sample 1
.. |mc_sigmas, tt sample 1| replace:: 0
.. |mc_sigmas, tt sample 2| replace:: 0
.. |mc_yield| replace:: 1
.. |mc_yield where| replace:: tt sample 1
.. |mc_yield, tt sample 1| replace:: 1
.. |mc_yield, tt sample 2| replace:: 1
.. |mc_yield_untrimmed| replace:: 0.2
.. |mc_yield_untrimmed where| replace:: tt sample 1
.. |mc_yield_untrimmed, tt sample 1| replace:: 0.2
.. |mc_yield_untrimmed, tt sample 2| replace:: 0.22
.. |mc_yield_residual| replace:: 1
.. |mc_yield_residual where| replace:: tt sample 1
.. |mc_yield_residual, tt sample 1| replace:: 1
.. |mc_yield_residual, tt sample 2| replace:: 1
.. |startup_done| replace:: 0
.. |startup_done where| replace:: tt
.. |startup_done, tt| replace:: 0
.. |startup_no_fail| replace:: 0
.. |startup_no_fail where| replace:: tt
.. |startup_no_fail, tt| replace:: 0
.. |startup_pending| replace:: 1
.. |startup_pending where| replace:: tt
.. |startup_pending, tt| replace:: 1
.. |startup_wake| replace:: 14.1 us
.. |startup_wake where| replace:: tt
.. |startup_wake, tt| replace:: 14.1 us
.. |startup_cal_current| replace:: 550.7 uA
.. |startup_cal_current where| replace:: tt
.. |startup_cal_current, tt| replace:: 550.7 uA
.. |startup_cal_vout| replace:: 0.9497 V
.. |startup_cal_vout where| replace:: tt
.. |startup_cal_vout, tt| replace:: 0.9497 V
.. |late_vdda_caught| replace:: 1
.. |late_vdda_caught where| replace:: tt
.. |late_vdda_caught, tt| replace:: 1
.. |late_vdda_recovered| replace:: 0.09932 LSB
.. |late_vdda_recovered where| replace:: tt
.. |late_vdda_recovered, tt| replace:: 0.09932 LSB
.. |late_vdda_cleared| replace:: 0
.. |late_vdda_cleared where| replace:: tt
.. |late_vdda_cleared, tt| replace:: 0
.. |ibuf_gain_0v2| replace:: 76.93 dB
.. |ibuf_gain_0v2 where| replace:: ff_hot
.. |ibuf_gain_0v2, tt| replace:: 88.89 dB
.. |ibuf_gain_0v2, ss_cold| replace:: 99.51 dB
.. |ibuf_gain_0v2, ss_hot| replace:: 77.02 dB
.. |ibuf_gain_0v2, ff_hot| replace:: 76.93 dB
.. |ibuf_gain_0v25| replace:: 89.31 dB
.. |ibuf_gain_0v25 where| replace:: ff_hot
.. |ibuf_gain_0v25, tt| replace:: 100 dB
.. |ibuf_gain_0v25, ss_cold| replace:: 108.3 dB
.. |ibuf_gain_0v25, ss_hot| replace:: 90.17 dB
.. |ibuf_gain_0v25, ff_hot| replace:: 89.31 dB
.. |ibuf_error_delta| replace:: 0.007684 mV
.. |ibuf_error_delta where| replace:: ff_hot
.. |ibuf_error_delta, tt| replace:: 0.002813 mV
.. |ibuf_error_delta, ss_cold| replace:: 0.001368 mV
.. |ibuf_error_delta, ss_hot| replace:: 0.006813 mV
.. |ibuf_error_delta, ff_hot| replace:: 0.007684 mV
.. |ibuf_gain_1v7| replace:: 108.6 dB
.. |ibuf_gain_1v7 where| replace:: ss_hot
.. |ibuf_gain_1v7, tt| replace:: 112.7 dB
.. |ibuf_gain_1v7, ss_cold| replace:: 114.8 dB
.. |ibuf_gain_1v7, ss_hot| replace:: 108.6 dB
.. |ibuf_gain_1v7, ff_hot| replace:: 110.6 dB
.. |ibuf_error_delta_1v7| replace:: -0.1981 mV
.. |ibuf_error_delta_1v7 where| replace:: ss_hot
.. |ibuf_error_delta_1v7, tt| replace:: -0.1555 mV
.. |ibuf_error_delta_1v7, ss_cold| replace:: -0.1291 mV
.. |ibuf_error_delta_1v7, ss_hot| replace:: -0.1981 mV
.. |ibuf_error_delta_1v7, ff_hot| replace:: -0.1892 mV
.. |ibuf_rout| replace:: 1.887 kOhm
.. |ibuf_rout where| replace:: ss_hot
.. |ibuf_rout, tt| replace:: 1.484 kOhm
.. |ibuf_rout, ss_cold| replace:: 1.235 kOhm
.. |ibuf_rout, ss_hot| replace:: 1.887 kOhm
.. |ibuf_rout, ff_hot| replace:: 1.804 kOhm
.. |trim_step_low| replace:: 0.3717 mV
.. |trim_step_low where| replace:: ss_cold
.. |trim_step_low, tt| replace:: 0.3769 mV
.. |trim_step_low, ss_cold| replace:: 0.3717 mV
.. |trim_step_low, ss_hot| replace:: 0.3742 mV
.. |trim_step_low, ff_hot| replace:: 0.3824 mV
.. |trim_step_high| replace:: 0.3824 mV
.. |trim_step_high where| replace:: ff_hot
.. |trim_step_high, tt| replace:: 0.3769 mV
.. |trim_step_high, ss_cold| replace:: 0.3717 mV
.. |trim_step_high, ss_hot| replace:: 0.3742 mV
.. |trim_step_high, ff_hot| replace:: 0.3824 mV
.. |trim_step_carry| replace:: 0.3693 mV
.. |trim_step_carry where| replace:: ss_cold
.. |trim_step_carry, tt| replace:: 0.3745 mV
.. |trim_step_carry, ss_cold| replace:: 0.3693 mV
.. |trim_step_carry, ss_hot| replace:: 0.373 mV
.. |trim_step_carry, ff_hot| replace:: 0.3813 mV
.. |trim_span| replace:: 11.71 mV
.. |trim_span where| replace:: ss_cold
.. |trim_span, tt| replace:: 11.87 mV
.. |trim_span, ss_cold| replace:: 11.71 mV
.. |trim_span, ss_hot| replace:: 11.79 mV
.. |trim_span, ff_hot| replace:: 12.04 mV
.. |ibuf_pm_alone| replace:: 70.66 deg
.. |ibuf_pm_alone where| replace:: ss_cold
.. |ibuf_pm_alone, tt| replace:: 78.27 deg
.. |ibuf_pm_alone, ss_cold| replace:: 70.66 deg
.. |ibuf_pm_alone, ss_hot| replace:: 88.68 deg
.. |ibuf_pm_alone, ff_hot| replace:: 83.13 deg
.. |ibuf_source| replace:: 34.36 kOhm
.. |ibuf_source where| replace:: ss_hot
.. |ibuf_source, tt| replace:: 21.42 kOhm
.. |ibuf_source, ss_cold| replace:: 22.34 kOhm
.. |ibuf_source, ss_hot| replace:: 34.36 kOhm
.. |ibuf_source, ff_hot| replace:: 21.58 kOhm
.. |obuf_slew_rise| replace:: 4.224 V/us
.. |obuf_slew_rise where| replace:: ss_hot
.. |obuf_slew_rise, tt| replace:: 4.882 V/us
.. |obuf_slew_rise, ss_cold| replace:: 4.391 V/us
.. |obuf_slew_rise, ss_hot| replace:: 4.224 V/us
.. |obuf_slew_rise, ff_hot| replace:: 5.462 V/us
.. |obuf_slew_fall| replace:: 3.59 V/us
.. |obuf_slew_fall where| replace:: ss_hot
.. |obuf_slew_fall, tt| replace:: 3.841 V/us
.. |obuf_slew_fall, ss_cold| replace:: 3.607 V/us
.. |obuf_slew_fall, ss_hot| replace:: 3.59 V/us
.. |obuf_slew_fall, ff_hot| replace:: 3.902 V/us
.. |obuf_gain_0v2| replace:: 95.69 dB
.. |obuf_gain_0v2 where| replace:: ff_hot
.. |obuf_gain_0v2, tt| replace:: 114 dB
.. |obuf_gain_0v2, ss_cold| replace:: 120.3 dB
.. |obuf_gain_0v2, ss_hot| replace:: 103.6 dB
.. |obuf_gain_0v2, ff_hot| replace:: 95.69 dB
.. |obuf_gain| replace:: 105.7 dB
.. |obuf_gain where| replace:: ff_hot
.. |obuf_gain, tt| replace:: 119.6 dB
.. |obuf_gain, ss_cold| replace:: 124.9 dB
.. |obuf_gain, ss_hot| replace:: 111.1 dB
.. |obuf_gain, ff_hot| replace:: 105.7 dB
.. |obuf_gain_1v7| replace:: 110.1 dB
.. |obuf_gain_1v7 where| replace:: ff_hot
.. |obuf_gain_1v7, tt| replace:: 121.9 dB
.. |obuf_gain_1v7, ss_cold| replace:: 126.5 dB
.. |obuf_gain_1v7, ss_hot| replace:: 113.9 dB
.. |obuf_gain_1v7, ff_hot| replace:: 110.1 dB
.. |comp_preamp_gain| replace:: 22.32
.. |comp_preamp_gain where| replace:: ff_hot
.. |comp_preamp_gain, tt| replace:: 28.41
.. |comp_preamp_gain, ss_cold| replace:: 35.86
.. |comp_preamp_gain, ss_hot| replace:: 25.22
.. |comp_preamp_gain, ff_hot| replace:: 22.32
.. |comp_decision| replace:: 2.02 ns
.. |comp_decision where| replace:: ss_hot
.. |comp_decision, tt| replace:: 1.543 ns
.. |comp_decision, ss_cold| replace:: 1.393 ns
.. |comp_decision, ss_hot| replace:: 2.02 ns
.. |comp_decision, ff_hot| replace:: 1.911 ns
.. |comp_off_current| replace:: 0.004743 uA
.. |comp_off_current where| replace:: ff_hot
.. |comp_off_current, tt| replace:: 0.001585 uA
.. |comp_off_current, ss_cold| replace:: 0.00128 uA
.. |comp_off_current, ss_hot| replace:: 0.002994 uA
.. |comp_off_current, ff_hot| replace:: 0.004743 uA
.. |pd_vdda_current| replace:: 0.274 uA
.. |pd_vdda_current where| replace:: ff_hot
.. |pd_vdda_current, tt| replace:: 0.1668 uA
.. |pd_vdda_current, ss_cold| replace:: 0.124 uA
.. |pd_vdda_current, ss_hot| replace:: 0.2283 uA
.. |pd_vdda_current, ff_hot| replace:: 0.274 uA
.. |pd_ibias_high| replace:: 0.01091 V
.. |pd_ibias_high where| replace:: ss_hot
.. |pd_ibias_high, tt| replace:: 0.00749 V
.. |pd_ibias_high, ss_cold| replace:: 0.006459 V
.. |pd_ibias_high, ss_hot| replace:: 0.01091 V
.. |pd_ibias_high, ff_hot| replace:: 0.008576 V
.. |pd_ibias_low| replace:: 0.006459 V
.. |pd_ibias_low where| replace:: ss_cold
.. |pd_ibias_low, tt| replace:: 0.00749 V
.. |pd_ibias_low, ss_cold| replace:: 0.006459 V
.. |pd_ibias_low, ss_hot| replace:: 0.01091 V
.. |pd_ibias_low, ff_hot| replace:: 0.008576 V
.. |pd_vrefh_current| replace:: 0.005554 uA
.. |pd_vrefh_current where| replace:: ff_hot
.. |pd_vrefh_current, tt| replace:: 0.003963 uA
.. |pd_vrefh_current, ss_cold| replace:: 0.002737 uA
.. |pd_vrefh_current, ss_hot| replace:: 0.005452 uA
.. |pd_vrefh_current, ff_hot| replace:: 0.005554 uA
.. |pd_vout_low| replace:: 0.006701 uA
.. |pd_vout_low where| replace:: ff_hot
.. |pd_vout_low, tt| replace:: 2.94e-05 uA
.. |pd_vout_low, ss_cold| replace:: 9.861e-08 uA
.. |pd_vout_low, ss_hot| replace:: 0.0006816 uA
.. |pd_vout_low, ff_hot| replace:: 0.006701 uA
.. |pd_vout_high| replace:: 0.004533 uA
.. |pd_vout_high where| replace:: tt
.. |pd_vout_high, tt| replace:: 0.004533 uA
.. |pd_vout_high, ss_cold| replace:: 0.004402 uA
.. |pd_vout_high, ss_hot| replace:: 0.004458 uA
.. |pd_vout_high, ff_hot| replace:: 0.003358 uA
.. |pd_switch| replace:: 7.26 Ohm
.. |pd_switch where| replace:: ss_hot
.. |pd_switch, tt| replace:: 4.888 Ohm
.. |pd_switch, ss_cold| replace:: 4.31 Ohm
.. |pd_switch, ss_hot| replace:: 7.26 Ohm
.. |pd_switch, ff_hot| replace:: 5.541 Ohm
.. |flow_vddd_current| replace:: 21.03 uA
.. |flow_vddd_current where| replace:: slow and fast corners of one flow run
.. |flow_vddd_current, tt| replace:: 21.03 uA
.. |flow_vddd_current, ss_cold| replace:: 21.03 uA
.. |flow_vddd_current, ss_hot| replace:: 21.03 uA
.. |flow_vddd_current, ff_hot| replace:: 21.03 uA
.. |logic_wake| replace:: 14.06 us
.. |logic_wake where| replace:: logic simulation, no analog corner
.. |logic_wake, tt| replace:: 14.06 us
.. |ls_delay_up| replace:: 1.851 ns
.. |ls_delay_up where| replace:: ss_hot
.. |ls_delay_up, tt| replace:: 1.225 ns
.. |ls_delay_up, ss_cold| replace:: 1.474 ns
.. |ls_delay_up, ss_hot| replace:: 1.851 ns
.. |ls_delay_up, ff_hot| replace:: 1.115 ns
.. |ls_delay_down| replace:: 1.287 ns
.. |ls_delay_down where| replace:: ss_cold
.. |ls_delay_down, tt| replace:: 0.8276 ns
.. |ls_delay_down, ss_cold| replace:: 1.287 ns
.. |ls_delay_down, ss_hot| replace:: 1.084 ns
.. |ls_delay_down, ff_hot| replace:: 0.669 ns
.. |ls_static| replace:: 0.02722 uA
.. |ls_static where| replace:: ff_hot
.. |ls_static, tt| replace:: 0.0002295 uA
.. |ls_static, ss_cold| replace:: 9.82e-06 uA
.. |ls_static, ss_hot| replace:: 0.0005351 uA
.. |ls_static, ff_hot| replace:: 0.02722 uA
.. |ls_levels| replace:: 1
.. |ls_levels where| replace:: tt
.. |ls_levels, tt| replace:: 1
.. |ls_levels, ss_cold| replace:: 1
.. |ls_levels, ss_hot| replace:: 1
.. |ls_levels, ff_hot| replace:: 1
.. |ls_up_1v08_3v6| replace:: 1.379 ns
.. |ls_up_1v08_3v6 where| replace:: ss_cold vdd=3.6
.. |ls_up_1v08_3v6, ss_cold vdd=3.6| replace:: 1.379 ns
.. |ls_levels_1v08_3v6| replace:: 1
.. |ls_levels_1v08_3v6 where| replace:: ss_cold vdd=3.6
.. |ls_levels_1v08_3v6, ss_cold vdd=3.6| replace:: 1
.. |ls_up_1v32_3v0| replace:: 1.27 ns
.. |ls_up_1v32_3v0 where| replace:: ff_hot vdd=3.0
.. |ls_up_1v32_3v0, ff_hot vdd=3.0| replace:: 1.27 ns
.. |ls_static_1v32_3v0| replace:: 0.02722 uA
.. |ls_static_1v32_3v0 where| replace:: ff_hot vdd=3.0
.. |ls_static_1v32_3v0, ff_hot vdd=3.0| replace:: 0.02722 uA
.. |ibuf pm_buffer| replace:: 72.35 deg
.. |ibuf pm_buffer where| replace:: ss_cold
.. |ibuf pm_buffer, tt| replace:: 78.71 deg
.. |ibuf pm_buffer, ss_cold| replace:: 72.35 deg
.. |ibuf pm_buffer, ss_hot| replace:: 90.57 deg
.. |ibuf pm_buffer, ff_hot| replace:: 81.16 deg
.. |comp comp_decision| replace:: 2.048 ns
.. |comp comp_decision where| replace:: ss_hot
.. |comp comp_decision, tt| replace:: 1.558 ns
.. |comp comp_decision, ss_cold| replace:: 1.414 ns
.. |comp comp_decision, ss_hot| replace:: 2.048 ns
.. |comp comp_decision, ff_hot| replace:: 1.926 ns
.. |comp comparator_noise| replace:: 0.0472 mV
.. |comp comparator_noise where| replace:: ff_hot
.. |comp comparator_noise, tt| replace:: 0.03578 mV
.. |comp comparator_noise, ss_cold| replace:: 0.02724 mV
.. |comp comparator_noise, ss_hot| replace:: 0.04365 mV
.. |comp comparator_noise, ff_hot| replace:: 0.0472 mV
