RF sweep
========

The rf bench trims the switch at 3.3 V and 27 C of the corner's process, keeping in each mode the
code with the least loss at 2.45 GHz, and then measures insertion loss, isolation and ANT return
loss over 2.40 to 2.48 GHz at the corner's own supply and temperature. Sign-off runs it at four
corners, which pair slow transistors with the low supply and fast ones with the high supply. Those
four need not hold every figure's worst case. At corners outside them the bench read up to 0.11 dB
more loss than at the worst sign-off corner. So we also run it once at every combination of the
ends of the specification's ranges, outside CI, and record the figures here.

Corners
-------

The sweep takes both ends of every range.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Values
   * - Process
     - tt, ss, ff, sf, fs
   * - VDD (VCCD)
     - 3.0 V (1.62 V), 3.6 V (1.95 V)
   * - Temperature
     - -40 C, 85 C
   * - Resistors
     - low, high
   * - Capacitors
     - low, high

The resistors and capacitors move independently, because sign-off's ss_hot already pairs high
resistors with low capacitors. That gives 5 x 2 x 2 x 4 = 80 corners. A corner's name gives its
process, supply, temperature, resistors and capacitors in that order. For example,
ss_3v0_m40_rhigh_clow is ss at 3.0 V and -40 C with high resistors and low capacitors, and p85 in
a name stands for 85 C. Three corners repeat sign-off corners under other names
(ss_3v0_m40_rhigh_chigh is ss_cold, ss_3v0_p85_rhigh_clow is ss_hot and ff_3v6_p85_rlow_clow is
ff_hot). The sign-off tt corner at 3.3 V and 27 C is at no end of a range, so it is not in the
sweep.

``sweep/sweep.toml`` holds the 80 ``[[corner]]`` entries. It is written by ``sweep/corners.py``
and includes the project's sign-off configuration, so the bench, cells and limits are the
sign-off ones. It lives outside ``signoff/`` to keep the sweep out of CI.

Running the sweep
-----------------

``make sweep`` runs ``sweep/run.sh``. The script first checks that ``sweep/sweep.toml`` is what
its generator writes, and then makes one call for all the corners::

   signoff sim sweep/sweep.toml rf --corner CORNER,CORNER,... --samples 0 -j 6 --out build/sweep/rf

One call extracts shunt_switch and trim_bank once for the whole run, where a call per corner would
extract them 80 times. The drawn core is simulated from its extraction and every other block from
its schematic, as in sign-off. Each rf run is one ngspice process on one thread, and ``-j`` comes
from ``SWEEP_JOBS`` (6 unless set). ``SWEEP_CORNERS`` narrows the run to a few corners for a trial,
with commas between them::

   make sweep SWEEP_JOBS=2 SWEEP_CORNERS=ss_3v0_m40_rhigh_clow,ss_3v0_p85_rhigh_chigh

The console goes to ``build/sweep/console.log`` and each corner's log to
``build/sweep/rf/spec/rf/CORNER/command.log``. ``sweep/table.py`` then reads those logs and
rewrites the tables below. A corner whose run failed keeps its row, with the reason in the last
column, and so does a corner whose log lacks a figure or whose drawn cells were not simulated from
their extraction. The target exits non-zero if signoff or any corner's run failed. A figure that
misses its limit is recorded in the tables and does not fail the target.

A corner takes about 3.5 s of CPU, most of it in ngspice, so the whole sweep is about 5 minutes of
CPU and about a minute of wall time with six cores.

Limits
------

The trimmed figures are held to the specification's rows as sign-off holds them: insertion loss at
most 1.8 dB in each mode, isolation at least 20 dB with 25 dB as a stretch row that gates nothing,
and ANT return loss at least 10 dB in each mode. The kept codes are held to 1 to 6, the design's
own target, which leaves a step of trim free at each end of the bank's 0 to 7. The bench also
measures every corner at the untrimmed code 4. The specification judges only the trimmed figures,
and the untrimmed ones are held to the same limits to show what the trim buys. The last column of
each table names every figure of the row that misses its limit, and a row reads "met, missed
iso_db under 25 (stretch)" when only the stretch row is missed.

