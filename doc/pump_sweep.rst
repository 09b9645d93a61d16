Pump sweep
==========

The pump bench runs the charge pump, its clock driver and the comparator with the whole
circuit's load on VPUMP. It lets the loop regulate, steps VDD 0.3 V away from its level and back,
and reads the level, the ripple, the settling time, the supply current, the largest terminal pair,
the forward bias of the well junctions and the transfer counts. Sign-off runs it at four corners,
each with VREF at 1.176 and 1.224 V, the ends of the reference's range. The level depends on the
comparator and the divider, and the ripple and the step response depend on how much charge one
transfer moves, so the worst case need not sit at a sign-off corner. We therefore run the bench
at every corner of the RF sweep, at both VREF values, outside CI, and record the figures here.

Corners
-------

The corners are the 80 of ``sweep/sweep.toml``, every combination of the ends of the process,
supply, temperature, resistor and capacitor ranges, named as in the RF sweep (section Corners).
For example, ss_3v0_m40_rhigh_chigh is ss at 3.0 V and -40 C with high resistors and high
capacitors, which is sign-off's ss_cold. Each corner runs twice, once at each VREF value, so the
whole sweep is 160 runs. The VREF values are read from the ``at`` key of the specification's rows
on the pump bench, so the sweep follows those rows if they change.

Running the sweep
-----------------

``make pump-sweep`` runs ``sweep/run.sh pump``, the script that also runs the RF sweep. It checks
that ``sweep/sweep.toml`` is what its generator writes and then makes one call for all the
corners::

   signoff sim sweep/sweep.toml pump --corner CORNER,CORNER,... --samples 0 -j 6 \
       --out build/pump_sweep/pump --at vref=1.176,1.224

The charge pump is simulated from its extraction and every other block from its schematic, as in
sign-off. Each run is one ngspice process on one thread, and ``-j`` comes from
``PUMP_SWEEP_JOBS`` (6 unless set). ``PUMP_SWEEP_CORNERS`` narrows the run to a few corners for a
trial, with commas between them::

   make pump-sweep PUMP_SWEEP_JOBS=2 PUMP_SWEEP_CORNERS=tt_3v0_m40_rlow_clow,ss_3v0_m40_rhigh_chigh

The console goes to ``build/pump_sweep/console.log`` and each run's log to
``build/pump_sweep/pump/spec/pump/CORNER_vref_VREF/run.log``. ``sweep/pump_table.py`` then reads
those logs and rewrites the results below. A run that failed keeps its line, with the reason in
the last column, and so does a run whose log lacks a figure or whose charge pump was not
simulated from its extraction. The target exits non-zero if signoff or any run failed. A figure
that misses its limit is marked in the tables and does not fail the target.

One run takes about 95 s of CPU, nearly all of it in ngspice, so the whole sweep is a little
over 4 hours of CPU and about 45 minutes of wall time with six jobs.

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

The ripple row of the whole circuit, regulation_stability, is taken on the start-up bench, and
the pump bench's ripple is held to the same 2 %. The other figures are recorded without a limit.
``vmax_v`` and ``well_forward_v`` are judged by sign-off on the whole circuit's benches, and
``transfers_per_low`` should be close to 1, with ``decisions_without_one_transfer`` and
``transfers_not_asked`` at 0. The last column of the regulation table names every figure of the
line that misses its limit, for example "missed: ripple_pct over 2".

.. The results below are written by sweep/pump_table.py from build/pump_sweep, not by hand.

Results
-------

The figures below come from ``make pump-sweep PUMP_SWEEP_JOBS=5`` on 2026-12-25, which ran ``signoff sim sweep/sweep.toml pump --corner EVERY --samples 0 -j 5 --out build/pump_sweep/pump --at vref=1.176,1.224`` once and then ``sweep/pump_table.py``. The run covered all 80 corners of ``sweep/sweep.toml`` (EVERY in the command stands for their names in order, with commas between them). Each corner ran at VREF 1.176 and 1.224 V. It took 3977 s of wall time and 14078 s of CPU on AMD EPYC, 8 logical CPUs, and signoff exited with status 1. Of its 160 runs, 0 failed and 80 missed a limit.

.. csv-table:: Worst figure of each judged column and range of the others, over the runs that ran
   :header: "Figure", "Limit", "Worst or range", "Corner and VREF"
   :widths: 24 22 16 38

   vpump_v,not judged,4.881 to 5.147,
   vpump_low_v,at least 4.8 V,4.828,sf_3v0_p85_rlow_clow at 1.176 V
   vpump_high_v,at most 5.25 V,5.173,tt_3v6_m40_rhigh_chigh at 1.224 V
   ripple_pct,at most 2 %,1.939,tt_3v0_m40_rhigh_chigh at 1.176 V
   step_low_v,at least 4.8 V,4.806,ss_3v0_p85_rlow_chigh at 1.176 V
   step_high_v,at most 5.25 V,5.334,fs_3v0_m40_rhigh_chigh at 1.224 V
   settle_us,not judged,1.129 to 3.628,
   idd_ua,not judged,23.3 to 37.65,
   vpump_over_vdd_v,not judged,-0.01338 to -0.008069,
   vmax_v,not judged,5.068 to 5.412,
   well_forward_v,not judged,0.1735 to 0.2559,
   well_forward_ramp_v,not judged,0.1386 to 0.229,
   low_decisions,not judged,26 to 85,
   transfers,not judged,26 to 85,
   decisions_without_one_transfer,not judged,0 to 0,
   transfers_not_asked,not judged,-7.105e-15 to 1.421e-14,
   transfers_per_low,not judged,1 to 1,
   dead_time_min_ns,not judged,2.829 to 6.664,
   dead_time_mean_ns,not judged,2.949 to 6.982,

