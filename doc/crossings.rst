Corner crossings
================

The sign-off corners pair slow transistors with the low supply and fast ones with the high
supply, and move the resistors and capacitors with the transistors. The crossings combine the
specification's ranges the other way round (slow and cold at 3.6 V, fast and hot at 3.0 V,
passives against transistors), and we run each block's shortest bench there once, outside CI, to
see whether any block depends on the usual pairing. The figures below are from a run of
``make crossings`` on 2026-12-25, with the 640 um switch, the retimed output-switch enables and
the discharge path, while the pump bench still integrated with the trapezoidal rule; it has
integrated with Gear since, for a false solution that the pump sweep found at fs, 3.6 V and
-40 C (design notes, False operating point in the comparator's divider). At ss_3v0_m40_rhigh_chigh
the two differ by 0.02 points of ripple and 3 mV of VPUMP; the crossings were not run again with
Gear. The drawn blocks (shunt_switch, trim_bank, charge_pump and pump_comparator)
are simulated as extracted from their layouts, as in sign-off, and every other block from its
schematic.

Crossings
---------

VCCD follows the supply as in the specification (1.62 V at 3.0 V, 1.8 V at 3.3 V, 1.95 V at
3.6 V). The corners are defined in ``crossings/crossings.toml``, which includes the project's
sign-off configuration and adds six ``[[corner]]`` entries, so the benches and cells are the
sign-off ones. The file lives outside ``signoff/`` to keep it out of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - VCCD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_3v6
     - ss
     - 3.6
     - 1.95
     - -40
     - high
   * - ff_hot_3v0
     - ff
     - 3.0
     - 1.62
     - 85
     - low
   * - ff_passives_high
     - ff
     - 3.3
     - 1.8
     - 27
     - high
   * - ss_passives_low
     - ss
     - 3.3
     - 1.8
     - 27
     - low
   * - sf_cold
     - sf
     - 3.0
     - 1.62
     - -40
     - nominal
   * - fs_cold
     - fs
     - 3.0
     - 1.62
     - -40
     - nominal

Running the set
---------------

``crossings/run.sh`` runs the rf, compression, switch_op and pump benches at every crossing,
the pump bench once with VREF at 1.176 V and once at 1.224 V. Each run is one command of the
form::

   signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 \
       --out build/crossings/CROSSING_TAG [--at vref=1.176 | --at vref=1.224]

where TAG is the bench name, or ``pump_vref1176`` and ``pump_vref1224`` for the pump. The script
keeps two runs going, and every bench runs one ngspice process at a time. Consoles go to ``build/crossings/logs/``, and ``build/crossings/status.txt`` lists every
command as run with its exit status and time. ``crossings/table.py`` writes the table below from
those logs. The set took 1,145 s of wall time on an 8-core machine shared with the six runs of
``make pump-sweep``.

Results
-------

The Bench column and the column's crossing give the command that made each figure. Limits are
the specification's rows. Those marked * are the project's regulation window and supply-step rows, which
sign-off also holds with eight mismatch samples at tt. Here the figures are read against the
limits without mismatch. A figure without a limit is
printed by its bench but judged by no row.

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 14 26 18 9 9 9 9 9 9

   * - Bench
     - Figure
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ff_passives_high
     - ss_passives_low
     - sf_cold
     - fs_cold
   * - rf
     - ``trim_tx_code``
     -
     - 5
     - 3
     - 6
     - 2
     - 5
     - 3
   * - rf
     - ``trim_rx_code``
     -
     - 5
     - 3
     - 6
     - 2
     - 5
     - 3
   * - rf
     - ``il_tx_db``
     - at most 1.8
     - 1.27805
     - 1.28668
     - 1.30208
     - 1.27189
     - 1.21552
     - 1.21965
   * - rf
     - ``il_rx_db``
     - at most 1.8
     - 1.27805
     - 1.28668
     - 1.30208
     - 1.27189
     - 1.21552
     - 1.21965
   * - rf
     - ``iso_db``
     - at least 20 (25 stretch)
     - 28.624
     - 26.1002
     - 27.6346
     - 26.7939
     - 28.7816
     - 28.385
   * - rf
     - ``rl_ant_tx_db``
     - at least 10
     - 17.284
     - 23.6888
     - 17.8545
     - 23.5591
     - 23.9039
     - 22.7893
   * - rf
     - ``rl_ant_rx_db``
     - at least 10
     - 17.284
     - 23.6888
     - 17.8545
     - 23.5591
     - 23.9039
     - 22.7893
   * - rf
     - ``il_tx_untrimmed_db``
     -
     - 1.28188
     - 1.289
     - 1.30717
     - 1.27527
     - 1.2169
     - 1.21984
   * - rf
     - ``il_rx_untrimmed_db``
     -
     - 1.28188
     - 1.289
     - 1.30717
     - 1.27527
     - 1.2169
     - 1.21984
   * - rf
     - ``iso_untrimmed_db``
     -
     - 28.5979
     - 26.1276
     - 27.5789
     - 26.8461
     - 28.7544
     - 28.4123
   * - rf
     - ``rl_ant_tx_untrimmed_db``
     -
     - 16.5825
     - 23.3039
     - 16.3884
     - 22.9127
     - 22.6105
     - 24.0288
   * - rf
     - ``rl_ant_rx_untrimmed_db``
     -
     - 16.5825
     - 23.3039
     - 16.3884
     - 22.9127
     - 22.6105
     - 24.0288
   * - compression
     - ``trim_tx_code``
     -
     - 5
     - 3
     - 6
     - 2
     - 5
     - 3
   * - compression
     - ``drop_db``
     - at most 1.0
     - 0.0029555
     - 0.00362118
     - 0.00366637
     - 0.0032036
     - 0.00249288
     - 0.00258556
   * - compression
     - ``p1db_dbm``
     - at least 23 (stretch)
     - 30
     - 28.0558
     - 29.021
     - 28.9753
     - 28.32
     - 28.9944
   * - compression
     - ``safe_input_dbm``
     -
     - 18.2012
     - 21.0224
     - 19.3767
     - 19.9645
     - 20.6715
     - 20.8997
   * - compression
     - ``vmax_480_v``
     -
     - 5.4553
     - 4.90367
     - 5.17414
     - 5.04225
     - 4.88331
     - 4.90465
   * - compression
     - ``vmax_525_v``
     -
     - 5.45611
     - 5.35196
     - 5.3424
     - 5.36652
     - 5.33226
     - 5.35485
   * - compression
     - ``vmax_v``
     - at most 5.5
     - 5.45611
     - 5.35196
     - 5.3424
     - 5.36652
     - 5.33226
     - 5.35485
   * - compression
     - ``substrate_v``
     -
     - 6.82999
     - 6.51383
     - 6.53874
     - 6.62815
     - 6.51724
     - 6.49167
   * - switch_op
     - ``ron_ohm``
     -
     - 2.30713
     - 3.10811
     - 2.65454
     - 2.81483
     - 2.19661
     - 2.30721
   * - pump, vref=1.176
     - ``vpump_v``
     -
     - 4.93508
     - 4.87493
     - 4.91687
     - 4.89503
     - 4.89901
     - 4.919
   * - pump, vref=1.176
     - ``ripple_pct``
     -
     - 1.65232
     - 1.17262
     - 1.48195
     - 1.28064
     - 1.23856
     - 1.41164
   * - pump, vref=1.176
     - ``vpump_low_v``
     - at least 4.80 *
     - 4.88514
     - 4.83778
     - 4.87115
     - 4.85358
     - 4.86011
     - 4.87354
   * - pump, vref=1.176
     - ``vpump_high_v``
     - at most 5.25 *
     - 4.96669
     - 4.89495
     - 4.94402
     - 4.91627
     - 4.92079
     - 4.94298
   * - pump, vref=1.176
     - ``step_low_v``
     - at least 4.80 *
     - 4.8534
     - 4.82465
     - 4.83361
     - 4.83832
     - 4.82864
     - 4.84779
   * - pump, vref=1.176
     - ``step_high_v``
     - at most 5.25 *
     - 5.0099
     - 4.89164
     - 5.02549
     - 4.92047
     - 4.95257
     - 4.96074
   * - pump, vref=1.176
     - ``vpump_over_vdd_v``
     -
     - -0.00981973
     - -0.0102814
     - -0.0094658
     - -0.0108516
     - -0.00857388
     - -0.0090596
   * - pump, vref=1.176
     - ``settle_us``
     -
     - 2.65454
     - 2.58185
     - 2.66383
     - 2.25236
     - 2.58029
     - 2.83097
   * - pump, vref=1.176
     - ``idd_ua``
     -
     - 46.7722
     - 52.4564
     - 47.7742
     - 48.6953
     - 46.1053
     - 45.0017
   * - pump, vref=1.176
     - ``vmax_v``
     - at most 5.5
     - 5.31361
     - 5.19142
     - 5.19628
     - 5.23549
     - 5.19303
     - 5.2215
   * - pump, vref=1.176
     - ``well_forward_v``
     -
     - 0.349801
     - 0.334934
     - 0.332817
     - 0.322303
     - 0.320638
     - 0.332095
   * - pump, vref=1.176
     - ``well_forward_ramp_v``
     -
     - 0.193629
     - 0.165423
     - 0.157141
     - 0.205588
     - 0.213289
     - 0.193011
   * - pump, vref=1.176
     - ``low_decisions``
     -
     - 40
     - 85
     - 51
     - 63
     - 79
     - 83
   * - pump, vref=1.176
     - ``transfers``
     -
     - 40
     - 85
     - 51
     - 63
     - 79
     - 83
   * - pump, vref=1.176
     - ``decisions_without_one_transfer``
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pump, vref=1.176
     - ``transfers_not_asked``
     -
     - 0
     - 0
     - 7.10543E-15
     - 0
     - 0
     - 1.42109E-14
   * - pump, vref=1.176
     - ``transfers_per_low``
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pump, vref=1.176
     - ``dead_time_min_ns``
     -
     - 3.329
     - 2.605
     - 3.089
     - 2.799
     - 2.351
     - 2.48
   * - pump, vref=1.176
     - ``dead_time_mean_ns``
     -
     - 3.57958
     - 3.16965
     - 3.54648
     - 3.21164
     - 3.03985
     - 3.06129
   * - pump, vref=1.224
     - ``vpump_v``
     -
     - 5.13057
     - 5.07393
     - 5.11465
     - 5.08769
     - 5.09891
     - 5.11736
   * - pump, vref=1.224
     - ``ripple_pct``
     -
     - 1.52389
     - 1.22887
     - 1.40266
     - 1.13933
     - 1.16264
     - 1.29385
   * - pump, vref=1.224
     - ``vpump_low_v``
     - at least 4.80 *
     - 5.0809
     - 5.03477
     - 5.07028
     - 5.04792
     - 5.05833
     - 5.07463
   * - pump, vref=1.224
     - ``vpump_high_v``
     - at most 5.25 *
     - 5.15908
     - 5.09712
     - 5.14202
     - 5.10589
     - 5.11761
     - 5.14084
   * - pump, vref=1.224
     - ``step_low_v``
     - at least 4.80 *
     - 5.05156
     - 5.01736
     - 5.03684
     - 5.03329
     - 5.02889
     - 5.04239
   * - pump, vref=1.224
     - ``step_high_v``
     - at most 5.25 *
     - 5.18887
     - 5.08709
     - 5.18435
     - 5.11796
     - 5.14297
     - 5.15998
   * - pump, vref=1.224
     - ``vpump_over_vdd_v``
     -
     - -0.00990592
     - -0.0103058
     - -0.00945717
     - -0.0108801
     - -0.0087446
     - -0.009081
   * - pump, vref=1.224
     - ``settle_us``
     -
     - 2.5595
     - 3.18094
     - 2.6975
     - 2.13037
     - 3.12949
     - 3.38107
   * - pump, vref=1.224
     - ``idd_ua``
     -
     - 46.7104
     - 53.458
     - 49.699
     - 49.9297
     - 49.8466
     - 50.0621
   * - pump, vref=1.224
     - ``vmax_v``
     - at most 5.5
     - 5.47813
     - 5.35425
     - 5.41777
     - 5.40268
     - 5.40049
     - 5.45215
   * - pump, vref=1.224
     - ``well_forward_v``
     -
     - 0.322775
     - 0.28429
     - 0.346869
     - 0.317399
     - 0.330903
     - 0.365816
   * - pump, vref=1.224
     - ``well_forward_ramp_v``
     -
     - 0.193615
     - 0.165408
     - 0.157129
     - 0.205571
     - 0.213271
     - 0.192994
   * - pump, vref=1.224
     - ``low_decisions``
     -
     - 45
     - 97
     - 59
     - 72
     - 92
     - 95
   * - pump, vref=1.224
     - ``transfers``
     -
     - 45
     - 97
     - 59
     - 72
     - 92
     - 95
   * - pump, vref=1.224
     - ``decisions_without_one_transfer``
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pump, vref=1.224
     - ``transfers_not_asked``
     -
     - 0
     - 1.42109E-14
     - 0
     - 0
     - 0
     - 0
   * - pump, vref=1.224
     - ``transfers_per_low``
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pump, vref=1.224
     - ``dead_time_min_ns``
     -
     - 3.18
     - 2.526
     - 2.746
     - 2.608
     - 2.302
     - 2.36
   * - pump, vref=1.224
     - ``dead_time_mean_ns``
     -
     - 3.42927
     - 3.15528
     - 3.39081
     - 3.08723
     - 2.99331
     - 3.03429

The pump log also prints the measures behind these figures (``vdd_final``, ``vpump_final``,
``vpump_pp``, ``vpump_low``, ``vpump_high``, ``step_low``, ``step_high``, ``headroom``,
``enter_time``, ``idd_avg``, ``vmax``, ``well_forward`` and ``well_forward_ramp``), which repeat
the table in other units, and the
search measures that the bench's ``may_fail`` lists (``exit_time``, ``decision_time``,
``fall_time``, ``rise_time``).

