==========================================
Time step of the whole-receiver benches
==========================================

The whole-receiver benches (``pattern``, ``offset``, ``polarity``, ``startup`` and the
transistor side of ``model``) leave the time step to ngspice's truncation error, with a
ceiling of 100 ps, where they had a fixed ceiling of 4 ps (20 ps for ``startup``). Every
PWL point is a breakpoint, so the window and dump sources carry extra points 10 ps apart
on their own straight lines, from each clock edge to the close of its window and over
each fall of the dump and the 0.3 ns after it, where the dump's charge injection sets the
carry. A received pulse's own points, 4 ps apart, already hold the step there. Between
symbols the step grows to tens of picoseconds. ``startup`` adds no fine points, because
its symbol error compares two runs under the same step control. The template bench
keeps its 2 ps ceiling, because its figures are extremes read between time points, and
stops 0.2 ns after its falling-edge check (16.84 ns, before 28.47 ns), with the supply
current averaged over the whole period around the second template.

1 Cost of the change
====================

Each changed bench was run at typical with ``signoff sim signoff/receiver.toml BENCH
--corner typical`` on the tree before the change and after it, with 20 mismatch samples
for ``offset`` and ``template``. The CPU time is summed from the ``Total analysis time``
of every ngspice log (``tools/cpu_time.py``). The runs before the change shared the
machine with more simulations than those after it, which inflates their CPU time. One
deck of each bench rerun at both settings under the same load gave the figure in the
last column.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before (s)
     - CPU after (s)
     - One deck, same load
   * - offset, 20 samples
     - 1220
     - 607
     - sample 1, 33.6 to 24.3 s (-28 %)
   * - startup
     - 692
     - 380
     - ramp run, 91,063 to 57,713 time points (-37 %)
   * - pattern
     - 287
     - 154
     - pattern run, 153.3 to 99.8 s (-35 %)
   * - template, nominal and 20 samples
     - 1106
     - 643
     - one run, 53.5 to 36.7 s (-31 %)
   * - polarity
     - 21
     - 13
     - not run

For scale, a rerun of a four-symbol deck at typical with a 2 ps ceiling moved the held
outputs by 0.18 %, the offset by 1.6 uV and the carry by 0.3 uV, and a rerun of the
template deck with a 1.5 ps ceiling moved its peak by 0.3 mV and its supply current by
0.11 uA. Every figure below stays within those amounts, except the per-sample offsets,
which move by -12 to +10 uV. That is at most 0.1 % of the largest offset (11 mV) and
1.3e-4 of ``offset_ratio``, below ngspice's own tolerance on an output node (1e-4 of
about 0.6 V). Extra points 4 ps apart reproduced the offset within 0.4 uV but saved only
13 % of the CPU time.

2 Figures of the pattern bench
==============================

The figures that the pattern bench printed at typical before and after the change are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Change
   * - rf_latency_ps
     - 54.731
     - 54.731
     - 0
   * - quad_latency_ps
     - 90.0857
     - 90.0932
     - +0.008 %
   * - meet_latency_ps
     - 91.1085
     - 91.1272
     - +0.021 %
   * - template_latency_ps
     - 576.681
     - 576.655
     - -0.005 %
   * - rf_peak_mv
     - 208.758
     - 208.759
     - +0.000 %
   * - template_peak_mv
     - 509.376
     - 509.541
     - +0.032 %
   * - refine_m16ps_mv
     - 95.0382
     - 95.0903
     - +0.055 %
   * - refine_m8ps_mv
     - 119.285
     - 119.317
     - +0.027 %
   * - refine_p0ps_mv
     - 125.917
     - 125.925
     - +0.006 %
   * - refine_p8ps_mv
     - 119.157
     - 119.160
     - +0.003 %
   * - refine_p16ps_mv
     - 100.901
     - 100.924
     - +0.023 %
   * - alignment_ps
     - 0
     - 0
     - 0
   * - alignment_peaked
     - 1
     - 1
     - 0
   * - symbol_00_mv
     - 124.207
     - 124.220
     - +0.010 %
   * - symbol_01_mv
     - -114.904
     - -114.900
     - +0.003 %
   * - symbol_02_mv
     - 126.000
     - 125.981
     - -0.015 %
   * - symbol_03_mv
     - 126.565
     - 126.559
     - -0.005 %
   * - symbol_04_mv
     - 126.951
     - 126.968
     - +0.013 %
   * - symbol_05_mv
     - -117.233
     - -117.261
     - -0.024 %
   * - symbol_06_mv
     - -117.366
     - -117.350
     - +0.014 %
   * - symbol_07_mv
     - 127.562
     - 127.568
     - +0.005 %
   * - symbol_08_mv
     - -117.688
     - -117.700
     - -0.010 %
   * - symbol_09_mv
     - 127.711
     - 127.716
     - +0.004 %
   * - symbol_10_mv
     - 127.718
     - 127.723
     - +0.004 %
   * - symbol_11_mv
     - -117.944
     - -117.945
     - -0.001 %
   * - symbol_12_mv
     - -117.903
     - -117.884
     - +0.016 %
   * - symbol_13_mv
     - -117.898
     - -117.899
     - -0.001 %
   * - symbol_14_mv
     - 127.850
     - 127.873
     - +0.018 %
   * - symbol_15_mv
     - -117.965
     - -118.060
     - -0.081 %
   * - output_min_mv
     - 114.904
     - 114.900
     - -0.003 %
   * - walk_pct
     - 2.87195
     - 2.88006
     - +0.282 %
   * - sign_asymmetry_pct
     - 8.05874
     - 8.05202
     - -0.083 %
   * - quad_even_share_pct
     - 3.1019
     - 3.10712
     - +0.168 %
   * - vcas_spread_mv
     - 15.1521
     - 15.1516
     - -0.003 %
   * - vload_spread_mv
     - 1.44535
     - 1.44614
     - +0.055 %
   * - vcm_spread_mv
     - 1.26802
     - 1.26792
     - -0.008 %
   * - lo_bias_spread_mv
     - 0.591698
     - 0.592285
     - +0.099 %
   * - rf_bias_spread_mv
     - 0.217831
     - 0.217857
     - +0.012 %
   * - dp_spread_mv
     - 0.629683
     - 0.629743
     - +0.010 %
   * - dn_spread_mv
     - 0.556411
     - 0.556506
     - +0.017 %
   * - carry_mv
     - 0.240737
     - 0.240908
     - +0.071 %
   * - power_mw
     - 23.1109
     - 23.1104
     - -0.002 %

