Pump sweep
==========

The pump bench runs the charge pump, its clock driver, the comparator and the discharge path with
the whole circuit's load on VPUMP. It lets the loop regulate, steps VDD 0.3 V away from its level and back,
and reads the level, the ripple, the settling time, the supply current, the largest terminal pair,
the forward bias of the well junctions and the transfer counts. Sign-off runs it at four corners,
each with VREF at 1.176 and 1.224 V, the ends of the reference's range, and at 0 V for row
missing_reference_hold. The level depends on the
comparator and the divider, and the ripple and the step response depend on how much charge one
transfer moves, so the worst case need not sit at a sign-off corner. We therefore run the bench
at every corner of the RF sweep, outside CI, and record the figures here.

Corners
-------

The corners are the 80 of ``sweep/sweep.toml``, every combination of the ends of the process,
supply, temperature, resistor and capacitor ranges, named as in the RF sweep (section Corners).
For example, ss_3v0_m40_rhigh_chigh is ss at 3.0 V and -40 C with high resistors and high
capacitors, which is sign-off's ss_cold. Each corner runs once at each VREF value. The VREF
values are read from the ``at`` key of the specification's rows on the pump bench (0, 1.176 and
1.224 V, 240 runs), so the sweep follows those rows if they change; ``PUMP_SWEEP_VREFS`` narrows
them, and the results then name the values left out. Each limit is held only at the VREF values
of its rows.

Running the sweep
-----------------

``make pump-sweep`` runs ``sweep/run.sh pump``, the script that also runs the RF sweep. It checks
that ``sweep/sweep.toml`` is what its generator writes and then makes one call for all the
corners::

   signoff sim sweep/sweep.toml pump --corner CORNER,CORNER,... --samples 0 -j 6 \
       --out build/pump_sweep/pump --at vref=0,1.176,1.224

The charge pump and the comparator are simulated from their extractions and every other block
from its schematic, as in sign-off. Each run is one ngspice process on one thread, and ``-j`` comes from
``PUMP_SWEEP_JOBS`` (6 unless set). ``PUMP_SWEEP_CORNERS`` narrows the run to a few corners for a
trial, with commas between them, and ``PUMP_SWEEP_VREFS`` the VREF values::

   make pump-sweep PUMP_SWEEP_JOBS=2 PUMP_SWEEP_CORNERS=tt_3v0_m40_rlow_clow,ss_3v0_m40_rhigh_chigh
   make pump-sweep PUMP_SWEEP_JOBS=8 PUMP_SWEEP_VREFS=1.176,1.224

The console goes to ``build/pump_sweep/console.log`` and each run's log to
``build/pump_sweep/pump/spec/pump/CORNER_vref_VREF/run.log``. ``sweep/pump_table.py`` then reads
those logs and rewrites the results below. A run that failed keeps its line, with the reason in
the last column, and so does a run whose log lacks a figure or whose charge pump was not
simulated from its extraction. The target exits non-zero if signoff or any run failed. A figure
that misses its limit is marked in the tables and does not fail the target.

One run takes 110 to 230 s of CPU with the discharge path, the extracted comparator and Gear
integration, nearly all of it in ngspice (the runs at VREF 0 V the shortest), so the 240 runs are
about 12 hours of CPU and about 1.5 hours of wall time with eight jobs.

Limits
------

The figures are held to the limits of the specification's rows on the pump bench:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Rows
   * - ``vpump_low_v``, ``vpump_high_v``
     - 4.80 to 5.25 V
     - regulation_window_low, regulation_window_high
   * - ``step_low_v``, ``step_high_v``
     - 4.80 to 5.25 V
     - supply_step_low, supply_step_high
   * - ``ripple_pct``
     - at most 2 %
     - regulation_stability_mismatch
   * - ``vpump_over_vdd_v``, at VREF 0 V only
     - at least -0.3 V
     - missing_reference_hold

The ripple row of the whole circuit, regulation_stability, is taken on the start-up bench, and
the pump bench's ripple is held to the same 2 %. The other figures are recorded without a limit.
``vmax_v`` and ``well_forward_v`` are judged by sign-off on the whole circuit's benches, and
``transfers_per_low`` should be close to 1, with ``decisions_without_one_transfer`` and
``transfers_not_asked`` at 0. A run without a low decision (VREF at 0 V) makes no transfer and
prints no ``transfers_per_low`` or dead time; the tables say "no transfer" there. The last column of the regulation table names every figure of the
line that misses its limit, for example "missed: ripple_pct over 2".

.. The results below are written by sweep/pump_table.py from build/pump_sweep, not by hand.

Results
-------

The figures below come from ``make pump-sweep PUMP_SWEEP_JOBS=8 PUMP_SWEEP_VREFS=1.176,1.224`` on 2026-12-25, which ran ``signoff sim sweep/sweep.toml pump --corner EVERY --samples 0 -j 8 --out build/pump_sweep/pump --at vref=1.176,1.224`` once and then ``sweep/pump_table.py``. The run covered all 80 corners of ``sweep/sweep.toml`` (EVERY in the command stands for their names in order, with commas between them). Each corner ran at VREF 1.176 and 1.224 V. It took 3131 s of wall time and 24849 s of CPU on AMD EPYC, 8 logical CPUs, and signoff exited with status 0. Of its 160 runs, 0 failed and 0 missed a limit.

The rows also hold the pump bench at VREF 0.0 V, which this run left out.

.. csv-table:: Worst figure of each judged column and range of the others, over the runs that ran
   :header: "Figure", "Limit", "Worst or range", "Corner and VREF"
   :widths: 24 22 16 38

   vpump_v,not judged,4.869 to 5.139,
   vpump_low_v,at least 4.8 V at VREF 1.176 and 1.224 V,4.834,sf_3v0_p85_rlow_clow at 1.176 V
   vpump_high_v,at most 5.25 V at VREF 1.176 and 1.224 V,5.168,fs_3v6_m40_rhigh_chigh at 1.224 V
   ripple_pct,at most 2 % at VREF 1.176 and 1.224 V,1.836,fs_3v6_m40_rhigh_chigh at 1.176 V
   step_low_v,at least 4.8 V at VREF 1.176 and 1.224 V,4.815,sf_3v0_p85_rlow_chigh at 1.176 V
   step_high_v,at most 5.25 V at VREF 1.176 and 1.224 V,5.225,fs_3v0_m40_rhigh_chigh at 1.224 V
   settle_us,not judged,1.703 to 3.58,
   idd_ua,not judged,41.31 to 57.5,
   vpump_over_vdd_v,at least -0.3 V at VREF 0.0 V,not measured,
   vmax_v,not judged,5.175 to 5.437,
   well_forward_v,not judged,0.2203 to 0.3651,
   well_forward_ramp_v,not judged,0.1416 to 0.2335,
   low_decisions,not judged,37 to 101,
   transfers,not judged,37 to 101,
   decisions_without_one_transfer,not judged,0 to 0,
   transfers_not_asked,not judged,-1.421e-14 to 1.421e-14,
   transfers_per_low,not judged,1 to 1,
   dead_time_min_ns,not judged,1.886 to 4.487,
   dead_time_mean_ns,not judged,2.159 to 5.3,