Results
-------

.. The tables below are written by sweep/table.py from build/sweep, not by hand.

The figures below come from ``make sweep SWEEP_JOBS=6`` on 2026-12-25, which ran ``signoff sim sweep/sweep.toml rf --corner EVERY --samples 0 -j 6 --out build/sweep/rf`` once and then ``sweep/table.py``. The run covered all 80 corners of ``sweep/sweep.toml`` (EVERY in the command stands for their names in order, with commas between them). It took 56 s of wall time and 306 s of CPU, and signoff exited with status 0. Of its 80 corners, 0 failed, 0 missed a limit of the specification that gates, 0 missed only a stretch row, and 8 kept a code outside the design's own 1 to 6.

.. csv-table:: Worst figure of each column over the corners that ran
   :header: "Figure", "Limit", "Worst", "Corner"
   :widths: 20 26 10 44

   trim_tx_code,1 to 6 (design target),1 to 7,"1 at ss_3v0_m40_rhigh_clow and 11 more, 7 at ff_3v0_m40_rlow_chigh and 7 more"
   trim_rx_code,1 to 6 (design target),1 to 7,"1 at ss_3v0_m40_rhigh_clow and 11 more, 7 at ff_3v0_m40_rlow_chigh and 7 more"
   il_tx_db,at most 1.8 dB,1.395,ss_3v6_p85_rlow_chigh
   il_rx_db,at most 1.8 dB,1.395,ss_3v6_p85_rlow_chigh
   iso_db,at least 20 dB (25 dB stretch),25.54,ss_3v0_p85_rhigh_clow
   rl_ant_tx_db,at least 10 dB,17.28,ss_3v6_m40_rhigh_chigh
   rl_ant_rx_db,at least 10 dB,17.28,ss_3v6_m40_rhigh_chigh
   il_tx_untrimmed_db,at most 1.8 dB,1.396,ss_3v6_p85_rlow_chigh
   il_rx_untrimmed_db,at most 1.8 dB,1.396,ss_3v6_p85_rlow_chigh
   iso_untrimmed_db,at least 20 dB (25 dB stretch),25.62,ss_3v6_p85_rhigh_clow
   rl_ant_tx_untrimmed_db,at least 10 dB,16.11,sf_3v6_m40_rhigh_chigh
   rl_ant_rx_untrimmed_db,at least 10 dB,16.11,sf_3v6_m40_rhigh_chigh