.. csv-table:: Regulation at every corner and VREF
   :header: "Corner", "VREF", "vpump_v", "vpump_low_v", "vpump_high_v", "ripple_pct", "step_low_v", "step_high_v", "settle_us", "idd_ua", "Against the limits"
   :widths: 18 5 7 7 7 7 7 7 7 7 21

   limit,,not judged,at least 4.8 V,at most 5.25 V,at most 2 %,at least 4.8 V,at most 5.25 V,not judged,not judged,
   tt_3v0_m40_rlow_clow,1.176,4.89661,4.84336,4.90873,1.33504,4.82344,5.07342,2.87804,25.8192,met
   tt_3v0_m40_rlow_clow,1.224,5.0934,5.03715,5.10757,1.38262,5.01617,5.26811,3.47812,27.5556,missed: step_high_v over 5.25
   tt_3v0_m40_rlow_chigh,1.176,4.90397,4.84388,4.91826,1.51687,4.8171,5.09941,2.67899,27.0731,met
   tt_3v0_m40_rlow_chigh,1.224,5.10396,5.03947,5.11983,1.57442,5.00862,5.30421,3.22866,29.1132,missed: step_high_v over 5.25
   tt_3v0_m40_rhigh_clow,1.176,4.90617,4.84726,4.92535,1.5917,4.82116,5.11055,2.82797,25.4694,met
   tt_3v0_m40_rhigh_clow,1.224,5.10585,5.04641,5.1254,1.54698,5.01713,5.29439,3.42788,25.7035,missed: step_high_v over 5.25
   tt_3v0_m40_rhigh_chigh,1.176,4.92506,4.85475,4.95026,1.93924,4.81958,5.14046,2.67912,24.6279,met
   tt_3v0_m40_rhigh_chigh,1.224,5.12587,5.05713,5.1494,1.8001,5.01527,5.33089,3.22876,24.8262,missed: step_high_v over 5.25
   tt_3v0_p85_rlow_clow,1.176,4.88492,4.8312,4.89949,1.39791,4.81591,5.07708,2.72927,29.8426,met
   tt_3v0_p85_rlow_clow,1.224,5.08243,5.02548,5.09565,1.38074,5.0057,5.2686,3.32968,31.7904,missed: step_high_v over 5.25
   tt_3v0_p85_rlow_chigh,1.176,4.89482,4.83441,4.9139,1.62406,4.80801,5.09951,2.53144,31.481,met
   tt_3v0_p85_rlow_chigh,1.224,5.09274,5.03175,5.10906,1.51798,5.00244,5.28712,3.08131,31.7563,missed: step_high_v over 5.25
   tt_3v0_p85_rhigh_clow,1.176,4.89522,4.83892,4.91227,1.49838,4.81576,5.09437,2.68041,26.1982,met
   tt_3v0_p85_rhigh_clow,1.224,5.09413,5.03796,5.11206,1.4547,5.00505,5.27982,3.28043,26.4377,missed: step_high_v over 5.25
   tt_3v0_p85_rhigh_chigh,1.176,4.91202,4.85376,4.92923,1.53633,4.81072,5.11969,2.53162,27.165,met
   tt_3v0_p85_rhigh_chigh,1.224,5.11258,5.05417,5.13165,1.51553,5.00627,5.31358,3.08147,27.3835,missed: step_high_v over 5.25
   tt_3v6_m40_rlow_clow,1.176,4.91228,4.85323,4.9353,1.67063,4.83361,5.09102,1.27733,28.6061,met
   tt_3v6_m40_rlow_clow,1.224,5.10565,5.04798,5.12817,1.57057,5.03001,5.26871,1.47782,31.0561,missed: step_high_v over 5.25
   tt_3v6_m40_rlow_chigh,1.176,4.91241,4.85958,4.94249,1.68783,4.83623,5.09704,2.22045,31.9408,met
   tt_3v6_m40_rlow_chigh,1.224,5.11183,5.05164,5.1325,1.58192,5.02632,5.29658,1.7296,32.1451,missed: step_high_v over 5.25
   tt_3v6_m40_rhigh_clow,1.176,4.91611,4.85609,4.94561,1.82096,4.84148,5.08821,1.68459,30.7084,met
   tt_3v6_m40_rhigh_clow,1.224,5.10917,5.05887,5.13635,1.51647,5.03507,5.30706,2.06478,28.6229,missed: step_high_v over 5.25
   tt_3v6_m40_rhigh_chigh,1.176,4.93056,4.90534,4.9559,1.02552,4.84278,5.1061,2.35139,28.9557,met
   tt_3v6_m40_rhigh_chigh,1.224,5.14661,5.12035,5.17306,1.02404,5.04026,5.31304,2.35134,28.9172,missed: step_high_v over 5.25
   tt_3v6_p85_rlow_clow,1.176,4.89669,4.84594,4.92382,1.59041,4.82699,5.0706,1.17971,33.6223,met
   tt_3v6_p85_rlow_clow,1.224,5.09278,5.03683,5.11551,1.54497,5.0225,5.27871,1.38028,33.8622,missed: step_high_v over 5.25
   tt_3v6_p85_rlow_chigh,1.176,4.90754,4.84876,4.93082,1.67226,4.82537,5.10649,1.54888,34.6949,met
   tt_3v6_p85_rlow_chigh,1.224,5.10216,5.04045,5.12911,1.73764,5.01926,5.30225,2.13355,37.6542,missed: step_high_v over 5.25
   tt_3v6_p85_rhigh_clow,1.176,4.90459,4.85047,4.92769,1.57446,4.83048,5.09748,2.3704,31.3154,met
   tt_3v6_p85_rhigh_clow,1.224,5.10493,5.04596,5.12473,1.5432,5.02753,5.28826,1.3801,31.3062,missed: step_high_v over 5.25
   tt_3v6_p85_rhigh_chigh,1.176,4.94103,4.91573,4.96646,1.02689,4.83458,5.11195,2.35274,31.4362,met
   tt_3v6_p85_rhigh_chigh,1.224,5.11456,5.08842,5.1409,1.02608,5.03023,5.3214,2.35286,32.0209,missed: step_high_v over 5.25
   ss_3v0_m40_rlow_clow,1.176,4.89783,4.84262,4.91112,1.39866,4.82329,5.09327,2.92898,26.855,met
   ss_3v0_m40_rlow_clow,1.224,5.09523,5.03861,5.10943,1.3899,5.01715,5.27017,3.52906,26.8298,missed: step_high_v over 5.25
   ss_3v0_m40_rlow_chigh,1.176,4.90599,4.84635,4.92114,1.5244,4.81979,5.09992,2.7299,26.3177,met
   ss_3v0_m40_rlow_chigh,1.224,5.10485,5.03856,5.12198,1.63404,5.0094,5.30639,3.27981,28.4127,missed: step_high_v over 5.25
   ss_3v0_m40_rhigh_clow,1.176,4.90953,4.85012,4.92859,1.59832,4.82488,5.11014,2.87996,23.3015,met
   ss_3v0_m40_rhigh_clow,1.224,5.10809,5.047,5.12856,1.59649,5.01746,5.29591,3.47947,23.4577,missed: step_high_v over 5.25
   ss_3v0_m40_rhigh_chigh,1.176,4.92718,4.85958,4.95096,1.85458,4.81974,5.14119,2.73027,24.0283,met
   ss_3v0_m40_rhigh_chigh,1.224,5.12776,5.05799,5.15132,1.82026,5.01462,5.33289,3.28042,24.2232,missed: step_high_v over 5.25
   ss_3v0_p85_rlow_clow,1.176,4.88627,4.83251,4.90013,1.38382,4.81316,5.06339,2.73211,27.4383,met
   ss_3v0_p85_rlow_clow,1.224,5.08275,5.0246,5.09816,1.44723,5.00647,5.26011,3.3808,29.3611,missed: step_high_v over 5.25
   ss_3v0_p85_rlow_chigh,1.176,4.89381,4.83291,4.91114,1.59869,4.80583,5.10588,2.58279,30.5924,met
   ss_3v0_p85_rlow_chigh,1.224,5.09335,5.02992,5.10767,1.52652,5.00121,5.29282,3.13208,30.8209,missed: step_high_v over 5.25
   ss_3v0_p85_rhigh_clow,1.176,4.89697,4.83751,4.91603,1.6033,4.81483,5.10021,2.73134,27.1196,met
   ss_3v0_p85_rhigh_clow,1.224,5.09471,5.0343,5.11094,1.50426,5.00506,5.28774,3.33094,27.3995,missed: step_high_v over 5.25
   ss_3v0_p85_rhigh_chigh,1.176,4.91335,4.8489,4.93494,1.75113,4.81515,5.12556,2.58301,26.281,met
   ss_3v0_p85_rhigh_chigh,1.224,5.1152,5.04859,5.13769,1.74184,5.0022,5.31954,3.13247,26.5354,missed: step_high_v over 5.25
   ss_3v6_m40_rlow_clow,1.176,4.91228,4.85401,4.93723,1.69412,4.84119,5.10101,1.62143,30.0695,met
   ss_3v6_m40_rlow_clow,1.224,5.10603,5.04822,5.1286,1.57419,5.02724,5.27789,1.5277,30.2826,missed: step_high_v over 5.25
   ss_3v6_m40_rlow_chigh,1.176,4.91602,4.8585,4.94092,1.67665,4.83609,5.11121,1.44799,30.9787,met
   ss_3v6_m40_rlow_chigh,1.224,5.116,5.0512,5.14087,1.75287,5.02806,5.30709,1.93948,33.5731,missed: step_high_v over 5.25
   ss_3v6_m40_rhigh_clow,1.176,4.91683,4.86489,4.94393,1.60752,4.84352,5.0978,1.97166,27.762,met
   ss_3v6_m40_rhigh_clow,1.224,5.11199,5.05725,5.13525,1.52573,5.03299,5.28625,2.26664,27.7598,missed: step_high_v over 5.25
   ss_3v6_m40_rhigh_chigh,1.176,4.94572,4.9205,4.97114,1.0239,4.84023,5.1178,2.35099,28.0079,met
   ss_3v6_m40_rhigh_chigh,1.224,5.12168,5.05902,5.14596,1.69762,5.03423,5.32657,2.29302,30.9534,missed: step_high_v over 5.25
   ss_3v6_p85_rlow_clow,1.176,4.9049,4.84652,4.92803,1.66173,4.82691,5.08536,1.22985,30.2952,met
   ss_3v6_p85_rlow_clow,1.224,5.09591,5.03939,5.11817,1.54613,5.02366,5.26413,1.43014,32.5197,missed: step_high_v over 5.25
   ss_3v6_p85_rlow_chigh,1.176,4.9049,4.84651,4.93603,1.8251,4.82499,5.08667,2.09801,36.2184,met
   ss_3v6_p85_rlow_chigh,1.224,5.10285,5.04366,5.12499,1.59383,5.02255,5.28794,1.66194,33.6713,missed: step_high_v over 5.25
   ss_3v6_p85_rhigh_clow,1.176,4.90796,4.84978,4.93743,1.78572,4.83253,5.08106,1.68887,32.2702,met
   ss_3v6_p85_rhigh_clow,1.224,5.10016,5.0495,5.12659,1.51158,5.02747,5.30189,2.09529,30.208,missed: step_high_v over 5.25
   ss_3v6_p85_rhigh_chigh,1.176,4.91713,4.89198,4.94246,1.02659,4.83176,5.13199,2.35286,30.6903,met
   ss_3v6_p85_rhigh_chigh,1.224,5.1347,5.10846,5.16113,1.02584,5.02937,5.30342,2.35286,30.4092,missed: step_high_v over 5.25
   ff_3v0_m40_rlow_clow,1.176,4.89288,4.83987,4.9057,1.34536,4.81966,5.07168,2.77796,26.5401,met
   ff_3v0_m40_rlow_clow,1.224,5.09208,5.0349,5.10537,1.38404,5.01425,5.27937,3.42695,29.8201,missed: step_high_v over 5.25
   ff_3v0_m40_rlow_chigh,1.176,4.90246,4.84352,4.91766,1.51238,4.81731,5.09627,2.62747,27.8274,met
   ff_3v0_m40_rlow_chigh,1.224,5.10289,5.03984,5.11694,1.51094,5.0092,5.30071,3.17788,29.8482,missed: step_high_v over 5.25
   ff_3v0_m40_rhigh_clow,1.176,4.90353,4.84616,4.91994,1.50453,4.8251,5.10903,2.77728,26.2314,met
   ff_3v0_m40_rhigh_clow,1.224,5.10373,5.04409,5.12418,1.56932,5.01698,5.29137,3.37725,24.7808,missed: step_high_v over 5.25
   ff_3v0_m40_rhigh_chigh,1.176,4.92255,4.85401,4.9477,1.9032,4.81898,5.13803,2.62803,25.4805,met
   ff_3v0_m40_rhigh_chigh,1.224,5.12356,5.05619,5.14595,1.752,5.01703,5.32747,3.178,25.6307,missed: step_high_v over 5.25
   ff_3v0_p85_rlow_clow,1.176,4.88475,4.83179,4.89763,1.34773,4.81202,5.06917,2.67907,30.7928,met
   ff_3v0_p85_rlow_clow,1.224,5.08064,5.02435,5.09428,1.37648,5.00559,5.26078,3.27926,32.7404,missed: step_high_v over 5.25
   ff_3v0_p85_rlow_chigh,1.176,4.89405,4.83729,4.90739,1.43233,4.8082,5.09046,2.48127,30.5086,met
   ff_3v0_p85_rlow_chigh,1.224,5.09228,5.02912,5.11024,1.59297,5.00141,5.29552,3.0303,32.6416,missed: step_high_v over 5.25
   ff_3v0_p85_rhigh_clow,1.176,4.89331,4.83851,4.9058,1.37515,4.81252,5.08764,2.62945,27.1421,met
   ff_3v0_p85_rhigh_clow,1.224,5.0924,5.0323,5.10596,1.4466,5.00688,5.28849,3.22923,29.1847,missed: step_high_v over 5.25
   ff_3v0_p85_rhigh_chigh,1.176,4.91017,4.86007,4.92483,1.31879,4.81198,5.11186,2.48123,28.1225,met
   ff_3v0_p85_rhigh_chigh,1.224,5.1115,5.04535,5.12589,1.57565,5.00796,5.32341,3.03066,30.4587,missed: step_high_v over 5.25
   ff_3v6_m40_rlow_clow,1.176,4.90672,4.85513,4.93332,1.59348,4.83527,5.07956,1.2268,29.4057,met
   ff_3v6_m40_rlow_clow,1.224,5.10111,5.0443,5.12433,1.5688,5.02756,5.28649,1.42729,31.7857,missed: step_high_v over 5.25
   ff_3v6_m40_rlow_chigh,1.176,4.9163,4.85443,4.93955,1.73132,4.83095,5.11886,1.73578,32.7117,met
   ff_3v6_m40_rlow_chigh,1.224,5.10821,5.05488,5.13621,1.59219,5.02693,5.28439,1.37723,32.9718,missed: step_high_v over 5.25
   ff_3v6_m40_rhigh_clow,1.176,4.9162,4.85901,4.93776,1.60192,4.83916,5.10936,1.22668,29.1619,met
   ff_3v6_m40_rhigh_clow,1.224,5.11498,5.05405,5.13622,1.60641,5.03059,5.29638,1.42714,29.0353,missed: step_high_v over 5.25
   ff_3v6_m40_rhigh_chigh,1.176,4.92155,4.86508,4.94749,1.67426,4.84282,5.12868,2.07069,32.5458,met
   ff_3v6_m40_rhigh_chigh,1.224,5.13015,5.10395,5.15653,1.0249,5.03414,5.30092,2.35153,30.1513,missed: step_high_v over 5.25
   ff_3v6_p85_rlow_clow,1.176,4.89894,4.84248,4.92327,1.64908,4.82911,5.08578,1.55492,34.8045,met
   ff_3v6_p85_rlow_clow,1.224,5.09337,5.03652,5.11722,1.58436,5.02156,5.26362,1.37828,34.5848,missed: step_high_v over 5.25
   ff_3v6_p85_rlow_chigh,1.176,4.90252,4.85148,4.93361,1.67515,4.82423,5.0853,2.1462,35.9628,met
   ff_3v6_p85_rlow_chigh,1.224,5.10184,5.04314,5.12406,1.58608,5.02189,5.28583,1.66287,35.7428,missed: step_high_v over 5.25
   ff_3v6_p85_rhigh_clow,1.176,4.90363,4.85446,4.93199,1.58111,4.83252,5.08138,1.85551,32.2413,met
   ff_3v6_p85_rhigh_clow,1.224,5.09843,5.04754,5.12356,1.49097,5.02097,5.30072,2.16653,32.1797,missed: step_high_v over 5.25
   ff_3v6_p85_rhigh_chigh,1.176,4.9167,4.89154,4.94202,1.02665,4.8314,5.13056,2.35354,32.8844,met
   ff_3v6_p85_rhigh_chigh,1.224,5.13321,5.10689,5.15963,1.02754,5.02821,5.30116,2.35377,32.3077,missed: step_high_v over 5.25
   sf_3v0_m40_rlow_clow,1.176,4.88966,4.83798,4.90371,1.34416,4.81907,5.0663,2.7283,25.8363,met
   sf_3v0_m40_rlow_clow,1.224,5.08765,5.03194,5.10058,1.34919,5.01132,5.27572,3.37755,29.0204,missed: step_high_v over 5.25
   sf_3v0_m40_rlow_chigh,1.176,4.90056,4.83988,4.91879,1.6102,4.81519,5.11033,2.57871,28.9958,met
   sf_3v0_m40_rlow_chigh,1.224,5.10014,5.03798,5.11712,1.55177,5.00835,5.29455,3.12837,29.1801,missed: step_high_v over 5.25
   sf_3v0_m40_rhigh_clow,1.176,4.90123,4.84416,4.91977,1.54274,4.81976,5.10308,2.72765,25.5326,met
   sf_3v0_m40_rhigh_clow,1.224,5.10028,5.04532,5.11943,1.45302,5.01347,5.2872,3.32759,24.1471,missed: step_high_v over 5.25
   sf_3v0_m40_rhigh_chigh,1.176,4.91967,4.85635,4.94048,1.71017,4.82033,5.1307,2.57915,24.683,met
   sf_3v0_m40_rhigh_chigh,1.224,5.12017,5.05795,5.14033,1.60894,5.01072,5.32206,3.12875,24.9261,missed: step_high_v over 5.25
   sf_3v0_p85_rlow_clow,1.176,4.88055,4.82815,4.89319,1.33258,4.80724,5.06024,2.62992,28.3085,met
   sf_3v0_p85_rlow_clow,1.224,5.07786,5.02225,5.09194,1.37252,5.00253,5.25343,3.22992,30.2178,missed: step_high_v over 5.25
   sf_3v0_p85_rlow_chigh,1.176,4.88884,4.82924,4.90614,1.57295,4.80671,5.10078,2.43242,31.7324,met
   sf_3v0_p85_rlow_chigh,1.224,5.08945,5.02828,5.10338,1.47553,4.99773,5.28595,2.98229,31.8001,missed: step_high_v over 5.25
   sf_3v0_p85_rhigh_clow,1.176,4.88897,4.83604,4.9053,1.41661,4.81082,5.07752,2.58102,26.4242,met
   sf_3v0_p85_rhigh_clow,1.224,5.08886,5.03087,5.10473,1.45124,5.00076,5.28103,3.18053,28.2356,missed: step_high_v over 5.25
   sf_3v0_p85_rhigh_chigh,1.176,4.90942,4.84678,4.93028,1.70078,4.81161,5.12081,2.48107,27.2361,met
   sf_3v0_p85_rhigh_chigh,1.224,5.10989,5.04484,5.13234,1.71227,5.00413,5.31419,3.03055,27.4728,missed: step_high_v over 5.25
   sf_3v6_m40_rlow_clow,1.176,4.9063,4.8484,4.93235,1.71096,4.83378,5.09313,1.58949,30.7873,met
   sf_3v6_m40_rlow_clow,1.224,5.09902,5.04101,5.12292,1.60635,5.02048,5.27013,1.42667,30.8219,missed: step_high_v over 5.25
   sf_3v6_m40_rlow_chigh,1.176,4.91074,4.85837,4.94031,1.66873,4.82929,5.09586,2.25771,31.6675,met
   sf_3v6_m40_rlow_chigh,1.224,5.10867,5.04651,5.12821,1.59937,5.02531,5.2957,1.7873,31.9962,missed: step_high_v over 5.25
   sf_3v6_m40_rhigh_clow,1.176,4.90983,4.85931,4.93741,1.59056,4.83555,5.0892,1.93525,28.2855,met
   sf_3v6_m40_rhigh_clow,1.224,5.10574,5.05369,5.13028,1.50023,5.02604,5.30773,2.19678,28.2976,missed: step_high_v over 5.25
   sf_3v6_m40_rhigh_chigh,1.176,4.93023,4.90511,4.95559,1.02379,4.8424,5.10502,2.35107,28.6746,met
   sf_3v6_m40_rhigh_chigh,1.224,5.14599,5.11974,5.17245,1.02438,5.0332,5.31155,2.35162,28.8495,missed: step_high_v over 5.25
   sf_3v6_p85_rlow_clow,1.176,4.89184,4.84056,4.91841,1.59142,4.82533,5.06375,1.12926,33.4903,met
   sf_3v6_p85_rlow_clow,1.224,5.08925,5.03433,5.11116,1.50964,5.01661,5.27217,1.33002,33.6859,missed: step_high_v over 5.25
   sf_3v6_p85_rlow_chigh,1.176,4.90132,4.84434,4.92625,1.67108,4.82258,5.09726,1.44079,34.8696,met
   sf_3v6_p85_rlow_chigh,1.224,5.10185,5.0363,5.12768,1.79114,5.01542,5.29396,1.91737,34.9247,missed: step_high_v over 5.25
   sf_3v6_p85_rhigh_clow,1.176,4.90105,4.84808,4.92538,1.57715,4.82847,5.09063,2.25299,31.0082,met
   sf_3v6_p85_rhigh_clow,1.224,5.09839,5.0397,5.11672,1.5107,5.02032,5.28169,1.32976,31.1413,missed: step_high_v over 5.25
   sf_3v6_p85_rhigh_chigh,1.176,4.92986,4.90463,4.95528,1.02748,4.82946,5.10257,2.35538,31.3891,met
   sf_3v6_p85_rhigh_chigh,1.224,5.10898,5.04804,5.13021,1.60842,5.02583,5.31278,2.21089,34.7274,missed: step_high_v over 5.25
   fs_3v0_m40_rlow_clow,1.176,4.90338,4.84738,4.91843,1.44908,4.82934,5.09165,2.97908,27.37,met
   fs_3v0_m40_rlow_clow,1.224,5.09965,5.04085,5.11343,1.42309,5.01999,5.28429,3.62804,29.1502,missed: step_high_v over 5.25
   fs_3v0_m40_rlow_chigh,1.176,4.91024,4.85197,4.92859,1.5603,4.82126,5.10037,2.77989,26.8486,met
   fs_3v0_m40_rlow_chigh,1.224,5.10941,5.04347,5.12344,1.56512,5.01521,5.30718,3.32953,28.9677,missed: step_high_v over 5.25
   fs_3v0_m40_rhigh_clow,1.176,4.91523,4.8586,4.92792,1.41015,4.8284,5.10899,2.97845,23.8243,met
   fs_3v0_m40_rhigh_clow,1.224,5.11201,5.04793,5.12813,1.56872,5.02313,5.30978,3.57834,25.6577,missed: step_high_v over 5.25
   fs_3v0_m40_rhigh_chigh,1.176,4.92955,4.86339,4.95187,1.79477,4.82527,5.14181,2.78004,24.5905,met
   fs_3v0_m40_rhigh_chigh,1.224,5.13045,5.06449,5.15241,1.71361,5.01705,5.33361,3.32954,24.7931,missed: step_high_v over 5.25
   fs_3v0_p85_rlow_clow,1.176,4.89042,4.83728,4.90231,1.32967,4.81739,5.06772,2.78156,28.1062,met
   fs_3v0_p85_rlow_clow,1.224,5.08786,5.03108,5.10196,1.39318,5.01042,5.26313,3.43021,30.046,missed: step_high_v over 5.25
   fs_3v0_p85_rlow_chigh,1.176,4.89775,4.84099,4.91361,1.48255,4.81256,5.09057,2.63161,29.3625,met
   fs_3v0_p85_rlow_chigh,1.224,5.09784,5.0332,5.11323,1.56985,5.00351,5.29814,3.18152,31.5877,missed: step_high_v over 5.25
   fs_3v0_p85_rhigh_clow,1.176,4.90142,4.84248,4.92117,1.60556,4.81986,5.10488,2.78079,27.96,met
   fs_3v0_p85_rhigh_clow,1.224,5.10073,5.0411,5.12001,1.54697,5.00852,5.28986,3.38046,28.0939,missed: step_high_v over 5.25
   fs_3v0_p85_rhigh_chigh,1.176,4.91846,4.85281,4.94153,1.80382,4.81641,5.132,2.63171,26.9401,met
   fs_3v0_p85_rhigh_chigh,1.224,5.1195,5.05236,5.14251,1.76089,5.00774,5.32436,3.18165,27.2139,missed: step_high_v over 5.25
   fs_3v6_m40_rlow_clow,1.176,4.91322,4.85941,4.9396,1.63203,4.84318,5.0817,1.32786,31.0329,met
   fs_3v6_m40_rlow_clow,1.224,5.10776,5.05011,5.13057,1.57528,5.03629,5.2894,1.57728,31.1403,missed: step_high_v over 5.25
   fs_3v6_m40_rlow_chigh,1.176,4.9214,4.85694,4.94822,1.85476,4.83699,5.12633,1.81581,31.956,met
   fs_3v6_m40_rlow_chigh,1.224,5.11282,5.05711,5.13918,1.60521,5.03181,5.29124,1.47827,32.0381,missed: step_high_v over 5.25
   fs_3v6_m40_rhigh_clow,1.176,4.92233,4.86617,4.94445,1.59037,4.84646,5.11421,1.32757,28.5328,met
   fs_3v6_m40_rhigh_clow,1.224,5.11947,5.05904,5.13786,1.53967,5.03859,5.29973,1.57714,28.6919,missed: step_high_v over 5.25
   fs_3v6_m40_rhigh_chigh,1.176,4.9271,4.86965,4.95295,1.69074,4.84661,5.13749,2.18145,31.7966,met
   fs_3v6_m40_rhigh_chigh,1.224,5.13832,5.11202,5.16473,1.02595,5.04032,5.30808,2.35124,28.7083,missed: step_high_v over 5.25
   fs_3v6_p85_rlow_clow,1.176,4.90311,4.84898,4.93034,1.65929,4.83356,5.07064,1.23033,33.7101,met
   fs_3v6_p85_rlow_clow,1.224,5.09835,5.04223,5.12104,1.54573,5.02547,5.27971,1.4789,33.7533,missed: step_high_v over 5.25
   fs_3v6_p85_rlow_chigh,1.176,4.90971,4.8511,4.93295,1.66705,4.8344,5.10922,1.55166,34.856,met
   fs_3v6_p85_rlow_chigh,1.224,5.10644,5.04474,5.13188,1.70631,5.02657,5.30546,2.10382,37.5223,missed: step_high_v over 5.25
   fs_3v6_p85_rhigh_clow,1.176,4.91068,4.85813,4.93536,1.57283,4.83605,5.09849,2.2126,31.158,met
   fs_3v6_p85_rhigh_clow,1.224,5.10802,5.04943,5.12633,1.50541,5.03193,5.2897,1.4304,31.2154,missed: step_high_v over 5.25
   fs_3v6_p85_rhigh_chigh,1.176,4.94382,4.91858,4.96927,1.02528,4.83759,5.11481,2.35262,31.4118,met
   fs_3v6_p85_rhigh_chigh,1.224,5.11763,5.09143,5.14397,1.02658,5.03303,5.32444,2.35266,31.7481,missed: step_high_v over 5.25

