Corner crossings
================

The sign-off corners pair slow transistors with the low supply and fast ones with the high
supply, and move the resistors and capacitors with the transistors. The crossings combine the
specification's ranges the other way round (slow and cold at 3.6 V, fast and hot at 3.0 V,
passives against transistors), and we run each block's shortest bench there once, outside CI, to
see whether any block depends on the usual pairing. The figures below are from a run of
``make crossings`` on 2026-12-24. The drawn core (shunt_switch and trim_bank) is simulated as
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
keeps at most two ngspice processes busy. The compression bench starts two of its own, so it runs
alone. Consoles go to ``build/crossings/logs/``, and ``build/crossings/status.txt`` lists every
command as run with its exit status and time. ``crossings/table.py`` writes the table below from
those logs. The set took 3182 s of wall time on a machine shared with a sign-off run.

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
     - 6
     - 3
     - 6
     - 3
     - 5
     - 3
   * - rf
     - ``trim_rx_code``
     -
     - 6
     - 3
     - 6
     - 3
     - 5
     - 3
   * - rf
     - ``il_tx_db``
     - at most 1.8
     - 1.36347
     - 1.33468
     - 1.40452
     - 1.30447
     - 1.25946
     - 1.2677
   * - rf
     - ``il_rx_db``
     - at most 1.8
     - 1.36347
     - 1.33468
     - 1.40452
     - 1.30447
     - 1.25946
     - 1.2677
   * - rf
     - ``iso_db``
     - at least 20 (25 stretch)
     - 24.8689
     - 22.2006
     - 23.851
     - 22.9016
     - 24.9192
     - 24.5397
   * - rf
     - ``rl_ant_tx_db``
     - at least 10
     - 15.9287
     - 29.1415
     - 15.7558
     - 28.8546
     - 21.0557
     - 20.1517
   * - rf
     - ``rl_ant_rx_db``
     - at least 10
     - 15.9287
     - 29.1415
     - 15.7558
     - 28.8546
     - 21.0557
     - 20.1517
   * - rf
     - ``il_tx_untrimmed_db``
     -
     - 1.37043
     - 1.33573
     - 1.41126
     - 1.30599
     - 1.26123
     - 1.26703
   * - rf
     - ``il_rx_untrimmed_db``
     -
     - 1.37043
     - 1.33573
     - 1.41126
     - 1.30599
     - 1.26123
     - 1.26703
   * - rf
     - ``iso_untrimmed_db``
     -
     - 24.8371
     - 22.2166
     - 23.8185
     - 22.9179
     - 24.9029
     - 24.5563
   * - rf
     - ``rl_ant_tx_untrimmed_db``
     -
     - 14.8283
     - 27.3714
     - 14.6601
     - 27.1741
     - 20.2624
     - 20.89
   * - rf
     - ``rl_ant_rx_untrimmed_db``
     -
     - 14.8283
     - 27.3714
     - 14.6601
     - 27.1741
     - 20.2624
     - 20.89
   * - compression
     - ``trim_tx_code``
     -
     - 6
     - 3
     - 6
     - 3
     - 5
     - 3
   * - compression
     - ``drop_db``
     - at most 1.0
     - 0.00674149
     - 0.00931732
     - 0.0077203
     - 0.00849015
     - 0.00579174
     - 0.00658609
   * - compression
     - ``p1db_dbm``
     - at least 23 (stretch)
     - 24
     - 24
     - 24
     - 24
     - 24
     - 24
   * - compression
     - ``vmax_480_v``
     -
     - 5.3719
     - 4.93069
     - 5.09279
     - 5.05059
     - 4.89322
     - 4.9047
   * - compression
     - ``vmax_525_v``
     -
     - 5.37251
     - 5.37651
     - 5.3534
     - 5.36571
     - 5.34092
     - 5.35483
   * - compression
     - ``vmax_v``
     - at most 5.5
     - 5.37251
     - 5.37651
     - 5.3534
     - 5.36571
     - 5.34092
     - 5.35483
   * - compression
     - ``poly_substrate_v``
     -
     - 6.79484
     - 6.48724
     - 6.53743
     - 6.5667
     - 6.5175
     - 6.49218
   * - switch_op
     - ``ron_ohm``
     -
     - 3.69209
     - 4.97439
     - 4.24811
     - 4.50496
     - 3.51524
     - 3.69229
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
kept trim codes lie between 3 and 6, inside the range. The only miss is the isolation stretch row
(at least 25 dB, gates nothing), at every crossing: 22.20 dB at ff_hot_3v0, 22.90 dB at
ss_passives_low, 23.85 dB at ff_passives_high, 24.54 dB at fs_cold, 24.87 dB at ss_cold_3v6 and
24.92 dB at sf_cold. The rf log gives the worst figure over the band and names no device.

Closest margins
---------------

* ``compression.vmax_v`` is highest at ff_hot_3v0, 5.377 V against 5.5 V, on the RX switch's
  drain island to its inner gate (VPUMP plus the on switch's drain swing), as at most crossings.
  At ss_cold_3v6 the worst pair is the TX switch's source island to its inner gate (5.373 V), and
  at fs_cold a gate of trim bit 0 to its p-well (5.355 V).
* ``pump.vpump_low_v`` at ff_hot_3v0 with VREF 1.176 V is 4.838 V against 4.80 V (38 mV),
  without mismatch.
* ``pump.vpump_high_v`` is highest at ss_cold_3v6 with VREF 1.224 V, 5.136 V against 5.25 V
  (114 mV), without mismatch.
* The pump's ripple reaches 1.84 % at fs_cold with VREF 1.224 V, the most of any run, against the
  whole circuit's 2 % row.

Netlists used
-------------

Every run of the set used the same netlists. A first run with the drawn cells' schematics kept
trim code 7, the end of the range, at every crossing, because C2 is sized for the capacitance
that the drawn cells add at each port. The set therefore runs on the extracted core, as
sign-off does.
