Corner crossings
================

The sign-off corners pair slow transistors with the low supply and fast ones with the high
supply, and move the resistors and capacitors with the transistors. The crossings combine the
specification's ranges the other way round (slow and cold at 3.6 V, fast and hot at 3.0 V,
passives against transistors), and we run each block's shortest bench there once, outside CI, to
see whether any block depends on the usual pairing. The figures below are from the schematic,
from a run on 2026-12-24.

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

   signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 --schematic -j 1 \
       --out build/crossings/CROSSING_TAG [--at vref=1.176 | --at vref=1.224]

where TAG is the bench name, or ``pump_vref1176`` and ``pump_vref1224`` for the pump. The script
keeps at most two ngspice processes busy. The compression bench starts two of its own, so it runs
alone. Consoles go to ``build/crossings/logs/``, and ``build/crossings/status.txt`` lists every
command as run with its exit status and time. The whole set took 1010 s of wall time on a shared
machine, and every run exited with status 0.

Results
-------

The Bench column and the column's crossing give the command that made each figure. Limits are
the specification's rows. Those marked * are the regulation window rows, which hold with eight
mismatch samples. ``--samples 0`` leaves such rows out, so signoff judged no pump row here and
those figures are read against the limits without mismatch. A figure without a limit is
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
     - 6
     - 7
     - 5
     - 7
     - 5
   * - rf
     - ``trim_rx_code``
     -
     - 6
     - 6
     - 7
     - 5
     - 7
     - 5
   * - rf
     - ``il_tx_db``
     - at most 1.8
     - 1.3672
     - 1.3518
     - 1.408
     - 1.3196
     - 1.2708
     - 1.2772
   * - rf
     - ``il_rx_db``
     - at most 1.8
     - 1.3672
     - 1.3518
     - 1.408
     - 1.3196
     - 1.2708
     - 1.2772
   * - rf
     - ``iso_db``
     - at least 20 (25 stretch)
     - 24.919
     - 22.294
     - 23.915
     - 22.985
     - 25.003
     - 24.629
   * - rf
     - ``rl_ant_tx_db``
     - at least 10
     - 16.332
     - 24.936
     - 16.746
     - 25.913
     - 22.966
     - 21.916
   * - rf
     - ``rl_ant_rx_db``
     - at least 10
     - 16.332
     - 24.936
     - 16.746
     - 25.913
     - 22.966
     - 21.916
   * - rf
     - ``il_tx_untrimmed_db``
     -
     - 1.3779
     - 1.3548
     - 1.4237
     - 1.3207
     - 1.2817
     - 1.2792
   * - rf
     - ``il_rx_untrimmed_db``
     -
     - 1.3779
     - 1.3548
     - 1.4237
     - 1.3207
     - 1.2817
     - 1.2792
   * - rf
     - ``iso_untrimmed_db``
     -
     - 24.888
     - 22.264
     - 23.865
     - 22.97
     - 24.952
     - 24.612
   * - rf
     - ``rl_ant_tx_untrimmed_db``
     -
     - 15.075
     - 28.305
     - 14.758
     - 27.536
     - 20.091
     - 21.051
   * - rf
     - ``rl_ant_rx_untrimmed_db``
     -
     - 15.075
     - 28.305
     - 14.758
     - 27.536
     - 20.091
     - 21.051
   * - compression
     - ``trim_tx_code``
     -
     - 6
     - 6
     - 7
     - 4
     - 7
     - 5
   * - compression
     - ``drop_db``
     - at most 1.0
     - 0.0065868
     - 0.0085628
     - 0.0077127
     - 0.0077668
     - 0.0057041
     - 0.0062545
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
     - 5.4159
     - 4.9303
     - 5.148
     - 5.027
     - 4.8927
     - 4.9072
   * - compression
     - ``vmax_525_v``
     -
     - 5.4165
     - 5.3762
     - 5.3529
     - 5.3654
     - 5.3404
     - 5.3574
   * - compression
     - ``vmax_v``
     - at most 5.5
     - 5.4165
     - 5.3762
     - 5.3529
     - 5.3654
     - 5.3404
     - 5.3574
   * - compression
     - ``poly_substrate_v``
     -
     - 6.7951
     - 6.625
     - 6.6463
     - 6.5802
     - 6.6367
     - 6.5858
   * - switch_op
     - ``ron_ohm``
     -
     - 3.6911
     - 4.9759
     - 4.2493
     - 4.5037
     - 3.5172
     - 3.6901
   * - pump, vref=1.176
     - ``vpump_v``
     -
     - 4.9149
     - 4.8767
     - 4.9003
     - 4.89
     - 4.8937
     - 4.9059
   * - pump, vref=1.176
     - ``vpump_low_v``
     - at least 4.80 *
     - 4.8739
     - 4.8388
     - 4.8611
     - 4.8509
     - 4.8562
     - 4.8637
   * - pump, vref=1.176
     - ``vpump_high_v``
     - at most 5.25 *
     - 4.9328
     - 4.8907
     - 4.9184
     - 4.9046
     - 4.9087
     - 4.9213
   * - pump, vref=1.176
     - ``ripple_pct``
     -
     - 1.199
     - 1.0652
     - 1.1704
     - 1.0989
     - 1.0732
     - 1.1756
   * - pump, vref=1.176
     - ``settle_us``
     -
     - 1.5273
     - 3.4783
     - 2.0278
     - 2.4281
     - 3.3273
     - 3.6276
   * - pump, vref=1.176
     - ``idd_ua``
     -
     - 22.393
     - 25.248
     - 23.711
     - 23.284
     - 21.009
     - 19.804
   * - pump, vref=1.176
     - ``vmax_v``
     -
     - 5.0871
     - 5.0573
     - 5.0861
     - 5.0771
     - 5.0472
     - 5.0442
   * - pump, vref=1.176
     - ``well_forward_v``
     -
     - 0.19463
     - 0.19981
     - 0.19909
     - 0.19963
     - 0.17066
     - 0.17178
   * - pump, vref=1.176
     - ``well_forward_ramp_v``
     -
     - 0.40282
     - 0.34664
     - 0.33619
     - 0.41983
     - 0.44033
     - 0.39757
   * - pump, vref=1.176
     - ``low_decisions``
     -
     - 36
     - 82
     - 47
     - 58
     - 77
     - 83
   * - pump, vref=1.176
     - ``transfers``
     -
     - 36
     - 82
     - 47
     - 58
     - 77
     - 83
   * - pump, vref=1.176
     - ``decisions_without_one_transfer``
     -
     - 0
     - 0
     - 0
     - not printed
     - 0
     - 0
   * - pump, vref=1.176
     - ``transfers_not_asked``
     -
     - 0
     - 0
     - 0
     - not printed
     - 0
     - 0
   * - pump, vref=1.176
     - ``transfers_per_low``
     -
     - 1
     - 1
     - 1
     - not printed
     - 1
     - 1
   * - pump, vref=1.176
     - ``dead_time_min_ns``
     -
     - 2.733
     - 3.105
     - 2.763
     - 3.218
     - 2.435
     - 2.384
   * - pump, vref=1.176
     - ``dead_time_mean_ns``
     -
     - 2.8148
     - 3.4225
     - 3.055
     - 3.3701
     - 2.9848
     - 2.7813
   * - pump, vref=1.224
     - ``vpump_v``
     -
     - 5.1129
     - 5.0732
     - 5.0993
     - 5.0846
     - 5.0933
     - 5.1011
   * - pump, vref=1.224
     - ``vpump_low_v``
     - at least 4.80 *
     - 5.0682
     - 5.0193
     - 5.0579
     - 5.0464
     - 5.0554
     - 5.0351
   * - pump, vref=1.224
     - ``vpump_high_v``
     - at most 5.25 *
     - 5.1364
     - 5.0872
     - 5.1146
     - 5.0971
     - 5.1091
     - 5.1163
   * - pump, vref=1.224
     - ``ripple_pct``
     -
     - 1.3349
     - 1.3378
     - 1.1108
     - 0.99728
     - 1.0555
     - 1.5912
   * - pump, vref=1.224
     - ``settle_us``
     -
     - 1.7783
     - 4.2778
     - 2.4261
     - 2.8283
     - 4.0762
     - 4.3274
   * - pump, vref=1.224
     - ``idd_ua``
     -
     - 23.999
     - 30.337
     - 23.972
     - 23.317
     - 20.994
     - 24.723
   * - pump, vref=1.224
     - ``vmax_v``
     -
     - 5.3117
     - 5.2447
     - 5.2823
     - 5.2673
     - 5.2396
     - 5.242
   * - pump, vref=1.224
     - ``well_forward_v``
     -
     - 0.19291
     - 0.19864
     - 0.19996
     - 0.1991
     - 0.17234
     - 0.17091
   * - pump, vref=1.224
     - ``well_forward_ramp_v``
     -
     - 0.40282
     - 0.34664
     - 0.33619
     - 0.41983
     - 0.44033
     - 0.39757
   * - pump, vref=1.224
     - ``low_decisions``
     -
     - 42
     - 99
     - 56
     - 67
     - 93
     - 98
   * - pump, vref=1.224
     - ``transfers``
     -
     - 42
     - 99
     - 56
     - 67
     - 93
     - 98
   * - pump, vref=1.224
     - ``decisions_without_one_transfer``
     -
     - 0
     - 0
     - not printed
     - 0
     - not printed
     - 98
   * - pump, vref=1.224
     - ``transfers_not_asked``
     -
     - 0
     - 0
     - not printed
     - 0
     - not printed
     - 1.4211e-14
   * - pump, vref=1.224
     - ``transfers_per_low``
     -
     - 1
     - 1
     - not printed
     - 1
     - not printed
     - 1
   * - pump, vref=1.224
     - ``dead_time_min_ns``
     -
     - 2.639
     - 3.071
     - 2.609
     - 3.085
     - 2.384
     - 2.385
   * - pump, vref=1.224
     - ``dead_time_mean_ns``
     -
     - 2.7975
     - 3.4245
     - 2.9918
     - 3.3319
     - 2.9815
     - 2.7701