.. csv-table:: Terminal voltage, junctions and transfers at every corner and VREF
   :header: "Corner", "VREF", "vpump_over_vdd_v", "vmax_v", "well_forward_v", "well_forward_ramp_v", "low_decisions", "transfers", "decisions_without_one_transfer", "transfers_not_asked", "transfers_per_low", "dead_time_min_ns", "dead_time_mean_ns", "Failure"
   :widths: 18 5 6 6 6 6 6 6 6 6 6 6 19

   tt_3v0_m40_rlow_clow,1.176,-0.00992952,5.09603,0.219644,0.209654,68,68,0,0,1,3.456,3.8163,
   tt_3v0_m40_rlow_clow,1.224,-0.00992802,5.29758,0.229651,0.209653,82,82,0,0,1,3.577,3.82323,
   tt_3v0_m40_rlow_chigh,1.176,-0.00844036,5.09951,0.184136,0.178918,62,62,0,0,1,4.539,4.93713,
   tt_3v0_m40_rlow_chigh,1.224,-0.00855925,5.30432,0.185849,0.178918,75,75,0,0,1,4.489,4.90942,
   tt_3v0_m40_rhigh_clow,1.176,-0.00963008,5.11064,0.185173,0.209363,65,65,0,0,1,3.532,3.83493,
   tt_3v0_m40_rhigh_clow,1.224,-0.00970837,5.29447,0.19751,0.209363,79,79,0,0,1,3.583,3.81615,
   tt_3v0_m40_rhigh_chigh,1.176,-0.00823879,5.14055,0.17892,0.178627,60,60,0,1.42109E-14,1,4.685,4.95741,
   tt_3v0_m40_rhigh_chigh,1.224,-0.00835872,5.33098,0.186746,0.178627,73,73,0,0,1,4.579,4.90735,
   tt_3v0_p85_rlow_clow,1.176,-0.010404,5.07722,0.211099,0.172655,66,66,0,1.42109E-14,1,4.399,4.91531,
   tt_3v0_p85_rlow_clow,1.224,-0.0104491,5.27862,0.225643,0.172654,80,80,0,0,1,4.625,4.87076,
   tt_3v0_p85_rlow_chigh,1.176,-0.00896513,5.09965,0.194581,0.147561,60,60,0,-7.10543E-15,1,5.816,6.22603,
   tt_3v0_p85_rlow_chigh,1.224,-0.00896812,5.28726,0.198209,0.14756,72,72,0,0,1,5.701,6.20636,
   tt_3v0_p85_rhigh_clow,1.176,-0.0101284,5.09647,0.210366,0.172434,63,63,0,0,1,4.491,4.93345,
   tt_3v0_p85_rhigh_clow,1.224,-0.0101736,5.27995,0.210387,0.172434,76,76,0,0,1,4.404,4.87032,
   tt_3v0_p85_rhigh_chigh,1.176,-0.00871632,5.1198,0.190653,0.147335,58,58,0,-7.10543E-15,1,5.928,6.24227,
   tt_3v0_p85_rhigh_chigh,1.224,-0.00872353,5.3137,0.192197,0.147334,70,70,0,0,1,5.87,6.21416,
   tt_3v6_m40_rlow_clow,1.176,-0.0125119,5.14078,0.213176,0.211804,32,32,0,0,1,3.113,3.21465,
   tt_3v6_m40_rlow_clow,1.224,-0.0124547,5.30358,0.218058,0.211804,37,37,0,0,1,3.08,3.20041,
   tt_3v6_m40_rlow_chigh,1.176,-0.0106988,5.16873,0.212579,0.180784,29,29,0,-3.55271E-15,1,3.905,4.06753,
   tt_3v6_m40_rlow_chigh,1.224,-0.0106926,5.3387,0.220826,0.180784,34,34,0,0,1,3.877,4.04493,
   tt_3v6_m40_rhigh_clow,1.176,-0.0122152,5.15477,0.222064,0.211542,30,30,0,3.55271E-15,1,3.093,3.19554,
   tt_3v6_m40_rhigh_clow,1.224,-0.0121608,5.36571,0.219064,0.211542,35,35,0,0,1,3.057,3.20361,
   tt_3v6_m40_rhigh_chigh,1.176,-0.0104455,5.18125,0.213312,0.180515,28,28,0,0,1,3.912,4.06341,
   tt_3v6_m40_rhigh_chigh,1.224,-0.0103929,5.39593,0.214444,0.180514,33,33,0,0,1,3.889,4.03922,
   tt_3v6_p85_rlow_clow,1.176,-0.012964,5.137,0.250816,0.175625,30,30,0,0,1,4.015,4.16039,
   tt_3v6_p85_rlow_clow,1.224,-0.0130247,5.35907,0.250668,0.175624,36,36,0,0,1,3.979,4.15269,
   tt_3v6_p85_rlow_chigh,1.176,-0.0111923,5.17573,0.238809,0.150163,28,28,0,-3.55271E-15,1,5.085,5.32317,
   tt_3v6_p85_rlow_chigh,1.224,-0.0111179,5.37896,0.244079,0.150163,33,33,0,7.10543E-15,1,5.077,5.32649,
   tt_3v6_p85_rhigh_clow,1.176,-0.0126303,5.19545,0.251375,0.175422,29,29,0,7.10543E-15,1,4.005,4.15969,
   tt_3v6_p85_rhigh_clow,1.224,-0.0127031,5.36088,0.251236,0.175422,34,34,0,0,1,3.968,4.12667,
   tt_3v6_p85_rhigh_chigh,1.176,-0.0108888,5.2272,0.24113,0.149949,27,27,0,0,1,5.114,5.30894,
   tt_3v6_p85_rhigh_chigh,1.224,-0.0108366,5.39119,0.244147,0.149949,31,31,0,0,1,5.111,5.33485,
   ss_3v0_m40_rlow_clow,1.176,-0.00976428,5.09338,0.201619,0.220699,69,69,0,0,1,3.905,4.25987,
   ss_3v0_m40_rlow_clow,1.224,-0.00969717,5.29584,0.225927,0.220698,83,83,0,0,1,4.026,4.26781,
   ss_3v0_m40_rlow_chigh,1.176,-0.0083264,5.10003,0.183679,0.187831,63,63,0,0,1,5.033,5.51699,
   ss_3v0_m40_rlow_chigh,1.224,-0.00833554,5.30651,0.181681,0.187831,76,76,0,0,1,5.164,5.47917,
   ss_3v0_m40_rhigh_clow,1.176,-0.00950653,5.11024,0.192237,0.220383,67,67,0,0,1,3.967,4.26978,
   ss_3v0_m40_rhigh_clow,1.224,-0.00943897,5.29601,0.194881,0.220383,80,80,0,0,1,4.07,4.27229,
   ss_3v0_m40_rhigh_chigh,1.176,-0.00810148,5.14129,0.175837,0.187518,62,62,0,-7.10543E-15,1,5.338,5.54476,
   ss_3v0_m40_rhigh_chigh,1.224,-0.00811119,5.33298,0.174562,0.187517,74,74,0,1.42109E-14,1,5.272,5.48237,
   ss_3v0_p85_rlow_clow,1.176,-0.0102506,5.0876,0.22168,0.183182,66,66,0,0,1,4.998,5.45689,
   ss_3v0_p85_rlow_clow,1.224,-0.0103572,5.2887,0.229139,0.183182,80,80,0,0,1,5.192,5.49105,
   ss_3v0_p85_rlow_chigh,1.176,-0.00882444,5.10603,0.189519,0.156381,60,60,0,0,1,6.476,6.96634,
   ss_3v0_p85_rlow_chigh,1.224,-0.00887675,5.29298,0.189934,0.156381,73,73,0,0,1,6.367,6.90738,
   ss_3v0_p85_rhigh_clow,1.176,-0.00996787,5.10033,0.205633,0.182942,64,64,0,0,1,5.035,5.47267,
   ss_3v0_p85_rhigh_clow,1.224,-0.0100776,5.28787,0.206118,0.182941,77,77,0,0,1,5.014,5.47414,
   ss_3v0_p85_rhigh_chigh,1.176,-0.00856992,5.12568,0.190029,0.156136,59,59,0,7.10543E-15,1,6.592,6.98216,
   ss_3v0_p85_rhigh_chigh,1.224,-0.00862404,5.31967,0.190221,0.156136,71,71,0,0,1,6.664,6.9228,
   ss_3v6_m40_rlow_clow,1.176,-0.0121907,5.14212,0.212676,0.222796,33,33,0,0,1,3.404,3.52161,
   ss_3v6_m40_rlow_clow,1.224,-0.0122083,5.30469,0.210901,0.222796,38,38,0,7.10543E-15,1,3.37,3.51102,
   ss_3v6_m40_rlow_chigh,1.176,-0.0104633,5.13119,0.204834,0.189728,30,30,0,-3.55271E-15,1,4.289,4.46497,
   ss_3v6_m40_rlow_chigh,1.224,-0.0104506,5.34716,0.213105,0.189728,35,35,0,0,1,4.283,4.45049,
   ss_3v6_m40_rhigh_clow,1.176,-0.011906,5.15963,0.20718,0.222514,31,31,0,-3.55271E-15,1,3.41,3.50903,
   ss_3v6_m40_rhigh_clow,1.224,-0.0118968,5.3614,0.210809,0.222514,36,36,0,0,1,3.384,3.51134,
   ss_3v6_m40_rhigh_chigh,1.176,-0.0102082,5.20752,0.209446,0.189439,29,29,0,0,1,4.289,4.44623,
   ss_3v6_m40_rhigh_chigh,1.224,-0.0101965,5.36146,0.214679,0.189439,34,34,0,7.10543E-15,1,4.285,4.44378,
   ss_3v6_p85_rlow_clow,1.176,-0.0128073,5.15055,0.242488,0.186159,31,31,0,-3.55271E-15,1,4.432,4.59531,
   ss_3v6_p85_rlow_clow,1.224,-0.0128031,5.33347,0.243596,0.186159,36,36,0,7.10543E-15,1,4.385,4.5598,
   ss_3v6_p85_rlow_chigh,1.176,-0.010929,5.17477,0.223665,0.158984,28,28,0,3.55271E-15,1,5.597,5.788,
   ss_3v6_p85_rlow_chigh,1.224,-0.0109057,5.35199,0.220519,0.158983,33,33,0,0,1,5.58,5.77039,
   ss_3v6_p85_rhigh_clow,1.176,-0.0124842,5.18619,0.245539,0.185939,29,29,0,0,1,4.429,4.57325,
   ss_3v6_p85_rhigh_clow,1.224,-0.0124741,5.37024,0.246069,0.185939,34,34,0,0,1,4.407,4.56914,
   ss_3v6_p85_rhigh_chigh,1.176,-0.0106412,5.18811,0.221385,0.158753,27,27,0,3.55271E-15,1,5.598,5.79844,
   ss_3v6_p85_rhigh_chigh,1.224,-0.0106214,5.40578,0.220606,0.158753,32,32,0,0,1,5.519,5.74497,
   ff_3v0_m40_rlow_clow,1.176,-0.0101263,5.08025,0.220204,0.199004,67,67,0,1.42109E-14,1,3.126,3.45409,
   ff_3v0_m40_rlow_clow,1.224,-0.0101453,5.28627,0.222155,0.199004,81,81,0,0,1,3.188,3.44695,
   ff_3v0_m40_rlow_chigh,1.176,-0.00868059,5.09636,0.188472,0.169924,61,61,0,7.10543E-15,1,4.181,4.46109,
   ff_3v0_m40_rlow_chigh,1.224,-0.00867879,5.30081,0.192715,0.169924,74,74,0,0,1,4.106,4.43983,
   ff_3v0_m40_rhigh_clow,1.176,-0.00988011,5.10911,0.18626,0.198735,64,64,0,0,1,3.179,3.46551,
   ff_3v0_m40_rhigh_clow,1.224,-0.0099009,5.29146,0.201149,0.198735,78,78,0,0,1,3.121,3.43877,
   ff_3v0_m40_rhigh_chigh,1.176,-0.00846667,5.13811,0.18812,0.169655,59,59,0,-7.10543E-15,1,4.243,4.47288,
   ff_3v0_m40_rhigh_chigh,1.224,-0.00846611,5.32755,0.184128,0.169655,72,72,0,1.42109E-14,1,4.086,4.45083,
   ff_3v0_p85_rlow_clow,1.176,-0.0107251,5.08047,0.219444,0.162223,65,65,0,0,1,4.044,4.3995,
   ff_3v0_p85_rlow_clow,1.224,-0.0107114,5.2923,0.231761,0.162222,79,79,0,0,1,4.152,4.3915,
   ff_3v0_p85_rlow_chigh,1.176,-0.00909353,5.09736,0.206546,0.138794,59,59,0,0,1,5.39,5.61462,
   ff_3v0_p85_rlow_chigh,1.224,-0.00914694,5.29565,0.206574,0.138793,72,72,0,0,1,5.114,5.57735,
   ff_3v0_p85_rhigh_clow,1.176,-0.0104535,5.10175,0.21572,0.162022,62,62,0,0,1,4.086,4.4111,
   ff_3v0_p85_rhigh_clow,1.224,-0.0104718,5.2886,0.214221,0.162021,76,76,0,0,1,4.01,4.39132,
   ff_3v0_p85_rhigh_chigh,1.176,-0.00885601,5.11772,0.207633,0.138586,57,57,0,0,1,5.283,5.61698,
   ff_3v0_p85_rhigh_chigh,1.224,-0.00890091,5.32352,0.205868,0.138586,70,70,0,0,1,5.249,5.57548,
   ff_3v6_m40_rlow_clow,1.176,-0.0127359,5.12716,0.217164,0.201221,31,31,0,7.10543E-15,1,2.862,2.95795,
   ff_3v6_m40_rlow_clow,1.224,-0.0127746,5.33274,0.217958,0.201221,37,37,0,0,1,2.829,2.94948,
   ff_3v6_m40_rlow_chigh,1.176,-0.0109559,5.1542,0.215692,0.171745,29,29,0,0,1,3.621,3.76053,
   ff_3v6_m40_rlow_chigh,1.224,-0.010903,5.32721,0.213549,0.171745,33,33,0,0,1,3.603,3.73666,
   ff_3v6_m40_rhigh_clow,1.176,-0.012446,5.15063,0.221455,0.200978,30,30,0,0,1,2.857,2.96273,
   ff_3v6_m40_rhigh_clow,1.224,-0.0124433,5.35352,0.217532,0.200978,35,35,0,0,1,2.839,2.94891,
   ff_3v6_m40_rhigh_chigh,1.176,-0.0107083,5.16612,0.212065,0.171495,28,28,0,7.10543E-15,1,3.622,3.74309,
   ff_3v6_m40_rhigh_chigh,1.224,-0.0106328,5.38422,0.215727,0.171494,32,32,0,0,1,3.59,3.73195,
   ff_3v6_p85_rlow_clow,1.176,-0.0133298,5.17946,0.254324,0.165184,30,30,0,3.55271E-15,1,3.698,3.83663,
   ff_3v6_p85_rlow_clow,1.224,-0.013376,5.35152,0.253573,0.165184,35,35,0,0,1,3.646,3.78332,
   ff_3v6_p85_rlow_chigh,1.176,-0.0114724,5.2111,0.24684,0.141399,27,27,0,3.55271E-15,1,4.643,4.84465,
   ff_3v6_p85_rlow_chigh,1.224,-0.0113597,5.36267,0.245723,0.141398,32,32,0,0,1,4.629,4.87185,
   ff_3v6_p85_rhigh_clow,1.176,-0.0130097,5.19813,0.25414,0.164999,28,28,0,3.55271E-15,1,3.711,3.8176,
   ff_3v6_p85_rhigh_clow,1.224,-0.0130574,5.39889,0.253592,0.164999,33,33,0,0,1,3.64,3.79307,
   ff_3v6_p85_rhigh_chigh,1.176,-0.0112002,5.20118,0.244955,0.1412,26,26,0,0,1,4.647,4.8467,
   ff_3v6_p85_rhigh_chigh,1.224,-0.0110831,5.41245,0.246427,0.1412,31,31,0,0,1,4.634,4.86579,
   sf_3v0_m40_rlow_clow,1.176,-0.00972624,5.08469,0.215197,0.226899,66,66,0,0,1,3.489,3.92164,
   sf_3v0_m40_rlow_clow,1.224,-0.00978981,5.27583,0.214024,0.226899,80,80,0,0,1,3.59,3.89586,
   sf_3v0_m40_rlow_chigh,1.176,-0.00830129,5.11044,0.177543,0.193722,61,61,0,-7.10543E-15,1,4.715,5.11369,
   sf_3v0_m40_rlow_chigh,1.224,-0.00834005,5.29466,0.191198,0.193722,73,73,0,0,1,4.618,5.09522,
   sf_3v0_m40_rhigh_clow,1.176,-0.00945898,5.10317,0.185117,0.226565,64,64,0,0,1,3.541,3.93851,
   sf_3v0_m40_rhigh_clow,1.224,-0.00959364,5.2873,0.197946,0.226565,77,77,0,0,1,3.494,3.88494,
   sf_3v0_m40_rhigh_chigh,1.176,-0.00806921,5.13079,0.176135,0.193394,59,59,0,1.42109E-14,1,4.895,5.11167,
   sf_3v0_m40_rhigh_chigh,1.224,-0.00814575,5.32216,0.173453,0.193393,71,71,0,0,1,4.717,5.11784,
   sf_3v0_p85_rlow_clow,1.176,-0.0102256,5.06801,0.219752,0.189109,64,64,0,0,1,4.513,4.99468,
   sf_3v0_p85_rlow_clow,1.224,-0.010263,5.28542,0.232372,0.189109,78,78,0,0,1,4.391,4.97147,
   sf_3v0_p85_rlow_chigh,1.176,-0.0088129,5.10093,0.184597,0.161617,58,58,0,-7.10543E-15,1,5.894,6.43332,
   sf_3v0_p85_rlow_chigh,1.224,-0.00879555,5.2861,0.19625,0.161617,71,71,0,0,1,5.828,6.35621,
   sf_3v0_p85_rhigh_clow,1.176,-0.00994462,5.08535,0.206425,0.188853,61,61,0,0,1,4.589,5.00882,
   sf_3v0_p85_rhigh_clow,1.224,-0.00998348,5.28116,0.211102,0.188853,75,75,0,0,1,4.493,4.97699,
   sf_3v0_p85_rhigh_chigh,1.176,-0.00862522,5.12093,0.185871,0.161359,57,57,0,0,1,6.067,6.45741,
   sf_3v0_p85_rhigh_chigh,1.224,-0.00854781,5.31432,0.189201,0.161359,69,69,0,1.42109E-14,1,5.98,6.38461,
   sf_3v6_m40_rlow_clow,1.176,-0.0123279,5.15146,0.214768,0.229016,31,31,0,3.55271E-15,1,3.19,3.30572,
   sf_3v6_m40_rlow_clow,1.224,-0.0123119,5.30836,0.218779,0.229016,36,36,0,7.10543E-15,1,3.182,3.29233,
   sf_3v6_m40_rlow_chigh,1.176,-0.0105023,5.16927,0.198993,0.195518,28,28,0,0,1,4.015,4.16591,
   sf_3v6_m40_rlow_chigh,1.224,-0.0104255,5.3401,0.21046,0.195518,33,33,0,7.10543E-15,1,4.021,4.1701,
   sf_3v6_m40_rhigh_clow,1.176,-0.0120077,5.16167,0.213849,0.228717,29,29,0,0,1,3.176,3.2985,
   sf_3v6_m40_rhigh_clow,1.224,-0.011952,5.36676,0.214045,0.228717,34,34,0,0,1,3.16,3.30098,
   sf_3v6_m40_rhigh_chigh,1.176,-0.010229,5.17806,0.213754,0.195216,27,27,0,0,1,4.006,4.16588,
   sf_3v6_m40_rhigh_chigh,1.224,-0.0101772,5.39553,0.206761,0.195215,32,32,0,0,1,3.98,4.17331,
   sf_3v6_p85_rlow_clow,1.176,-0.0128628,5.14539,0.246276,0.19198,30,30,0,3.55271E-15,1,4.102,4.25378,
   sf_3v6_p85_rlow_clow,1.224,-0.012856,5.34768,0.24715,0.19198,35,35,0,0,1,4.058,4.23275,
   sf_3v6_p85_rlow_chigh,1.176,-0.0109575,5.14893,0.237912,0.164121,27,27,0,0,1,5.198,5.43294,
   sf_3v6_p85_rlow_chigh,1.224,-0.0109901,5.37847,0.236033,0.164121,32,32,0,0,1,5.185,5.41585,
   sf_3v6_p85_rhigh_clow,1.176,-0.0125354,5.20316,0.246962,0.191748,28,28,0,0,1,4.103,4.26077,
   sf_3v6_p85_rhigh_clow,1.224,-0.0125406,5.34917,0.247076,0.191747,33,33,0,7.10543E-15,1,4.051,4.22141,
   sf_3v6_p85_rhigh_chigh,1.176,-0.0106935,5.21645,0.235866,0.163879,26,26,0,0,1,5.193,5.41194,
   sf_3v6_p85_rhigh_chigh,1.224,-0.0107243,5.37505,0.2394,0.163879,31,31,0,-3.55271E-15,1,5.177,5.398,
   fs_3v0_m40_rlow_clow,1.176,-0.0102475,5.09175,0.212276,0.206195,71,71,0,0,1,3.359,3.72005,
   fs_3v0_m40_rlow_clow,1.224,-0.0102164,5.29292,0.224146,0.206195,85,85,0,0,1,3.529,3.76608,
   fs_3v0_m40_rlow_chigh,1.176,-0.00871782,5.10047,0.192944,0.174659,64,64,0,0,1,4.422,4.77783,
   fs_3v0_m40_rlow_chigh,1.224,-0.00868297,5.30728,0.190868,0.174659,77,77,0,0,1,4.377,4.78056,
   fs_3v0_m40_rhigh_clow,1.176,-0.00999405,5.10908,0.19162,0.205919,68,68,0,0,1,3.432,3.73273,
   fs_3v0_m40_rhigh_clow,1.224,-0.00996151,5.30986,0.195643,0.205919,81,81,0,0,1,3.517,3.76469,
   fs_3v0_m40_rhigh_chigh,1.176,-0.00846571,5.14189,0.182121,0.174387,63,63,0,0,1,4.532,4.79025,
   fs_3v0_m40_rhigh_chigh,1.224,-0.00852485,5.3337,0.183733,0.174386,75,75,0,0,1,4.51,4.78578,
   fs_3v0_p85_rlow_clow,1.176,-0.0106854,5.09558,0.225142,0.172937,67,67,0,0,1,4.386,4.83753,
   fs_3v0_p85_rlow_clow,1.224,-0.0106743,5.29821,0.235459,0.172937,81,81,0,0,1,4.591,4.82131,
   fs_3v0_p85_rlow_chigh,1.176,-0.0091897,5.0907,0.1986,0.146715,61,61,0,0,1,5.61,6.08584,
   fs_3v0_p85_rlow_chigh,1.224,-0.00914459,5.29827,0.199484,0.146715,74,74,0,1.42109E-14,1,5.553,6.09695,
   fs_3v0_p85_rhigh_clow,1.176,-0.0104093,5.11001,0.213926,0.17273,65,65,0,0,1,4.44,4.85346,
   fs_3v0_p85_rhigh_clow,1.224,-0.0104007,5.28997,0.215056,0.17273,78,78,0,0,1,4.519,4.82788,
   fs_3v0_p85_rhigh_chigh,1.176,-0.00894521,5.13211,0.19419,0.146503,60,60,0,0,1,5.798,6.09455,
   fs_3v0_p85_rhigh_chigh,1.224,-0.00890294,5.32447,0.194529,0.146503,72,72,0,1.42109E-14,1,5.664,6.09512,
   fs_3v6_m40_rlow_clow,1.176,-0.0127075,5.12341,0.21579,0.208002,34,34,0,0,1,3.024,3.13717,
   fs_3v6_m40_rlow_clow,1.224,-0.0127744,5.32854,0.223542,0.208002,39,39,0,0,1,3.001,3.1259,
   fs_3v6_m40_rlow_chigh,1.176,-0.0109441,5.16712,0.210742,0.176191,31,31,0,3.55271E-15,1,3.809,3.96042,
   fs_3v6_m40_rlow_chigh,1.224,-0.010889,5.3454,0.214578,0.176191,35,35,0,0,1,3.82,3.96291,
   fs_3v6_m40_rhigh_clow,1.176,-0.0124168,5.14099,0.21575,0.207754,32,32,0,0,1,3.01,3.13574,
   fs_3v6_m40_rhigh_clow,1.224,-0.0124303,5.34333,0.223564,0.207754,37,37,0,0,1,3.022,3.12222,
   fs_3v6_m40_rhigh_chigh,1.176,-0.0106916,5.1754,0.20785,0.175939,30,30,0,-3.55271E-15,1,3.817,3.95572,
   fs_3v6_m40_rhigh_chigh,1.224,-0.0106682,5.38772,0.209812,0.175938,34,34,0,0,1,3.814,3.94871,
   fs_3v6_p85_rlow_clow,1.176,-0.0132042,5.1394,0.255052,0.175643,32,32,0,0,1,3.965,4.08738,
   fs_3v6_p85_rlow_clow,1.224,-0.0131407,5.35392,0.255922,0.175642,37,37,0,0,1,3.925,4.08313,
   fs_3v6_p85_rlow_chigh,1.176,-0.0112427,5.16411,0.246887,0.149027,29,29,0,0,1,4.963,5.22539,
   fs_3v6_p85_rlow_chigh,1.224,-0.0113162,5.3966,0.244226,0.149027,34,34,0,0,1,4.968,5.23381,
   fs_3v6_p85_rhigh_clow,1.176,-0.0128764,5.2236,0.254198,0.175452,30,30,0,0,1,3.943,4.08324,
   fs_3v6_p85_rhigh_clow,1.224,-0.0128937,5.35864,0.255146,0.175452,35,35,0,0,1,3.929,4.08191,
   fs_3v6_p85_rhigh_chigh,1.176,-0.0109657,5.22214,0.235711,0.148826,28,28,0,-3.55271E-15,1,4.962,5.19097,
   fs_3v6_p85_rhigh_chigh,1.224,-0.0110378,5.39248,0.243187,0.148826,32,32,0,0,1,4.95,5.21577,

.. End of the results written by sweep/pump_table.py.