3 Figures of the offset bench
=============================

The offset and nominal output of each of the 20 mismatch samples at typical are listed
below, in mV. The symbols read were the third and fourth in every run. The 3-sigma range
of ``offset_ratio`` went from -0.13305 to 0.14450 before the change to -0.13290 to
0.14436 after it.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset before
     - Offset after
     - Change (uV)
     - Nominal before
     - Nominal after
     - Change
   * - 1
     - -3.0405
     - -3.0389
     - +1.6
     - 133.525
     - 133.601
     - +0.057 %
   * - 2
     - 7.1384
     - 7.1325
     - -5.9
     - 96.734
     - 96.824
     - +0.093 %
   * - 3
     - -0.0160
     - -0.0281
     - -12.1
     - 108.614
     - 108.739
     - +0.115 %
   * - 4
     - -3.5281
     - -3.5289
     - -0.8
     - 103.274
     - 103.373
     - +0.096 %
   * - 5
     - 3.0121
     - 3.0153
     - +3.2
     - 120.878
     - 120.927
     - +0.041 %
   * - 6
     - 5.7056
     - 5.7089
     - +3.3
     - 128.857
     - 128.888
     - +0.024 %
   * - 7
     - 8.0747
     - 8.0624
     - -12.3
     - 107.347
     - 107.383
     - +0.034 %
   * - 8
     - 4.7339
     - 4.7407
     - +6.8
     - 122.635
     - 122.715
     - +0.065 %
   * - 9
     - -3.7636
     - -3.7596
     - +4.0
     - 131.045
     - 131.118
     - +0.056 %
   * - 10
     - 3.5370
     - 3.5375
     - +0.5
     - 109.708
     - 109.821
     - +0.103 %
   * - 11
     - -11.1025
     - -11.0984
     - +4.1
     - 125.179
     - 125.281
     - +0.081 %
   * - 12
     - 6.9128
     - 6.9205
     - +7.7
     - 131.307
     - 131.367
     - +0.046 %
   * - 13
     - -4.2141
     - -4.2078
     - +6.3
     - 113.131
     - 113.238
     - +0.095 %
   * - 14
     - -6.9626
     - -6.9576
     - +5.0
     - 124.815
     - 124.882
     - +0.054 %
   * - 15
     - 4.2479
     - 4.2493
     - +1.4
     - 120.022
     - 120.084
     - +0.052 %
   * - 16
     - -2.9322
     - -2.9221
     - +10.1
     - 129.546
     - 129.627
     - +0.063 %
   * - 17
     - 2.8601
     - 2.8626
     - +2.5
     - 116.500
     - 116.564
     - +0.055 %
   * - 18
     - 1.0393
     - 1.0384
     - -0.9
     - 124.915
     - 124.978
     - +0.050 %
   * - 19
     - 6.0763
     - 6.0754
     - -0.9
     - 128.293
     - 128.366
     - +0.057 %
   * - 20
     - -6.9597
     - -6.9597
     - +0.0
     - 132.190
     - 132.287
     - +0.073 %

4 Figures of the startup, polarity and template benches
=======================================================

The figures of the other changed benches at typical are listed below. In all 21 runs of
the template bench every waveform figure (peak_diff_mv, cm_excursion_mv, lobe_start_ps,
lobe_end_ps, lobe_width_ps, sidelobe_ratio, latency_ps, falling_edge_mv) is the same to
the last printed digit, and supply_ua and power_mw move by -0.010 to -0.019 %. The
symbol error of the startup bench moves by 0.020 points, 0.016 % of the held symbol.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Change
   * - startup settle_ns
     - 68.6911
     - 68.6911
     - 0
   * - startup symbol_after_ramp_mv
     - 127.637
     - 127.616
     - -0.016 %
   * - startup symbol_from_rest_mv
     - 123.898
     - 123.901
     - +0.002 %
   * - startup symbol_error_pct
     - 3.01817
     - 2.99866
     - -0.646 %
   * - polarity delay_ps
     - -485.572
     - -485.528
     - +0.009 %
   * - polarity negative_skew_ps
     - 1.57517
     - 1.57311
     - -0.131 %
   * - polarity swapped_skew_ps
     - 0.054656
     - 0.054434
     - -0.406 %
   * - polarity delay_skew_ps
     - 1.57517
     - 1.57311
     - -0.131 %
   * - template peak_diff_mv
     - 534.819
     - 534.819
     - 0
   * - template cm_excursion_mv
     - 15.3803
     - 15.3803
     - 0
   * - template lobe_width_ps
     - 78.49
     - 78.49
     - 0
   * - template latency_ps
     - 581.94
     - 581.94
     - 0
   * - template supply_ua
     - 1944.61
     - 1944.38
     - -0.012 %
   * - template power_mw
     - 2.33353
     - 2.33325
     - -0.012 %