The pump log also prints the measures behind these figures (``vdd_final``, ``vpump_final``,
``vpump_pp``, ``vpump_low``, ``vpump_high``, ``enter_time``, ``idd_avg``, ``vmax``,
``well_forward`` and ``well_forward_ramp``), which repeat the table in other units, and the
search measures that the bench's ``may_fail`` lists (``exit_time``, ``decision_time``,
``fall_time``, ``rise_time``).

Misses and failures
-------------------

No bench failed to run, and no gating row was missed at any crossing. The lines below are the
misses of the stretch row and the figures that a bench did not print.

* Isolation stretch (at least 25 dB, gates nothing) was missed at five crossings: ff_hot_3v0 by
  2.71 dB (22.29 dB), ss_passives_low by 2.01 dB (22.99 dB), ff_passives_high by 1.08 dB
  (23.92 dB), fs_cold by 0.37 dB (24.63 dB) and ss_cold_3v6 by 0.08 dB (24.92 dB). sf_cold met
  it with 25.003 dB. The rf log gives the worst figure over the band and names no device.
* The pump bench did not print ``decisions_without_one_transfer``, ``transfers_not_asked`` and
  ``transfers_per_low`` at ss_passives_low with VREF 1.176 V, ff_passives_high with 1.224 V and
  sf_cold with 1.224 V. The deck prints them only when its decision loop counts as many decisions
  as ``low_decisions``. In all three runs ``transfers`` equalled ``low_decisions`` (58, 56 and
  93).