.. csv-table:: Regulation at every corner and VREF
   :header: "Corner", "VREF", "vpump_v", "vpump_low_v", "vpump_high_v", "ripple_pct", "step_low_v", "step_high_v", "settle_us", "idd_ua", "Against the limits"
   :widths: 18 5 7 7 7 7 7 7 7 7 21

   limit,,not judged,at least 4.8 V at VREF 1.176 and 1.224 V,at most 5.25 V at VREF 1.176 and 1.224 V,at most 2 % at VREF 1.176 and 1.224 V,at least 4.8 V at VREF 1.176 and 1.224 V,at most 5.25 V at VREF 1.176 and 1.224 V,not judged,not judged,
   tt_3v0_m40_rlow_clow,1.176,4.8951,4.8557,4.91479,1.20722,4.8397,4.90962,2.82924,45.7258,met
   tt_3v0_m40_rlow_clow,1.224,5.09288,5.05414,5.11022,1.10108,5.0336,5.11007,3.3799,48.4244,met
   tt_3v0_m40_rlow_chigh,1.176,4.90344,4.86057,4.92394,1.29241,4.83295,4.95644,2.63047,47.2756,met
   tt_3v0_m40_rlow_chigh,1.224,5.10312,5.05457,5.12168,1.315,5.0295,5.13298,3.13083,52.8031,met
   tt_3v0_m40_rhigh_clow,1.176,4.91175,4.87284,4.93514,1.26842,4.843,4.96633,2.78056,42.1426,met
   tt_3v0_m40_rhigh_clow,1.224,5.11158,5.06904,5.13847,1.35816,5.03847,5.15311,3.3795,44.402,met
   tt_3v0_m40_rhigh_chigh,1.176,4.92825,4.88046,4.95269,1.46556,4.83968,5.01474,2.63109,43.0075,met
   tt_3v0_m40_rhigh_chigh,1.224,5.12888,5.07972,5.15624,1.49194,5.03563,5.21083,3.18025,47.218,met
   tt_3v0_p85_rlow_clow,1.176,4.8781,4.83975,4.8994,1.22291,4.82343,4.89271,2.63247,49.8155,met
   tt_3v0_p85_rlow_clow,1.224,5.07648,5.03731,5.09941,1.22335,5.01777,5.08502,3.2314,52.1143,met
   tt_3v0_p85_rlow_chigh,1.176,4.88771,4.84603,4.90831,1.27418,4.81829,4.91976,2.48339,51.036,met
   tt_3v0_p85_rlow_chigh,1.224,5.08605,5.04075,5.11235,1.40775,5.01328,5.12057,2.98363,55.4551,met
   tt_3v0_p85_rhigh_clow,1.176,4.89401,4.85643,4.91268,1.14953,4.82693,4.95885,2.63209,44.7265,met
   tt_3v0_p85_rhigh_clow,1.224,5.09402,5.05486,5.12018,1.28229,5.0222,5.14066,3.1827,48.4014,met
   tt_3v0_p85_rhigh_chigh,1.176,4.91169,4.8649,4.93843,1.49702,4.82405,5.00671,2.48431,46.5205,met
   tt_3v0_p85_rhigh_chigh,1.224,5.11283,5.06381,5.14044,1.49862,5.01971,5.19995,3.03252,51.1962,met
   tt_3v6_m40_rlow_clow,1.176,4.90724,4.86289,4.93349,1.43869,4.84646,4.924,1.87291,49.2123,met
   tt_3v6_m40_rlow_clow,1.224,5.10171,5.06006,5.12494,1.27175,5.03901,5.10781,2.06067,48.9463,met
   tt_3v6_m40_rlow_chigh,1.176,4.91323,4.86286,4.94101,1.59059,4.83844,4.9391,2.30053,50.1717,met
   tt_3v6_m40_rlow_chigh,1.224,5.10758,5.05718,5.13452,1.51414,5.03847,5.13608,2.30343,52.3283,met
   tt_3v6_m40_rhigh_clow,1.176,4.91466,4.87189,4.94303,1.4475,4.85454,4.94564,2.2965,44.483,met
   tt_3v6_m40_rhigh_clow,1.224,5.11454,5.07434,5.1413,1.3092,5.04903,5.13521,2.19723,44.2319,met
   tt_3v6_m40_rhigh_chigh,1.176,4.9317,4.8815,4.96242,1.64091,4.85578,4.99647,2.55362,46.6929,met
   tt_3v6_m40_rhigh_chigh,1.224,5.12744,5.07715,5.16137,1.64267,5.04735,5.2057,2.44715,46.6841,met
   tt_3v6_p85_rlow_clow,1.176,4.89324,4.85068,4.9195,1.4064,4.83062,4.90849,1.74076,52.8962,met
   tt_3v6_p85_rlow_clow,1.224,5.08888,5.04806,5.11118,1.24027,5.02529,5.10839,1.95603,54.7753,met
   tt_3v6_p85_rlow_chigh,1.176,4.89832,4.84994,4.93133,1.66152,4.82821,4.94994,2.1574,53.919,met
   tt_3v6_p85_rlow_chigh,1.224,5.09156,5.04556,5.11719,1.407,5.02431,5.10627,2.37818,56.2833,met
   tt_3v6_p85_rhigh_clow,1.176,4.90709,4.86433,4.9341,1.42172,4.83897,4.95302,2.10171,47.7544,met
   tt_3v6_p85_rhigh_clow,1.224,5.09753,5.05566,5.12155,1.29246,5.03453,5.1414,2.31187,49.8712,met
   tt_3v6_p85_rhigh_chigh,1.176,4.91729,4.86731,4.94741,1.62898,4.84238,5.00265,2.67126,50.2396,met
   tt_3v6_p85_rhigh_chigh,1.224,5.11622,5.0635,5.14589,1.61034,5.03951,5.17983,2.54976,50.2119,met
   ss_3v0_m40_rlow_clow,1.176,4.89947,4.86189,4.91746,1.13432,4.84155,4.91164,2.8814,46.0773,met
   ss_3v0_m40_rlow_clow,1.224,5.09613,5.05743,5.1177,1.18283,5.03634,5.10315,3.48044,47.4148,met
   ss_3v0_m40_rlow_chigh,1.176,4.90719,4.86285,4.93078,1.38435,4.83277,4.9625,2.68282,46.4826,met
   ss_3v0_m40_rlow_chigh,1.224,5.1057,5.06199,5.13137,1.35895,5.02909,5.14253,3.23111,52.0991,met
   ss_3v0_m40_rhigh_clow,1.176,4.9161,4.87796,4.94064,1.27506,4.84729,4.97138,2.88095,41.3676,met
   ss_3v0_m40_rhigh_clow,1.224,5.11556,5.07672,5.13794,1.19679,5.03979,5.1604,3.48005,44.6978,met
   ss_3v0_m40_rhigh_chigh,1.176,4.93176,4.88385,4.95822,1.50797,4.84258,5.01978,2.68356,42.2265,met
   ss_3v0_m40_rhigh_chigh,1.224,5.13366,5.0847,5.16287,1.52257,5.03536,5.21666,3.23195,46.4445,met
   ss_3v0_p85_rlow_clow,1.176,4.8804,4.84151,4.90223,1.2441,4.82503,4.89774,2.68425,48.6059,met
   ss_3v0_p85_rlow_clow,1.224,5.07859,5.04026,5.09899,1.15641,5.01899,5.09052,3.28296,51.1281,met
   ss_3v0_p85_rlow_chigh,1.176,4.88932,4.8443,4.91115,1.36722,4.81814,4.93291,2.53452,51.5816,met
   ss_3v0_p85_rlow_chigh,1.224,5.08778,5.04183,5.10863,1.31303,5.01502,5.11337,3.03474,54.3595,met
   ss_3v0_p85_rhigh_clow,1.176,4.89685,4.85843,4.91836,1.22379,4.82964,4.94668,2.68383,43.6059,met
   ss_3v0_p85_rhigh_clow,1.224,5.09726,5.056,5.123,1.3145,5.02491,5.13311,3.28255,47.2636,met
   ss_3v0_p85_rhigh_chigh,1.176,4.91403,4.86576,4.942,1.55136,4.82474,4.99401,2.53556,45.4564,met
   ss_3v0_p85_rhigh_chigh,1.224,5.11391,5.06761,5.14081,1.43156,5.02063,5.19323,3.08399,48.551,met
   ss_3v6_m40_rlow_clow,1.176,4.90989,4.86787,4.93408,1.34855,4.8459,4.92558,1.94063,48.1442,met
   ss_3v6_m40_rlow_clow,1.224,5.09954,5.05669,5.12241,1.28885,5.0407,5.11662,1.97592,49.8574,met
   ss_3v6_m40_rlow_chigh,1.176,4.91325,4.86373,4.94253,1.60396,4.8462,4.95217,2.16988,51.2743,met
   ss_3v6_m40_rlow_chigh,1.224,5.10988,5.06112,5.13689,1.48279,5.03754,5.12213,2.17198,51.2849,met
   ss_3v6_m40_rhigh_clow,1.176,4.92218,4.87808,4.95097,1.48099,4.86346,4.95651,2.35688,43.2564,met
   ss_3v6_m40_rhigh_clow,1.224,5.11572,5.07304,5.1409,1.32653,5.05516,5.14628,2.28613,45.0482,met
   ss_3v6_m40_rhigh_chigh,1.176,4.93448,4.87839,4.96789,1.81374,4.85384,5.0116,2.67173,45.539,met
   ss_3v6_m40_rhigh_chigh,1.224,5.1311,5.08177,5.15958,1.51643,5.05146,5.19017,2.55523,45.6012,met
   ss_3v6_p85_rlow_clow,1.176,4.89828,4.85528,4.92358,1.39438,4.83298,4.91357,1.83405,49.637,met
   ss_3v6_p85_rlow_clow,1.224,5.09002,5.04969,5.11193,1.22294,5.02726,5.10046,1.8644,51.4718,met
   ss_3v6_p85_rlow_chigh,1.176,4.90138,4.85114,4.92791,1.56625,4.82803,4.93231,2.2706,52.5308,met
   ss_3v6_p85_rlow_chigh,1.224,5.09385,5.04323,5.12541,1.61326,5.02588,5.12786,2.27437,54.9794,met
   ss_3v6_p85_rhigh_clow,1.176,4.90816,4.86682,4.93636,1.41675,4.84178,4.93713,2.23926,46.4761,met
   ss_3v6_p85_rhigh_clow,1.224,5.10247,5.06297,5.12842,1.28263,5.03394,5.127,2.40469,46.5843,met
   ss_3v6_p85_rhigh_chigh,1.176,4.91955,4.87215,4.95168,1.6166,4.84318,4.98579,2.51142,49.0712,met
   ss_3v6_p85_rhigh_chigh,1.224,5.11527,5.06629,5.14793,1.596,5.04077,5.16558,2.71682,51.3393,met
   ff_3v0_m40_rlow_clow,1.176,4.89084,4.85323,4.90851,1.13037,4.83652,4.90518,2.7291,46.809,met
   ff_3v0_m40_rlow_clow,1.224,5.08984,5.05095,5.11198,1.19904,5.02846,5.09889,3.32838,49.6788,met
   ff_3v0_m40_rlow_chigh,1.176,4.90022,4.85662,4.91975,1.28845,4.82947,4.94583,2.57925,49.7325,met
   ff_3v0_m40_rlow_chigh,1.224,5.09975,5.05401,5.12099,1.31344,5.0253,5.14359,3.07968,52.4481,met
   ff_3v0_m40_rhigh_clow,1.176,4.90849,4.87136,4.93228,1.24098,4.8407,4.95575,2.72886,41.8774,met
   ff_3v0_m40_rhigh_clow,1.224,5.10775,5.06799,5.12908,1.19591,5.03521,5.14295,3.32807,45.5948,met
   ff_3v0_m40_rhigh_chigh,1.176,4.92541,4.88019,4.95124,1.44241,4.83745,5.00627,2.57993,43.8492,met
   ff_3v0_m40_rhigh_chigh,1.224,5.12667,5.07929,5.15449,1.46676,5.0352,5.20179,3.12882,46.767,met
   ff_3v0_p85_rlow_clow,1.176,4.87536,4.83925,4.89059,1.05311,4.8212,4.89046,2.58162,51.0957,met
   ff_3v0_p85_rlow_clow,1.224,5.07346,5.03549,5.09688,1.21014,5.01564,5.08465,3.18056,52.4137,met
   ff_3v0_p85_rlow_chigh,1.176,4.88486,4.84362,4.90251,1.20552,4.8185,4.93389,2.43209,53.9632,met
   ff_3v0_p85_rlow_chigh,1.224,5.08426,5.04459,5.10858,1.25873,5.01287,5.12706,2.93234,56.9513,met
   ff_3v0_p85_rhigh_clow,1.176,4.89234,4.85148,4.91638,1.3265,4.8247,4.94444,2.5814,45.9831,met
   ff_3v0_p85_rhigh_clow,1.224,5.09028,5.0537,5.11019,1.10973,5.02078,5.13074,3.13129,49.8572,met
   ff_3v0_p85_rhigh_chigh,1.176,4.90959,4.86208,4.9309,1.40175,4.82535,4.99642,2.92869,47.8069,met
   ff_3v0_p85_rhigh_chigh,1.224,5.10945,5.06489,5.13608,1.39328,5.02162,5.18853,2.98171,51.0189,met
   ff_3v6_m40_rlow_clow,1.176,4.90103,4.85815,4.92679,1.40055,4.84739,4.92192,1.98662,48.3317,met
   ff_3v6_m40_rlow_clow,1.224,5.09369,5.05224,5.11725,1.27625,5.03949,5.11759,2.01927,51.8407,met
   ff_3v6_m40_rlow_chigh,1.176,4.90944,4.86111,4.93815,1.5694,4.84306,4.96323,2.22064,51.1073,met
   ff_3v6_m40_rlow_chigh,1.224,5.10234,5.05355,5.12849,1.4686,5.03617,5.1169,2.21124,53.4324,met
   ff_3v6_m40_rhigh_clow,1.176,4.9173,4.87316,4.94421,1.445,4.8536,4.96462,2.15708,45.1307,met
   ff_3v6_m40_rhigh_clow,1.224,5.1086,5.0616,5.13818,1.49903,5.04524,5.14977,2.3493,47.0272,met
   ff_3v6_m40_rhigh_chigh,1.176,4.93071,4.87942,4.96691,1.77438,4.85025,5.01592,2.40291,45.219,met
   ff_3v6_m40_rhigh_chigh,1.224,5.12564,5.07432,5.15708,1.61461,5.0497,5.19178,2.62182,49.9359,met
   ff_3v6_p85_rlow_clow,1.176,4.89249,4.84974,4.91727,1.38026,4.82823,4.90875,1.82354,52.1781,met
   ff_3v6_p85_rlow_clow,1.224,5.08423,5.04467,5.10614,1.20913,5.02291,5.09559,1.85974,54.115,met
   ff_3v6_p85_rlow_chigh,1.176,4.89588,4.8463,4.92228,1.55208,4.83481,4.92433,2.2559,55.1905,met
   ff_3v6_p85_rlow_chigh,1.224,5.09337,5.04662,5.11845,1.41029,5.02392,5.12035,2.24138,57.4957,met
   ff_3v6_p85_rhigh_clow,1.176,4.89851,4.85664,4.92597,1.41537,4.83941,4.935,2.27348,49.1568,met
   ff_3v6_p85_rhigh_clow,1.224,5.09563,5.04989,5.12412,1.45665,5.03158,5.12346,2.19061,49.1803,met
   ff_3v6_p85_rhigh_chigh,1.176,4.91549,4.86908,4.94772,1.59983,4.84004,4.98129,2.50586,51.5753,met
   ff_3v6_p85_rhigh_chigh,1.224,5.11283,5.05989,5.14701,1.70406,5.03606,5.19222,2.3892,53.8992,met
   sf_3v0_m40_rlow_clow,1.176,4.88495,4.84675,4.90599,1.2127,4.82958,4.89996,2.67971,46.071,met
   sf_3v0_m40_rlow_clow,1.224,5.08366,5.04605,5.10671,1.19324,5.02794,5.09076,3.27896,48.5252,met
   sf_3v0_m40_rlow_chigh,1.176,4.89659,4.8548,4.91609,1.25177,4.82795,4.93382,2.52978,48.8175,met
   sf_3v0_m40_rlow_chigh,1.224,5.09512,5.05451,5.1192,1.26968,5.0217,5.13358,3.03009,52.7896,met
   sf_3v0_m40_rhigh_clow,1.176,4.90166,4.86132,4.92116,1.22084,4.8353,4.94734,2.67943,41.3092,met
   sf_3v0_m40_rhigh_clow,1.224,5.10262,5.06078,5.12808,1.31883,5.0289,5.15409,3.22968,44.5886,met
   sf_3v0_m40_rhigh_chigh,1.176,4.92031,4.87714,4.94747,1.42947,4.83433,4.9967,2.53045,42.9932,met
   sf_3v0_m40_rhigh_chigh,1.224,5.12212,5.07884,5.14774,1.34523,5.0311,5.19337,3.07969,45.7285,met
   sf_3v0_p85_rlow_clow,1.176,4.86924,4.83391,4.88534,1.05616,4.81538,4.88562,2.53264,51.1908,met
   sf_3v0_p85_rlow_clow,1.224,5.06786,5.03118,5.08945,1.14989,5.01053,5.0782,3.13122,52.1505,met
   sf_3v0_p85_rlow_chigh,1.176,4.8799,4.83657,4.90323,1.36609,4.81492,4.91675,2.38404,51.1125,met
   sf_3v0_p85_rlow_chigh,1.224,5.0781,5.03658,5.09662,1.18241,5.00831,5.11657,2.88396,56.9945,met
   sf_3v0_p85_rhigh_clow,1.176,4.88451,4.84889,4.90465,1.1414,4.8202,4.93559,2.53218,44.8884,met
   sf_3v0_p85_rhigh_clow,1.224,5.08461,5.04486,5.10626,1.20765,5.01535,5.11953,3.13071,48.4291,met
   sf_3v0_p85_rhigh_chigh,1.176,4.90393,4.86135,4.92887,1.37675,4.81743,4.98198,2.43215,46.6933,met
   sf_3v0_p85_rhigh_chigh,1.224,5.10398,5.05987,5.12836,1.3419,5.01537,5.17898,2.93258,49.616,met
   sf_3v6_m40_rlow_clow,1.176,4.89701,4.85414,4.92271,1.40017,4.83613,4.91622,1.88118,49.2624,met
   sf_3v6_m40_rlow_clow,1.224,5.0879,5.04766,5.10898,1.20524,5.02983,5.1052,1.91375,49.2813,met
   sf_3v6_m40_rlow_chigh,1.176,4.90468,4.85207,4.93552,1.70144,4.8365,4.93588,2.3222,50.2976,met
   sf_3v6_m40_rlow_chigh,1.224,5.10179,5.05341,5.12837,1.46922,5.02981,5.13232,2.29565,52.4092,met
   sf_3v6_m40_rhigh_clow,1.176,4.91246,4.86979,4.94094,1.44832,4.84826,4.94409,2.28619,44.3113,met
   sf_3v6_m40_rhigh_clow,1.224,5.10471,5.06419,5.12938,1.277,5.03829,5.13164,2.43711,46.1535,met
   sf_3v6_m40_rhigh_chigh,1.176,4.9241,4.87016,4.95814,1.7866,4.84863,4.99348,2.57028,46.7521,met
   sf_3v6_m40_rhigh_chigh,1.224,5.11998,5.07407,5.1489,1.46148,5.04498,5.16959,2.45802,46.7955,met
   sf_3v6_p85_rlow_clow,1.176,4.88556,4.84307,4.91098,1.39005,4.82546,4.90242,1.70254,53.1159,met
   sf_3v6_p85_rlow_clow,1.224,5.07641,5.03665,5.09727,1.19398,5.01767,5.10139,1.93851,54.9663,met
   sf_3v6_p85_rlow_chigh,1.176,4.8903,4.84301,4.92316,1.63896,4.82847,4.93686,2.10581,56.4085,met
   sf_3v6_p85_rlow_chigh,1.224,5.08501,5.04074,5.11065,1.37473,5.01885,5.09513,2.32243,56.3331,met
   sf_3v6_p85_rhigh_clow,1.176,4.89494,4.85214,4.92128,1.41253,4.83166,4.94492,2.08815,47.9179,met
   sf_3v6_p85_rhigh_clow,1.224,5.08975,5.04422,5.1181,1.45149,5.02523,5.13325,2.272,49.9598,met
   sf_3v6_p85_rhigh_chigh,1.176,4.91154,4.85992,4.94453,1.7225,4.83391,4.99092,2.6038,50.4479,met
   sf_3v6_p85_rhigh_chigh,1.224,5.10839,5.05906,5.13838,1.5528,5.03207,5.17154,2.50195,50.332,met
   fs_3v0_m40_rlow_clow,1.176,4.90645,4.86782,4.92425,1.14994,4.84792,4.92054,2.98046,47.0704,met
   fs_3v0_m40_rlow_clow,1.224,5.1037,5.06481,5.12256,1.13154,5.04103,5.10977,3.57963,48.2694,met
   fs_3v0_m40_rlow_chigh,1.176,4.91288,4.86441,4.9334,1.40422,4.84339,4.94615,2.78123,49.0345,met
   fs_3v0_m40_rlow_chigh,1.224,5.11266,5.07038,5.13268,1.21839,5.03362,5.15148,3.28141,51.5996,met
   fs_3v0_m40_rhigh_clow,1.176,4.9235,4.88065,4.94661,1.33982,4.85311,4.97496,2.93119,42.3266,met
   fs_3v0_m40_rhigh_clow,1.224,5.12318,5.08353,5.14769,1.25233,5.04877,5.16663,3.53012,45.5355,met
   fs_3v0_m40_rhigh_chigh,1.176,4.93857,4.89084,4.96519,1.5056,4.84847,5.02701,2.78183,43.1053,met
   fs_3v0_m40_rhigh_chigh,1.224,5.13872,5.08877,5.16488,1.48107,5.04283,5.2253,3.33045,45.8179,met
   fs_3v0_p85_rlow_clow,1.176,4.88762,4.84824,4.90448,1.15077,4.83225,4.90326,2.78196,49.9206,met
   fs_3v0_p85_rlow_clow,1.224,5.08572,5.04511,5.10932,1.26258,5.02358,5.10409,3.33235,52.4943,met
   fs_3v0_p85_rlow_chigh,1.176,4.89576,4.85169,4.91448,1.2825,4.82398,4.94369,2.58398,52.7178,met
   fs_3v0_p85_rlow_chigh,1.224,5.09459,5.0506,5.11787,1.32055,5.02165,5.12331,3.08424,55.6752,met
   fs_3v0_p85_rhigh_clow,1.176,4.90542,4.86126,4.9309,1.41958,4.83494,4.95611,2.73323,44.7578,met
   fs_3v0_p85_rhigh_clow,1.224,5.10302,5.058,5.12671,1.34655,5.02924,5.14439,3.3318,48.5356,met
   fs_3v0_p85_rhigh_chigh,1.176,4.92068,4.87349,4.94582,1.4699,4.83109,5.00337,2.58485,46.5187,met
   fs_3v0_p85_rhigh_chigh,1.224,5.12167,5.07126,5.15117,1.56023,5.02679,5.20092,3.13322,49.6959,met
   fs_3v6_m40_rlow_clow,1.176,4.91343,4.86853,4.93906,1.43529,4.85483,4.93154,2.03347,49.1826,met
   fs_3v6_m40_rlow_clow,1.224,5.10947,5.06683,5.13431,1.32062,5.05079,5.12772,2.04371,50.8555,met
   fs_3v6_m40_rlow_chigh,1.176,4.91821,4.87002,4.94728,1.5709,4.847,4.96722,2.2915,50.1408,met
   fs_3v6_m40_rlow_chigh,1.224,5.1132,5.06335,5.13932,1.48571,5.04366,5.13242,2.27071,52.2495,met
   fs_3v6_m40_rhigh_clow,1.176,4.92789,4.88528,4.95322,1.37872,4.86606,4.96639,2.18969,44.2242,met
   fs_3v6_m40_rhigh_clow,1.224,5.12191,5.07393,5.15209,1.52617,5.05686,5.15861,2.367,46.1195,met
   fs_3v6_m40_rhigh_chigh,1.176,4.93989,4.88648,4.97717,1.83589,4.86538,5.02555,2.47073,46.7688,met
   fs_3v6_m40_rhigh_chigh,1.224,5.13575,5.08376,5.1678,1.6364,5.05431,5.20667,2.68293,48.9172,met
   fs_3v6_p85_rlow_clow,1.176,4.9035,4.85913,4.93021,1.44959,4.839,4.92043,1.93937,53.1185,met
   fs_3v6_p85_rlow_clow,1.224,5.09518,5.05399,5.11781,1.25257,5.03339,5.11447,1.96864,54.891,met
   fs_3v6_p85_rlow_chigh,1.176,4.90677,4.85937,4.93849,1.61247,4.83256,4.95692,2.16275,54.0547,met
   fs_3v6_p85_rlow_chigh,1.224,5.10023,5.05252,5.12641,1.4486,5.03038,5.1123,2.3869,56.3273,met
   fs_3v6_p85_rhigh_clow,1.176,4.91356,4.86885,4.94066,1.46132,4.84509,4.95818,2.38156,47.9025,met
   fs_3v6_p85_rhigh_clow,1.224,5.10928,5.06824,5.13567,1.31973,5.04162,5.14317,2.2839,49.8597,met
   fs_3v6_p85_rhigh_chigh,1.176,4.9264,4.87098,4.95935,1.79388,4.84759,5.00673,2.65359,50.2654,met
   fs_3v6_p85_rhigh_chigh,1.224,5.12331,5.06928,5.15341,1.64217,5.04256,5.18434,2.55766,50.2811,met