Misses and failures
-------------------

Every one of the 30 runs exited with status 0, and no row was missed at any crossing, the pump's
supply-step rows included. The
kept trim codes lie between 2 and 6, inside the range. The isolation stretch row (at least
25 dB) is met at every crossing, the least being 26.10 dB at ff_hot_3v0. At ss_cold_3v6 the
compression sweep reached 30 dBm with 0.989 dB of compression, so its ``p1db_dbm`` is the end of
the sweep, not a found figure.

Closest margins
---------------

* ``compression.vmax_v`` is highest at ss_cold_3v6, 5.456 V against 5.5 V and over the design's
  own 5.4 V target, on the TX switch's source island to its inner gate. The peak comes in the
  first cycle after the bench starts the 18 dBm tone at full amplitude; from 2 ns on the pair
  stays under 5.23 V. The safe input there is 18.2 dBm. At every other crossing the largest pair
  is a trim bit's, at most 5.367 V (ss_passives_low).
* ``pump.vpump_low_v`` at ff_hot_3v0 with VREF 1.176 V is 4.838 V against 4.80 V (38 mV),
  without mismatch, and ``pump.step_low_v`` there 4.825 V (25 mV).
* ``pump.step_high_v`` is highest at ss_cold_3v6 with VREF 1.224 V, 5.189 V against 5.25 V
  (61 mV), without mismatch; ``pump.vpump_high_v`` there is 5.159 V.
* The pump's ripple reaches 1.65 % at ss_cold_3v6 with VREF 1.176 V, the most of any run, against
  the whole circuit's 2 % row.
* The pump bench's own ``vmax_v`` reaches 5.478 V at ss_cold_3v6 with VREF 1.224 V and its
  ``well_forward_v`` 0.366 V at fs_cold, both at the release of a held output-switch gate after
  the supply step (design notes, Supply steps); no row judges the pump bench's pairs or
  junctions, and the whole circuit's rows are held on the start-up and power-up runs.

Netlists used
-------------

Every run of the set used the same netlists. A first run with the drawn cells' schematics kept
trim code 7, the end of the range, at every crossing, because the port side is sized for the
capacitance that the drawn cells add at each port. The set therefore runs on the extracted core, as
sign-off does.