* At fs_cold with VREF 1.224 V, ``decisions_without_one_transfer`` read 98, which is every
  decision, while ``transfers`` equalled ``low_decisions`` (98) and ``transfers_not_asked`` read
  1.4e-14. A count that is a rounding error away from a whole number gives exactly this, so the
  bench's counting, not the pump, looks to be at fault. The same counting probably hides the
  three figures in the line above.

Closest margins
---------------

These rows were met, but with little room.

* ``compression.vmax_v`` at ss_cold_3v6 is 5.417 V against 5.5 V (0.08 V of margin), between
  xcore.xswt.g and xcore.st, the inner gate and the source island of the TX shunt switch, with
  VPUMP at 5.25 V. The run at 4.80 V gives 5.416 V on the same pair. At the other crossings the
  worst pair at 18 dBm is xcore.dr to xcore.xswr.g (the RX shunt switch's drain island to its
  inner gate), except at fs_cold, where it is xcore.xtrimt.xu2d.g to xcore.pt2 (a unit gate of
  bit 2 in the TX trim bank to that bit's p-well).
* ``pump.vpump_low_v`` at ff_hot_3v0 with VREF 1.176 V is 4.839 V against 4.80 V (39 mV), without
  mismatch.
* ``pump.vpump_high_v`` is highest at ss_cold_3v6 with VREF 1.224 V, 5.136 V against 5.25 V
  (114 mV), without mismatch.

Netlists used
-------------

The schematics changed while the set ran. shunt_switch and trim_bank received new drain and
source areas and perimeters for their switch devices, clock_driver received plate-loaded delay
stages, and the pump testbench added the delay nodes to its forward-bias figure. Every run copies
the netlists when it starts, so the columns do not all share one netlist:

* compression at ss_cold_3v6, ff_hot_3v0, ff_passives_high and ss_passives_low used the earlier
  shunt_switch and trim_bank.
* compression at sf_cold and fs_cold, and rf at ss_cold_3v6, used the new shunt_switch and the
  earlier trim_bank.
* rf at the other five crossings used both new cells, and switch_op used the new shunt_switch
  at every crossing.
* Every pump run used the earlier clock_driver and the earlier pump testbench.

Running ``crossings/run.sh`` again once the schematics stand still puts every column on one
netlist.