.. csv-table:: Kept codes and trimmed figures at every corner
   :header: "Corner", "trim_tx_code", "trim_rx_code", "il_tx_db", "il_rx_db", "iso_db", "rl_ant_tx_db", "rl_ant_rx_db", "Against the limits"
   :widths: 20 7 7 9 9 9 9 9 21

   limit,1 to 6 (design target),1 to 6 (design target),at most 1.8 dB,at most 1.8 dB,at least 20 dB (25 dB stretch),at least 10 dB,at least 10 dB,
   tt_3v0_m40_rlow_clow,3,3,1.2368,1.2368,28.3955,23.0943,23.0943,met
   tt_3v0_m40_rlow_chigh,6,6,1.31566,1.31566,28.8759,17.9825,17.9825,met
   tt_3v0_m40_rhigh_clow,2,2,1.1881,1.1881,28.3163,23.6751,23.6751,met
   tt_3v0_m40_rhigh_chigh,6,6,1.27099,1.27099,28.8275,17.9627,17.9627,met
   tt_3v0_p85_rlow_clow,3,3,1.29371,1.29371,25.8736,23.5924,23.5924,met
   tt_3v0_p85_rlow_chigh,6,6,1.38477,1.38477,26.3068,18.1565,18.1565,met
   tt_3v0_p85_rhigh_clow,2,2,1.2464,1.2464,25.7959,24.3116,24.3116,met
   tt_3v0_p85_rhigh_chigh,6,6,1.34329,1.34329,26.2608,18.1297,18.1297,met
   tt_3v6_m40_rlow_clow,3,3,1.23813,1.23813,28.3962,23.1283,23.1283,met
   tt_3v6_m40_rlow_chigh,6,6,1.31699,1.31699,28.8768,17.9214,17.9214,met
   tt_3v6_m40_rhigh_clow,2,2,1.18907,1.18907,28.3164,23.701,23.701,met
   tt_3v6_m40_rhigh_chigh,6,6,1.2719,1.2719,28.8279,17.901,17.901,met
   tt_3v6_p85_rlow_clow,3,3,1.29522,1.29522,25.8744,23.6435,23.6435,met
   tt_3v6_p85_rlow_chigh,6,6,1.38641,1.38641,26.308,18.091,18.091,met
   tt_3v6_p85_rhigh_clow,2,2,1.24752,1.24752,25.7961,24.3567,24.3567,met
   tt_3v6_p85_rhigh_chigh,6,6,1.34443,1.34443,26.2615,18.0638,18.0638,met
   ss_3v0_m40_rlow_clow,2,2,1.24154,1.24154,28.2018,23.2182,23.2182,met
   ss_3v0_m40_rlow_chigh,6,6,1.32041,1.32041,28.7003,18.1401,18.1401,met
   ss_3v0_m40_rhigh_clow,1,1,1.19234,1.19234,28.1223,23.7235,23.7235,met
   ss_3v0_m40_rhigh_chigh,5,5,1.27672,1.27672,28.6233,17.3521,17.3521,met
   ss_3v0_p85_rlow_clow,2,2,1.29929,1.29929,25.6212,23.8404,23.8404,met
   ss_3v0_p85_rlow_chigh,6,6,1.39294,1.39294,26.0758,18.3265,18.3265,met
   ss_3v0_p85_rhigh_clow,1,1,1.2515,1.2515,25.543,24.5012,24.5012,met
   ss_3v0_p85_rhigh_chigh,5,5,1.34895,1.34895,25.9985,17.5316,17.5316,met
   ss_3v6_m40_rlow_clow,2,2,1.24322,1.24322,28.2026,23.2456,23.2456,met
   ss_3v6_m40_rlow_chigh,6,6,1.32188,1.32188,28.7013,18.0693,18.0693,met
   ss_3v6_m40_rhigh_clow,1,1,1.19364,1.19364,28.1224,23.7382,23.7382,met
   ss_3v6_m40_rhigh_chigh,5,5,1.27805,1.27805,28.624,17.284,17.284,met
   ss_3v6_p85_rlow_clow,2,2,1.30117,1.30117,25.6221,23.889,23.889,met
   ss_3v6_p85_rlow_chigh,6,6,1.39473,1.39473,26.0771,18.2505,18.2505,met
   ss_3v6_p85_rhigh_clow,1,1,1.25296,1.25296,25.5434,24.5385,24.5385,met
   ss_3v6_p85_rhigh_chigh,5,5,1.35052,1.35052,25.9994,17.4588,17.4588,met
   ff_3v0_m40_rlow_clow,3,3,1.2326,1.2326,28.5643,23.1624,23.1624,met
   ff_3v0_m40_rlow_chigh,7,7,1.3092,1.3092,29.0798,18.6513,18.6513,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   ff_3v0_m40_rhigh_clow,2,2,1.1844,1.1844,28.4851,23.7004,23.7004,met
   ff_3v0_m40_rhigh_chigh,6,6,1.26655,1.26655,29.0032,17.7949,17.7949,met
   ff_3v0_p85_rlow_clow,3,3,1.28668,1.28668,26.1002,23.6888,23.6888,met
   ff_3v0_p85_rlow_chigh,7,7,1.37835,1.37835,26.5689,18.812,18.812,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   ff_3v0_p85_rhigh_clow,2,2,1.23991,1.23991,26.0225,24.3639,24.3639,met
   ff_3v0_p85_rhigh_chigh,6,6,1.3355,1.3355,26.4923,17.9497,17.9497,met
   ff_3v6_m40_rlow_clow,3,3,1.23383,1.23383,28.565,23.1868,23.1868,met
   ff_3v6_m40_rlow_chigh,7,7,1.31015,1.31015,29.0805,18.5978,18.5978,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   ff_3v6_m40_rhigh_clow,2,2,1.18529,1.18529,28.4853,23.7167,23.7167,met
   ff_3v6_m40_rhigh_chigh,6,6,1.26737,1.26737,29.0036,17.7436,17.7436,met
   ff_3v6_p85_rlow_clow,3,3,1.28809,1.28809,26.1011,23.7266,23.7266,met
   ff_3v6_p85_rlow_chigh,7,7,1.37958,1.37958,26.5699,18.7548,18.7548,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   ff_3v6_p85_rhigh_clow,2,2,1.24095,1.24095,26.0229,24.3948,24.3948,met
   ff_3v6_p85_rhigh_chigh,6,6,1.33651,1.33651,26.4929,17.895,17.895,met
   sf_3v0_m40_rlow_clow,3,3,1.23495,1.23495,28.5585,23.2805,23.2805,met
   sf_3v0_m40_rlow_chigh,7,7,1.31204,1.31204,29.0753,18.4479,18.4479,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   sf_3v0_m40_rhigh_clow,3,3,1.18579,1.18579,28.5043,23.703,23.703,met
   sf_3v0_m40_rhigh_chigh,6,6,1.26962,1.26962,28.9985,17.5995,17.5995,met
   sf_3v0_p85_rlow_clow,3,3,1.28975,1.28975,26.0678,23.8636,23.8636,met
   sf_3v0_p85_rlow_chigh,7,7,1.38216,1.38216,26.5376,18.6056,18.6056,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   sf_3v0_p85_rhigh_clow,3,3,1.24394,1.24394,26.0162,24.2723,24.2723,met
   sf_3v0_p85_rhigh_chigh,6,6,1.33955,1.33955,26.4608,17.752,17.752,met
   sf_3v6_m40_rlow_clow,3,3,1.23645,1.23645,28.5595,23.2958,23.2958,met
   sf_3v6_m40_rlow_chigh,7,7,1.31309,1.31309,29.0761,18.3998,18.3998,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   sf_3v6_m40_rhigh_clow,3,3,1.18669,1.18669,28.5046,23.7255,23.7255,met
   sf_3v6_m40_rhigh_chigh,6,6,1.27051,1.27051,28.9991,17.5536,17.5536,met
   sf_3v6_p85_rlow_clow,3,3,1.29141,1.29141,26.069,23.8913,23.8913,met
   sf_3v6_p85_rlow_chigh,7,7,1.38347,1.38347,26.5387,18.5543,18.5543,"missed: trim_tx_code outside 1 to 6, trim_rx_code outside 1 to 6"
   sf_3v6_p85_rhigh_clow,3,3,1.24498,1.24498,26.0166,24.3087,24.3087,met
   sf_3v6_p85_rhigh_chigh,6,6,1.34063,1.34063,26.4615,17.703,17.703,met
   fs_3v0_m40_rlow_clow,1,1,1.24017,1.24017,28.177,23.2256,23.2256,met
   fs_3v0_m40_rlow_chigh,6,6,1.31749,1.31749,28.6978,18.3261,18.3261,met
   fs_3v0_m40_rhigh_clow,1,1,1.19022,1.19022,28.1218,23.6532,23.6532,met
   fs_3v0_m40_rhigh_chigh,5,5,1.27369,1.27369,28.6211,17.5312,17.5312,met
   fs_3v0_p85_rlow_clow,1,1,1.29521,1.29521,25.6222,23.9407,23.9407,met
   fs_3v0_p85_rlow_chigh,6,6,1.38914,1.38914,26.1006,18.5151,18.5151,met
   fs_3v0_p85_rhigh_clow,1,1,1.24868,1.24868,25.5695,24.364,24.364,met
   fs_3v0_p85_rhigh_chigh,5,5,1.34503,1.34503,26.0236,17.7127,17.7127,met
   fs_3v6_m40_rlow_clow,1,1,1.24184,1.24184,28.1776,23.2442,23.2442,met
   fs_3v6_m40_rlow_chigh,6,6,1.31884,1.31884,28.6986,18.2501,18.2501,met
   fs_3v6_m40_rhigh_clow,1,1,1.19129,1.19129,28.1217,23.6789,23.6789,met
   fs_3v6_m40_rhigh_chigh,5,5,1.27491,1.27491,28.6216,17.458,17.458,met
   fs_3v6_p85_rlow_clow,1,1,1.29708,1.29708,25.6229,23.9808,23.9808,met
   fs_3v6_p85_rlow_chigh,6,6,1.39081,1.39081,26.1017,18.4333,18.4333,met
   fs_3v6_p85_rhigh_clow,1,1,1.24991,1.24991,25.5696,24.4142,24.4142,met
   fs_3v6_p85_rhigh_chigh,5,5,1.34649,1.34649,26.0243,17.6344,17.6344,met

