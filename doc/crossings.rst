Corner crossings
================

The sign-off corners pair slow transistors with the low supply and fast ones with the high
supply, and move the resistors and capacitors with the transistors. The crossings combine the
specification's ranges the other way round (slow and cold at 3.6 V, fast and hot at 3.0 V,
passives against transistors), and we run each block's shortest bench there once, outside CI, to
see whether any block depends on the usual pairing. The figures below are from a run of
``make crossings`` on 2026-12-25, with the 640 um switch. The drawn core (shunt_switch and trim_bank) is simulated as
extracted from its layout, as in sign-off, and every other block from its schematic.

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
those logs. The set took 455 s of wall time on an 8-core machine shared with two mission runs.

Results
-------

The Bench column and the column's crossing give the command that made each figure. Limits are
the specification's rows. Those marked * are the project's regulation window rows, which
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
     - 4.91249
     - 4.88137
     - 4.90487
     - 4.89354
     - 4.89539
     - 4.90951
   * - pump, vref=1.176
     - ``ripple_pct``
     -
     - 1.35078
     - 1.11076
     - 1.21173
     - 1.10456
     - 1.29302
     - 1.29418
   * - pump, vref=1.176
     - ``vpump_low_v``
     - at least 4.80 *
     - 4.8658
     - 4.83833
     - 4.86029
     - 4.85242
     - 4.84653
     - 4.8603
   * - pump, vref=1.176
     - ``vpump_high_v``
     - at most 5.25 *
     - 4.93216
     - 4.89255
     - 4.91973
     - 4.90647
     - 4.90983
     - 4.92384
   * - pump, vref=1.176
     - ``settle_us``
     -
     - 1.5291
     - 3.52914
     - 2.07857
     - 2.42987
     - 3.37876
     - 3.67916
   * - pump, vref=1.176
     - ``idd_ua``
     -
     - 30.8136
     - 29.0428
     - 29.9504
     - 27.6982
     - 27.0691
     - 26.9072
   * - pump, vref=1.176
     - ``vmax_v``
     - at most 5.5
     - 5.10468
     - 5.07091
     - 5.12062
     - 5.08135
     - 5.03175
     - 5.05723
   * - pump, vref=1.176
     - ``well_forward_v``
     -
     - 0.200144
     - 0.210461
     - 0.206298
     - 0.209945
     - 0.175378
     - 0.18218
   * - pump, vref=1.176
     - ``well_forward_ramp_v``
     -
     - 0.402519
     - 0.34669
     - 0.334409
     - 0.420345
     - 0.437042
     - 0.391737
   * - pump, vref=1.176
     - ``low_decisions``
     -
     - 36
     - 81
     - 47
     - 57
     - 76
     - 82
   * - pump, vref=1.176
     - ``transfers``
     -
     - 36
     - 81
     - 47
     - 57
     - 76
     - 82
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
     - 0
     - 0
     - 0
     - 0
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
     - 4.241
     - 4.301
     - 4.514
     - 4.313
     - 4.4
     - 4.166
   * - pump, vref=1.176
     - ``dead_time_mean_ns``
     -
     - 4.29371
     - 4.47046
     - 4.57559
     - 4.42757
     - 4.53597
     - 4.25256
   * - pump, vref=1.224
     - ``vpump_v``
     -
     - 5.11604
     - 5.07783
     - 5.10269
     - 5.0894
     - 5.09544
     - 5.1025
   * - pump, vref=1.224
     - ``ripple_pct``
     -
     - 1.29304
     - 1.56197
     - 1.14367
     - 1.14346
     - 1.27774
     - 1.84368
   * - pump, vref=1.224
     - ``vpump_low_v``
     - at least 4.80 *
     - 5.06978
     - 5.01162
     - 5.05742
     - 5.04462
     - 5.04429
     - 5.02343
   * - pump, vref=1.224
     - ``vpump_high_v``
     - at most 5.25 *
     - 5.13593
     - 5.09093
     - 5.11577
     - 5.10281
     - 5.1094
     - 5.1175
   * - pump, vref=1.224
     - ``settle_us``
     -
     - 1.8277
     - 4.32891
     - 2.42879
     - 2.87884
     - 4.12786
     - 4.37919
   * - pump, vref=1.224
     - ``idd_ua``
     -
     - 30.7018
     - 37.1141
     - 30.3718
     - 29.5632
     - 27.1911
     - 33.6332
   * - pump, vref=1.224
     - ``vmax_v``
     - at most 5.5
     - 5.31408
     - 5.24773
     - 5.31639
     - 5.26818
     - 5.21753
     - 5.23924
   * - pump, vref=1.224
     - ``well_forward_v``
     -
     - 0.202548
     - 0.208799
     - 0.209304
     - 0.209008
     - 0.176387
     - 0.183252
   * - pump, vref=1.224
     - ``well_forward_ramp_v``
     -
     - 0.402518
     - 0.34669
     - 0.334408
     - 0.420345
     - 0.437042
     - 0.391737
   * - pump, vref=1.224
     - ``low_decisions``
     -
     - 41
     - 98
     - 55
     - 66
     - 92
     - 97
   * - pump, vref=1.224
     - ``transfers``
     -
     - 41
     - 98
     - 55
     - 66
     - 92
     - 97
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
     - 0
     - -7.10543E-15
     - 0
     - 0
     - 1.42109E-14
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
     - 4.232
     - 4.298
     - 4.472
     - 4.278
     - 4.409
     - 4.128
   * - pump, vref=1.224
     - ``dead_time_mean_ns``
     -
     - 4.29465
     - 4.4569
     - 4.58031
     - 4.42577
     - 4.52313
     - 4.28579

The pump log also prints the measures behind these figures (``vdd_final``, ``vpump_final``,
``vpump_pp``, ``vpump_low``, ``vpump_high``, ``enter_time``, ``idd_avg``, ``vmax``,
``well_forward`` and ``well_forward_ramp``), which repeat the table in other units, and the
search measures that the bench's ``may_fail`` lists (``exit_time``, ``decision_time``,
``fall_time``, ``rise_time``).

Misses and failures
-------------------

Every one of the 30 runs exited with status 0, and no gating row was missed at any crossing. The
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
  without mismatch.
* ``pump.vpump_high_v`` is highest at ss_cold_3v6 with VREF 1.224 V, 5.136 V against 5.25 V
  (114 mV), without mismatch.
* The pump's ripple reaches 1.84 % at fs_cold with VREF 1.224 V, the most of any run, against the
  whole circuit's 2 % row.

Netlists used
-------------

Every run of the set used the same netlists. A first run with the drawn cells' schematics kept
trim code 7, the end of the range, at every crossing, because the port side is sized for the
capacitance that the drawn cells add at each port. The set therefore runs on the extracted core, as
sign-off does.