.. csv-table:: Terminal voltage, junctions and transfers at every corner and VREF
   :header: "Corner", "VREF", "vpump_over_vdd_v", "vmax_v", "well_forward_v", "well_forward_ramp_v", "low_decisions", "transfers", "decisions_without_one_transfer", "transfers_not_asked", "transfers_per_low", "dead_time_min_ns", "dead_time_mean_ns", "Failure"
   :widths: 18 5 6 6 6 6 6 6 6 6 6 6 19

   limit,,at least -0.3 V at VREF 0.0 V,,,,,,,,,,,
   tt_3v0_m40_rlow_clow,1.176,-0.00980193,5.1973,0.326292,0.213732,87,87,0,0,1,2.147,2.70268,
   tt_3v0_m40_rlow_clow,1.224,-0.00979285,5.38725,0.310609,0.213713,99,99,0,0,1,2.098,2.65547,
   tt_3v0_m40_rlow_chigh,1.176,-0.00839658,5.19836,0.327948,0.182846,80,80,0,0,1,2.905,3.57624,
   tt_3v0_m40_rlow_chigh,1.224,-0.00842932,5.40403,0.328408,0.182831,92,92,0,1.42109E-14,1,2.667,3.51244,
   tt_3v0_m40_rhigh_clow,1.176,-0.00954263,5.21328,0.333141,0.213399,82,82,0,1.42109E-14,1,2.131,2.69186,
   tt_3v0_m40_rhigh_clow,1.224,-0.00952809,5.41625,0.342976,0.21338,95,95,0,0,1,2.097,2.64649,
   tt_3v0_m40_rhigh_chigh,1.176,-0.00818906,5.22337,0.341243,0.1825,76,76,0,1.42109E-14,1,2.84,3.55917,
   tt_3v0_m40_rhigh_chigh,1.224,-0.00820025,5.42548,0.344519,0.182484,88,88,0,0,1,2.646,3.49858,
   tt_3v0_p85_rlow_clow,1.176,-0.0102594,5.19677,0.335217,0.176046,85,85,0,0,1,2.955,3.57917,
   tt_3v0_p85_rlow_clow,1.224,-0.0102646,5.40182,0.342813,0.176031,97,97,0,0,1,2.866,3.55505,
   tt_3v0_p85_rlow_chigh,1.176,-0.00883149,5.20056,0.335867,0.150804,78,78,0,0,1,3.891,4.68797,
   tt_3v0_p85_rlow_chigh,1.224,-0.00879918,5.4001,0.347292,0.150791,90,90,0,0,1,3.632,4.61127,
   tt_3v0_p85_rhigh_clow,1.176,-0.00996418,5.20358,0.339983,0.175784,80,80,0,0,1,2.941,3.56522,
   tt_3v0_p85_rhigh_clow,1.224,-0.00994798,5.41269,0.351853,0.175768,93,93,0,1.42109E-14,1,2.858,3.54338,
   tt_3v0_p85_rhigh_chigh,1.176,-0.00852873,5.21451,0.347818,0.150525,73,73,0,1.42109E-14,1,3.825,4.66191,
   tt_3v0_p85_rhigh_chigh,1.224,-0.0085394,5.42226,0.359927,0.150512,86,86,0,0,1,3.608,4.59394,
   tt_3v6_m40_rlow_clow,1.176,-0.012121,5.19579,0.319684,0.216003,48,48,0,0,1,2.32,2.48832,
   tt_3v6_m40_rlow_clow,1.224,-0.0121365,5.39613,0.328733,0.215987,54,54,0,7.10543E-15,1,2.171,2.35679,
   tt_3v6_m40_rlow_chigh,1.176,-0.0104844,5.19349,0.319299,0.184779,43,43,0,0,1,3.097,3.32088,
   tt_3v6_m40_rlow_chigh,1.224,-0.0104886,5.38823,0.319645,0.184766,48,48,0,0,1,2.928,3.18954,
   tt_3v6_m40_rhigh_clow,1.176,-0.0117875,5.20079,0.32241,0.215692,43,43,0,0,1,2.323,2.48744,
   tt_3v6_m40_rhigh_clow,1.224,-0.0118323,5.40008,0.325067,0.215676,49,49,0,0,1,2.142,2.35846,
   tt_3v6_m40_rhigh_chigh,1.176,-0.0102178,5.21716,0.320981,0.184447,39,39,0,0,1,3.076,3.32384,
   tt_3v6_m40_rhigh_chigh,1.224,-0.0101974,5.41648,0.333306,0.184434,44,44,0,0,1,2.888,3.18714,
   tt_3v6_p85_rlow_clow,1.176,-0.0125733,5.19198,0.329078,0.179123,46,46,0,0,1,3.126,3.35332,
   tt_3v6_p85_rlow_clow,1.224,-0.0126029,5.37153,0.273245,0.17911,53,53,0,0,1,2.899,3.19411,
   tt_3v6_p85_rlow_chigh,1.176,-0.0109499,5.19653,0.325753,0.153498,41,41,0,0,1,4.078,4.3576,
   tt_3v6_p85_rlow_chigh,1.224,-0.0109363,5.39394,0.326366,0.153487,47,47,0,0,1,3.817,4.19585,
   tt_3v6_p85_rhigh_clow,1.176,-0.0122408,5.21998,0.338933,0.178873,42,42,0,0,1,3.062,3.34777,
   tt_3v6_p85_rhigh_clow,1.224,-0.0122189,5.3961,0.334259,0.17886,48,48,0,0,1,2.857,3.20877,
   tt_3v6_p85_rhigh_chigh,1.176,-0.0106515,5.23611,0.328896,0.153225,37,37,0,0,1,4.01,4.35216,
   tt_3v6_p85_rhigh_chigh,1.224,-0.0106405,5.42028,0.333304,0.153214,43,43,0,0,1,3.817,4.20528,
   ss_3v0_m40_rlow_clow,1.176,-0.00964,5.20388,0.323398,0.224957,88,88,0,1.42109E-14,1,2.391,2.96568,
   ss_3v0_m40_rlow_clow,1.224,-0.0096285,5.39747,0.329156,0.224937,100,100,0,0,1,2.35,2.97706,
   ss_3v0_m40_rlow_chigh,1.176,-0.00826002,5.20024,0.323935,0.19199,81,81,0,0,1,3.305,4.01078,
   ss_3v0_m40_rlow_chigh,1.224,-0.00826279,5.4089,0.334565,0.191973,93,93,0,0,1,3.008,3.94219,
   ss_3v0_m40_rhigh_clow,1.176,-0.00936276,5.21392,0.328948,0.224598,83,83,0,0,1,2.374,2.95585,
   ss_3v0_m40_rhigh_clow,1.224,-0.00933285,5.41973,0.339364,0.224579,96,96,0,0,1,2.349,2.96599,
   ss_3v0_m40_rhigh_chigh,1.176,-0.00801973,5.22312,0.336305,0.19162,77,77,0,0,1,3.233,3.99514,
   ss_3v0_m40_rhigh_chigh,1.224,-0.00802515,5.42852,0.342247,0.191603,89,89,0,0,1,2.963,3.9225,
   ss_3v0_p85_rlow_clow,1.176,-0.0101222,5.19522,0.332253,0.186775,86,86,0,0,1,3.301,3.99782,
   ss_3v0_p85_rlow_clow,1.224,-0.0101155,5.39808,0.339633,0.186759,98,98,0,0,1,3.207,3.9739,
   ss_3v0_p85_rlow_chigh,1.176,-0.00872861,5.19995,0.342635,0.159812,79,79,0,0,1,4.448,5.30021,
   ss_3v0_p85_rlow_chigh,1.224,-0.0086991,5.39865,0.342517,0.159798,91,91,0,1.42109E-14,1,4.135,5.2026,
   ss_3v0_p85_rhigh_clow,1.176,-0.00981793,5.20811,0.33832,0.186493,81,81,0,0,1,3.298,3.98283,
   ss_3v0_p85_rhigh_clow,1.224,-0.00981395,5.41159,0.348871,0.186476,94,94,0,0,1,3.194,3.95906,
   ss_3v0_p85_rhigh_chigh,1.176,-0.00846003,5.21474,0.345394,0.159514,74,74,0,0,1,4.346,5.2639,
   ss_3v0_p85_rhigh_chigh,1.224,-0.00842115,5.4252,0.353901,0.1595,87,87,0,0,1,4.087,5.18447,
   ss_3v6_m40_rlow_clow,1.176,-0.0118859,5.19741,0.316274,0.227177,49,49,0,0,1,2.564,2.71206,
   ss_3v6_m40_rlow_clow,1.224,-0.0118817,5.38211,0.31054,0.227161,55,55,0,-7.10543E-15,1,2.417,2.59228,
   ss_3v6_m40_rlow_chigh,1.176,-0.0102576,5.19373,0.317259,0.193983,43,43,0,7.10543E-15,1,3.43,3.62012,
   ss_3v6_m40_rlow_chigh,1.224,-0.0102488,5.38644,0.315697,0.193969,49,49,0,0,1,3.249,3.51504,
   ss_3v6_m40_rhigh_clow,1.176,-0.0115599,5.19838,0.318914,0.226845,44,44,0,0,1,2.545,2.71407,
   ss_3v6_m40_rhigh_clow,1.224,-0.0115533,5.39798,0.321662,0.226828,50,50,0,0,1,2.365,2.58775,
   ss_3v6_m40_rhigh_chigh,1.176,-0.010056,5.22684,0.318496,0.19363,39,39,0,0,1,3.365,3.61158,
   ss_3v6_m40_rhigh_chigh,1.224,-0.00997915,5.40058,0.322883,0.193616,45,45,0,0,1,3.214,3.51658,
   ss_3v6_p85_rlow_clow,1.176,-0.0123466,5.19347,0.325836,0.189864,47,47,0,0,1,3.425,3.67882,
   ss_3v6_p85_rlow_clow,1.224,-0.0122979,5.39531,0.334724,0.18985,53,53,0,0,1,3.19,3.52155,
   ss_3v6_p85_rlow_chigh,1.176,-0.0106781,5.19925,0.324446,0.162509,42,42,0,0,1,4.487,4.79059,
   ss_3v6_p85_rlow_chigh,1.224,-0.0106608,5.38535,0.325278,0.162498,47,47,0,0,1,4.259,4.62859,
   ss_3v6_p85_rhigh_clow,1.176,-0.0119968,5.20522,0.328641,0.189595,42,42,0,0,1,3.4,3.68343,
   ss_3v6_p85_rhigh_clow,1.224,-0.0119408,5.39949,0.339105,0.189581,48,48,0,0,1,3.229,3.52344,
   ss_3v6_p85_rhigh_chigh,1.176,-0.0104136,5.22447,0.332078,0.162218,38,38,0,0,1,4.46,4.78032,
   ss_3v6_p85_rhigh_chigh,1.224,-0.0103971,5.43209,0.337152,0.162207,43,43,0,0,1,4.218,4.62528,
   ff_3v0_m40_rlow_clow,1.176,-0.0100124,5.20415,0.330376,0.202888,87,87,0,0,1,1.936,2.44081,
   ff_3v0_m40_rlow_clow,1.224,-0.0100095,5.40424,0.337549,0.20287,99,99,0,0,1,1.894,2.40158,
   ff_3v0_m40_rlow_chigh,1.176,-0.00861073,5.20313,0.332736,0.173605,79,79,0,0,1,2.557,3.20201,
   ff_3v0_m40_rlow_chigh,1.224,-0.0086119,5.40523,0.340247,0.17359,92,92,0,1.42109E-14,1,2.39,3.14622,
   ff_3v0_m40_rhigh_clow,1.176,-0.0097535,5.21554,0.336448,0.202577,82,82,0,-1.42109E-14,1,1.919,2.43005,
   ff_3v0_m40_rhigh_clow,1.224,-0.00975318,5.41992,0.347043,0.202559,95,95,0,0,1,1.886,2.39263,
   ff_3v0_m40_rhigh_chigh,1.176,-0.00838646,5.22368,0.342065,0.173282,75,75,0,0,1,2.516,3.18671,
   ff_3v0_m40_rhigh_chigh,1.224,-0.00835521,5.4292,0.349199,0.173267,88,88,0,0,1,2.37,3.13565,
   ff_3v0_p85_rlow_clow,1.176,-0.0104893,5.19663,0.337437,0.165419,85,85,0,0,1,2.655,3.21671,
   ff_3v0_p85_rlow_clow,1.224,-0.010476,5.39759,0.344549,0.165405,97,97,0,0,1,2.578,3.19788,
   ff_3v0_p85_rlow_chigh,1.176,-0.0089894,5.19679,0.338343,0.141852,77,77,0,0,1,3.456,4.19259,
   ff_3v0_p85_rlow_chigh,1.224,-0.0090251,5.39616,0.336956,0.141839,90,90,0,0,1,3.249,4.12214,
   ff_3v0_p85_rhigh_clow,1.176,-0.0101933,5.20979,0.351154,0.165178,80,80,0,0,1,2.633,3.20882,
   ff_3v0_p85_rhigh_clow,1.224,-0.0101917,5.41483,0.354185,0.165163,93,93,0,0,1,2.575,3.18849,
   ff_3v0_p85_rhigh_chigh,1.176,-0.00873761,5.21294,0.348623,0.141592,73,73,0,0,1,3.395,4.17338,
   ff_3v0_p85_rhigh_chigh,1.224,-0.00877491,5.42262,0.355746,0.141579,86,86,0,0,1,3.233,4.10903,
   ff_3v6_m40_rlow_clow,1.176,-0.012406,5.19762,0.324562,0.20522,47,47,0,0,1,2.171,2.29494,
   ff_3v6_m40_rlow_clow,1.224,-0.0124395,5.36212,0.257853,0.205206,53,53,0,7.10543E-15,1,1.972,2.15899,
   ff_3v6_m40_rlow_chigh,1.176,-0.0107804,5.19244,0.322288,0.175504,42,42,0,0,1,2.865,3.04993,
   ff_3v6_m40_rlow_chigh,1.224,-0.010758,5.393,0.322171,0.175492,48,48,0,0,1,2.673,2.91348,
   ff_3v6_m40_rhigh_clow,1.176,-0.0120999,5.20448,0.326595,0.204928,43,43,0,0,1,2.102,2.28643,
   ff_3v6_m40_rhigh_clow,1.224,-0.0121418,5.40022,0.329837,0.204914,48,48,0,0,1,1.945,2.16737,
   ff_3v6_m40_rhigh_chigh,1.176,-0.0105211,5.21776,0.331854,0.175192,38,38,0,0,1,2.798,3.04137,
   ff_3v6_m40_rhigh_chigh,1.224,-0.0105166,5.41407,0.329328,0.17518,44,44,0,0,1,2.655,2.92,
   ff_3v6_p85_rlow_clow,1.176,-0.012934,5.19243,0.330081,0.168484,46,46,0,-7.10543E-15,1,2.823,3.06189,
   ff_3v6_p85_rlow_clow,1.224,-0.0129203,5.39454,0.339114,0.168471,52,52,0,0,1,2.682,2.92636,
   ff_3v6_p85_rlow_chigh,1.176,-0.0111913,5.20108,0.330197,0.144544,41,41,0,0,1,3.693,3.97161,
   ff_3v6_p85_rlow_chigh,1.224,-0.0111977,5.39124,0.329191,0.144533,47,47,0,-7.10543E-15,1,3.499,3.82069,
   ff_3v6_p85_rhigh_clow,1.176,-0.0125819,5.21584,0.332265,0.168251,41,41,0,0,1,2.83,3.06742,
   ff_3v6_p85_rhigh_clow,1.224,-0.012588,5.41111,0.343741,0.168238,47,47,0,0,1,2.598,2.9324,
   ff_3v6_p85_rhigh_chigh,1.176,-0.0108892,5.23518,0.336134,0.144289,37,37,0,0,1,3.652,3.97696,
   ff_3v6_p85_rhigh_chigh,1.224,-0.0108839,5.43373,0.334925,0.144279,42,42,0,0,1,3.413,3.82835,
   sf_3v0_m40_rlow_clow,1.176,-0.00957132,5.18568,0.320868,0.231281,86,86,0,1.42109E-14,1,2.123,2.66814,
   sf_3v0_m40_rlow_clow,1.224,-0.00959629,5.38487,0.327597,0.231261,98,98,0,0,1,2.075,2.65686,
   sf_3v0_m40_rlow_chigh,1.176,-0.00823726,5.19156,0.322771,0.197917,79,79,0,0,1,2.759,3.55018,
   sf_3v0_m40_rlow_chigh,1.224,-0.0082331,5.39826,0.332483,0.1979,91,91,0,0,1,2.593,3.49045,
   sf_3v0_m40_rhigh_clow,1.176,-0.00930567,5.19774,0.326904,0.230905,81,81,0,0,1,2.111,2.65668,
   sf_3v0_m40_rhigh_clow,1.224,-0.00932487,5.40158,0.336856,0.230885,94,94,0,0,1,2.07,2.64712,
   sf_3v0_m40_rhigh_chigh,1.176,-0.00800655,5.21246,0.340217,0.197532,74,74,0,0,1,2.712,3.5334,
   sf_3v0_m40_rhigh_chigh,1.224,-0.00800446,5.41781,0.346015,0.197515,87,87,0,-1.42109E-14,1,2.574,3.47527,
   sf_3v0_p85_rlow_clow,1.176,-0.0101173,5.18776,0.342687,0.192825,84,84,0,0,1,2.875,3.53412,
   sf_3v0_p85_rlow_clow,1.224,-0.0101207,5.39225,0.340303,0.192808,96,96,0,0,1,2.807,3.5159,
   sf_3v0_p85_rlow_chigh,1.176,-0.00871392,5.18343,0.331731,0.165178,77,77,0,1.42109E-14,1,3.706,4.60455,
   sf_3v0_p85_rlow_chigh,1.224,-0.00870065,5.39081,0.342036,0.165163,89,89,0,1.42109E-14,1,3.51,4.53055,
   sf_3v0_p85_rhigh_clow,1.176,-0.00982016,5.19692,0.33799,0.192528,79,79,0,1.42109E-14,1,2.861,3.5224,
   sf_3v0_p85_rhigh_clow,1.224,-0.00982488,5.39769,0.348228,0.19251,92,92,0,0,1,2.799,3.50301,
   sf_3v0_p85_rhigh_chigh,1.176,-0.00845199,5.20744,0.349757,0.164864,72,72,0,0,1,3.655,4.58367,
   sf_3v0_p85_rhigh_chigh,1.224,-0.00843906,5.41331,0.355792,0.16485,85,85,0,0,1,3.48,4.51436,
   sf_3v6_m40_rlow_clow,1.176,-0.0119666,5.18634,0.31536,0.233515,47,47,0,0,1,2.341,2.51251,
   sf_3v6_m40_rlow_clow,1.224,-0.0119708,5.38887,0.323981,0.233498,53,53,0,0,1,2.142,2.39216,
   sf_3v6_m40_rlow_chigh,1.176,-0.0103267,5.17522,0.314399,0.199795,42,42,0,0,1,3.148,3.36657,
   sf_3v6_m40_rlow_chigh,1.224,-0.0103216,5.3802,0.315353,0.199781,47,47,0,0,1,2.907,3.21342,
   sf_3v6_m40_rhigh_clow,1.176,-0.0116642,5.19197,0.317711,0.233167,42,42,0,0,1,2.304,2.51123,
   sf_3v6_m40_rhigh_clow,1.224,-0.0115961,5.39035,0.328353,0.23315,48,48,0,0,1,2.085,2.40383,
   sf_3v6_m40_rhigh_chigh,1.176,-0.0100691,5.21568,0.316091,0.199429,38,38,0,0,1,3.07,3.3624,
   sf_3v6_m40_rhigh_chigh,1.224,-0.0100584,5.40643,0.327581,0.199415,43,43,0,0,1,2.881,3.21503,
   sf_3v6_p85_rlow_clow,1.176,-0.0124855,5.17821,0.326091,0.195811,46,46,0,0,1,3.148,3.36294,
   sf_3v6_p85_rlow_clow,1.224,-0.01246,5.36375,0.29657,0.195797,52,52,0,0,1,2.872,3.19272,
   sf_3v6_p85_rlow_chigh,1.176,-0.0108019,5.18517,0.323979,0.167776,40,40,0,0,1,4.046,4.3736,
   sf_3v6_p85_rlow_chigh,1.224,-0.010809,5.3843,0.332792,0.167764,46,46,0,-7.10543E-15,1,3.813,4.19223,
   sf_3v6_p85_rhigh_clow,1.176,-0.0121521,5.21146,0.336441,0.19553,41,41,0,0,1,3.015,3.36587,
   sf_3v6_p85_rhigh_clow,1.224,-0.0121512,5.38718,0.33952,0.195515,47,47,0,7.10543E-15,1,2.832,3.19974,
   sf_3v6_p85_rhigh_chigh,1.176,-0.0105102,5.23221,0.332168,0.167472,37,37,0,0,1,3.992,4.37947,
   sf_3v6_p85_rhigh_chigh,1.224,-0.0105191,5.40851,0.337304,0.16746,42,42,0,7.10543E-15,1,3.761,4.21014,
   fs_3v0_m40_rlow_clow,1.176,-0.0100394,5.21715,0.33228,0.210106,89,89,0,0,1,2.198,2.66445,
   fs_3v0_m40_rlow_clow,1.224,-0.010042,5.41415,0.338729,0.210088,101,101,0,1.42109E-14,1,2.124,2.66817,
   fs_3v0_m40_rlow_chigh,1.176,-0.00866675,5.21377,0.333112,0.178368,82,82,0,0,1,2.976,3.64845,
   fs_3v0_m40_rlow_chigh,1.224,-0.00861472,5.41745,0.334124,0.178353,94,94,0,0,1,2.781,3.55,
   fs_3v0_m40_rhigh_clow,1.176,-0.0097408,5.22683,0.338313,0.209788,84,84,0,0,1,2.189,2.65503,
   fs_3v0_m40_rhigh_clow,1.224,-0.00977474,5.43531,0.348837,0.20977,97,97,0,1.42109E-14,1,2.114,2.65949,
   fs_3v0_m40_rhigh_chigh,1.176,-0.00841479,5.23939,0.345462,0.17804,78,78,0,1.42109E-14,1,2.933,3.6275,
   fs_3v0_m40_rhigh_chigh,1.224,-0.00839416,5.43697,0.349932,0.178024,90,90,0,0,1,2.741,3.53481,
   fs_3v0_p85_rlow_clow,1.176,-0.0104876,5.20982,0.337413,0.176212,87,87,0,0,1,3.06,3.64168,
   fs_3v0_p85_rlow_clow,1.224,-0.0104611,5.38033,0.308902,0.176197,98,98,0,0,1,2.941,3.60663,
   fs_3v0_p85_rlow_chigh,1.176,-0.0090347,5.20834,0.340405,0.14983,79,79,0,0,1,4.097,4.77656,
   fs_3v0_p85_rlow_chigh,1.224,-0.00902854,5.4157,0.349711,0.149817,92,92,0,0,1,3.8,4.70508,
   fs_3v0_p85_rhigh_clow,1.176,-0.0101925,5.22243,0.35243,0.175963,82,82,0,0,1,3.031,3.62614,
   fs_3v0_p85_rhigh_clow,1.224,-0.0101689,5.42016,0.346189,0.175948,94,94,0,0,1,2.926,3.59681,
   fs_3v0_p85_rhigh_chigh,1.176,-0.00877546,5.23574,0.357208,0.149565,75,75,0,0,1,3.952,4.7446,
   fs_3v0_p85_rhigh_chigh,1.224,-0.00876851,5.43618,0.365068,0.149553,88,88,0,1.42109E-14,1,3.761,4.68512,
   fs_3v6_m40_rlow_clow,1.176,-0.0122327,5.21328,0.325148,0.212003,50,50,0,0,1,2.339,2.43971,
   fs_3v6_m40_rlow_clow,1.224,-0.0123045,5.35779,0.220293,0.211987,55,55,0,1.42109E-14,1,2.173,2.35351,
   fs_3v6_m40_rlow_chigh,1.176,-0.0107226,5.20744,0.326296,0.179966,44,44,0,0,1,3.07,3.2568,
   fs_3v6_m40_rlow_chigh,1.224,-0.0107187,5.40024,0.324857,0.179953,50,50,0,7.10543E-15,1,2.931,3.14655,
   fs_3v6_m40_rhigh_clow,1.176,-0.0119031,5.21887,0.327367,0.211706,45,45,0,0,1,2.314,2.44108,
   fs_3v6_m40_rhigh_clow,1.224,-0.0119392,5.41747,0.339097,0.211691,50,50,0,0,1,2.165,2.35268,
   fs_3v6_m40_rhigh_chigh,1.176,-0.0104485,5.22156,0.327858,0.179651,40,40,0,0,1,3.076,3.25866,
   fs_3v6_m40_rhigh_chigh,1.224,-0.010431,5.41773,0.332549,0.179638,46,46,0,-7.10543E-15,1,2.886,3.14357,
   fs_3v6_p85_rlow_clow,1.176,-0.012689,5.20732,0.331369,0.179011,48,48,0,7.10543E-15,1,3.158,3.33926,
   fs_3v6_p85_rlow_clow,1.224,-0.0127295,5.37133,0.223382,0.178998,54,54,0,0,1,2.966,3.21727,
   fs_3v6_p85_rlow_chigh,1.176,-0.0110691,5.19907,0.328672,0.152218,42,42,0,0,1,4.132,4.36397,
   fs_3v6_p85_rlow_chigh,1.224,-0.01107,5.39749,0.329136,0.152207,48,48,0,0,1,3.904,4.2099,
   fs_3v6_p85_rhigh_clow,1.176,-0.0123926,5.23089,0.333579,0.178773,43,43,0,0,1,3.127,3.3381,
   fs_3v6_p85_rhigh_clow,1.224,-0.0123922,5.41503,0.343911,0.17876,49,49,0,0,1,2.929,3.22412,
   fs_3v6_p85_rhigh_chigh,1.176,-0.0107744,5.24898,0.339003,0.15196,38,38,0,0,1,4.112,4.35157,
   fs_3v6_p85_rhigh_chigh,1.224,-0.0107756,5.42387,0.343208,0.151949,44,44,0,0,1,3.878,4.21502,

.. End of the results written by sweep/pump_table.py.