.. csv-table:: Figures at the untrimmed code at every corner
   :header: "Corner", "il_tx_untrimmed_db", "il_rx_untrimmed_db", "iso_untrimmed_db", "rl_ant_tx_untrimmed_db", "rl_ant_rx_untrimmed_db", "Against the limits"
   :widths: 20 11 11 11 11 11 25

   limit,at most 1.8 dB,at most 1.8 dB,at least 20 dB (25 dB stretch),at least 10 dB,at least 10 dB,
   tt_3v0_m40_rlow_clow,1.23801,1.23801,28.4221,22.8084,22.8084,met
   tt_3v0_m40_rlow_chigh,1.32477,1.32477,28.825,16.5232,16.5232,met
   tt_3v0_m40_rhigh_clow,1.19056,1.19056,28.3698,23.1702,23.1702,met
   tt_3v0_m40_rhigh_chigh,1.27727,1.27727,28.7734,16.4919,16.4919,met
   tt_3v0_p85_rlow_clow,1.29681,1.29681,25.9012,23.1698,23.1698,met
   tt_3v0_p85_rlow_chigh,1.38696,1.38696,26.2509,16.6966,16.6966,met
   tt_3v0_p85_rhigh_clow,1.25271,1.25271,25.8515,23.4986,23.4986,met
   tt_3v0_p85_rhigh_chigh,1.34275,1.34275,26.2016,16.6603,16.6603,met
   tt_3v6_m40_rlow_clow,1.23895,1.23895,28.4224,22.8559,22.8559,met
   tt_3v6_m40_rlow_chigh,1.32672,1.32672,28.8263,16.4673,16.4673,met
   tt_3v6_m40_rhigh_clow,1.191,1.191,28.3696,23.2258,23.2258,met
   tt_3v6_m40_rhigh_chigh,1.27876,1.27876,28.7741,16.4355,16.4355,met
   tt_3v6_p85_rlow_clow,1.298,1.298,25.9018,23.2321,23.2321,met
   tt_3v6_p85_rlow_chigh,1.38923,1.38923,26.2525,16.6367,16.6367,met
   tt_3v6_p85_rhigh_clow,1.25333,1.25333,25.8515,23.5704,23.5704,met
   tt_3v6_p85_rhigh_chigh,1.34447,1.34447,26.2026,16.6,16.6,met
   ss_3v0_m40_rlow_clow,1.24312,1.24312,28.2531,22.7045,22.7045,met
   ss_3v0_m40_rlow_chigh,1.32772,1.32772,28.6488,16.6783,16.6783,met
   ss_3v0_m40_rhigh_clow,1.19574,1.19574,28.2009,23.0544,23.0544,met
   ss_3v0_m40_rhigh_chigh,1.28024,1.28024,28.5971,16.6477,16.6477,met
   ss_3v0_p85_rlow_clow,1.30492,1.30492,25.6747,23.0383,23.0383,met
   ss_3v0_p85_rlow_chigh,1.39301,1.39301,26.0189,16.864,16.864,met
   ss_3v0_p85_rhigh_clow,1.26098,1.26098,25.6252,23.3519,23.3519,met
   ss_3v0_p85_rhigh_chigh,1.3489,1.3489,25.9697,16.8277,16.8277,met
   ss_3v6_m40_rlow_clow,1.24412,1.24412,28.2534,22.7618,22.7618,met
   ss_3v6_m40_rlow_chigh,1.32988,1.32988,28.6501,16.6137,16.6137,met
   ss_3v6_m40_rhigh_clow,1.1962,1.1962,28.2006,23.1209,23.1209,met
   ss_3v6_m40_rhigh_chigh,1.28188,1.28188,28.5979,16.5825,16.5825,met
   ss_3v6_p85_rlow_clow,1.30619,1.30619,25.6753,23.113,23.113,met
   ss_3v6_p85_rlow_chigh,1.39551,1.39551,26.0206,16.7946,16.7946,met
   ss_3v6_p85_rhigh_clow,1.26162,1.26162,25.625,23.437,23.437,met
   ss_3v6_p85_rhigh_chigh,1.35078,1.35078,25.9707,16.7579,16.7579,met
   ff_3v0_m40_rlow_clow,1.2331,1.2331,28.5907,22.9137,22.9137,met
   ff_3v0_m40_rlow_chigh,1.32223,1.32223,29.0013,16.3585,16.3585,met
   ff_3v0_m40_rhigh_clow,1.18554,1.18554,28.5384,23.2878,23.2878,met
   ff_3v0_m40_rhigh_chigh,1.2747,1.2747,28.9497,16.3265,16.3265,met
   ff_3v0_p85_rlow_clow,1.289,1.289,26.1276,23.3039,23.3039,met
   ff_3v0_p85_rlow_chigh,1.38146,1.38146,26.4833,16.5191,16.5191,met
   ff_3v0_p85_rhigh_clow,1.24473,1.24473,26.0778,23.6488,23.6488,met
   ff_3v0_p85_rhigh_chigh,1.33714,1.33714,26.4341,16.4826,16.4826,met
   ff_3v6_m40_rlow_clow,1.23397,1.23397,28.5911,22.9508,22.9508,met
   ff_3v6_m40_rlow_chigh,1.32396,1.32396,29.0025,16.3121,16.3121,met
   ff_3v6_m40_rhigh_clow,1.18597,1.18597,28.5383,23.332,23.332,met
   ff_3v6_m40_rhigh_chigh,1.27602,1.27602,28.9504,16.2796,16.2796,met
   ff_3v6_p85_rlow_clow,1.29011,1.29011,26.1282,23.3531,23.3531,met
   ff_3v6_p85_rlow_chigh,1.38348,1.38348,26.4848,16.4695,16.4695,met
   ff_3v6_p85_rhigh_clow,1.24532,1.24532,26.0779,23.7064,23.7064,met
   ff_3v6_p85_rhigh_chigh,1.33867,1.33867,26.435,16.4327,16.4327,met
   sf_3v0_m40_rlow_clow,1.23508,1.23508,28.5848,23.0711,23.0711,met
   sf_3v0_m40_rlow_chigh,1.3276,1.3276,28.9983,16.1828,16.1828,met
   sf_3v0_m40_rhigh_clow,1.18684,1.18684,28.5317,23.4636,23.4636,met
   sf_3v0_m40_rhigh_chigh,1.27945,1.27945,28.9459,16.1486,16.1486,met
   sf_3v0_p85_rlow_clow,1.29174,1.29174,26.0951,23.5106,23.5106,met
   sf_3v0_p85_rlow_chigh,1.38765,1.38765,26.4534,16.3414,16.3414,met
   sf_3v0_p85_rhigh_clow,1.24686,1.24686,26.0446,23.8764,23.8764,met
   sf_3v0_p85_rhigh_chigh,1.34278,1.34278,26.4034,16.3029,16.3029,met
   sf_3v6_m40_rlow_clow,1.23614,1.23614,28.5855,23.1004,23.1004,met
   sf_3v6_m40_rlow_chigh,1.32945,1.32945,28.9996,16.1411,16.1411,met
   sf_3v6_m40_rhigh_clow,1.18742,1.18742,28.5318,23.5,23.5,met
   sf_3v6_m40_rhigh_chigh,1.28084,1.28084,28.9468,16.1066,16.1066,met
   sf_3v6_p85_rlow_clow,1.29304,1.29304,26.096,23.5513,23.5513,met
   sf_3v6_p85_rlow_chigh,1.38978,1.38978,26.455,16.2969,16.2969,met
   sf_3v6_p85_rhigh_clow,1.2476,1.2476,26.0449,23.9256,23.9256,met
   sf_3v6_p85_rhigh_chigh,1.34437,1.34437,26.4045,16.2581,16.2581,met
   fs_3v0_m40_rlow_clow,1.24181,1.24181,28.2525,22.5357,22.5357,met
   fs_3v0_m40_rlow_chigh,1.32335,1.32335,28.6454,16.8471,16.8471,met
   fs_3v0_m40_rhigh_clow,1.19507,1.19507,28.201,22.8677,22.8677,met
   fs_3v0_m40_rhigh_chigh,1.27646,1.27646,28.5944,16.8186,16.8186,met
   fs_3v0_p85_rlow_clow,1.30289,1.30289,25.701,22.8287,22.8287,met
   fs_3v0_p85_rlow_chigh,1.38787,1.38787,26.0429,17.0346,17.0346,met
   fs_3v0_p85_rhigh_clow,1.2595,1.2595,25.6522,23.1237,23.1237,met
   fs_3v0_p85_rhigh_chigh,1.34427,1.34427,25.9943,17.0003,17.0003,met
   fs_3v6_m40_rlow_clow,1.2426,1.2426,28.2526,22.6004,22.6004,met
   fs_3v6_m40_rlow_chigh,1.32537,1.32537,28.6466,16.7777,16.7777,met
   fs_3v6_m40_rhigh_clow,1.19535,1.19535,28.2005,22.9416,22.9416,met
   fs_3v6_m40_rhigh_chigh,1.27799,1.27799,28.5951,16.7485,16.7485,met
   fs_3v6_p85_rlow_clow,1.30395,1.30395,25.7014,22.9107,22.9107,met
   fs_3v6_p85_rlow_chigh,1.39022,1.39022,26.0445,16.96,16.96,met
   fs_3v6_p85_rhigh_clow,1.25997,1.25997,25.6518,23.2158,23.2158,met
   fs_3v6_p85_rhigh_chigh,1.34605,1.34605,25.9952,16.9253,16.9253,met

.. End of the tables written by sweep/table.py.

What the sweep shows
--------------------

Every gating row of the specification and the 25 dB isolation stretch row hold at all 80
corners. The most loss, 1.395 dB at ss_3v6_p85_rlow_chigh, is 0.12 dB over the worst sign-off
corner (ss_cold, 1.277 dB), because hot transistors and high capacitors do not meet at any
sign-off corner. The least isolation, 25.54 dB, is at sign-off's own ss_hot.

The kept codes run from 1 to 7. The eight ff and sf corners with low resistors and high
capacitors keep code 7, outside the design's own 1 to 6. There the loss still falls at code 7,
by 0.0004 dB from code 6, and its least lies near 7.5, so the end of the bank costs under
0.001 dB. Holding every corner inside 1 to 6 would take a coarser trim step or a fourth bit,
because the optimum moves by about 6.7 codes from ss with high resistors and low capacitors to ff
with low resistors and high capacitors. We list it here and do not mend it.
