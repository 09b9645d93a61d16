Pump sweep
==========

The pump bench runs the charge pump, its clock driver, the comparator and the bleed with the whole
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

Results of a trial on 2 corners only
------------------------------------

The figures below come from ``make pump-sweep PUMP_SWEEP_JOBS=2 PUMP_SWEEP_CORNERS=tt_3v0_m40_rlow_clow,ss_3v0_m40_rhigh_chigh`` on 2026-12-25, which ran ``signoff sim sweep/sweep.toml pump --corner tt_3v0_m40_rlow_clow,ss_3v0_m40_rhigh_chigh --samples 0 -j 2 --out build/pump_sweep/pump --at vref=1.176,1.224`` once and then ``sweep/pump_table.py``. The run covered 2 of the 80 corners of ``sweep/sweep.toml``, and the other 78 were not run. Each corner ran at VREF 1.176 and 1.224 V. It took 196 s of wall time and 389 s of CPU on AMD EPYC, 8 logical CPUs, and signoff exited with status 0. Of its 4 runs, 0 failed and 0 missed a limit.

.. csv-table:: Worst figure of each judged column and range of the others, over the runs that ran
   :header: "Figure", "Limit", "Worst or range", "Corner and VREF"
   :widths: 24 22 16 38

   vpump_v,not judged,4.887 to 5.103,
   vpump_low_v,at least 4.8 V,4.829,tt_3v0_m40_rlow_clow at 1.176 V
   vpump_high_v,at most 5.25 V,5.121,ss_3v0_m40_rhigh_chigh at 1.224 V
   ripple_pct,at most 2 %,1.665,ss_3v0_m40_rhigh_chigh at 1.176 V
   step_low_v,at least 4.8 V,4.816,tt_3v0_m40_rlow_clow at 1.176 V
   step_high_v,at most 5.25 V,5.214,ss_3v0_m40_rhigh_chigh at 1.224 V
   settle_us,not judged,2.681 to 3.428,
   idd_ua,not judged,38.2 to 48.32,
   vmax_v,not judged,5.202 to 5.407,
   well_forward_v,not judged,0.3216 to 0.3334,
   well_forward_ramp_v,not judged,0.1869 to 0.2091,
   low_decisions,not judged,75 to 100,
   transfers,not judged,75 to 100,
   decisions_without_one_transfer,not judged,0 to 0,
   transfers_not_asked,not judged,0 to 0,
   transfers_per_low,not judged,1 to 1,
   dead_time_min_ns,not judged,3.584 to 5.256,
   dead_time_mean_ns,not judged,3.826 to 5.49,

.. csv-table:: Regulation at every corner and VREF
   :header: "Corner", "VREF", "vpump_v", "vpump_low_v", "vpump_high_v", "ripple_pct", "step_low_v", "step_high_v", "settle_us", "idd_ua", "Against the limits"
   :widths: 18 5 7 7 7 7 7 7 7 7 21

   limit,,not judged,at least 4.8 V,at most 5.25 V,at most 2 %,at least 4.8 V,at most 5.25 V,not judged,not judged,
   tt_3v0_m40_rlow_clow,1.176,4.8874,4.82872,4.90214,1.50226,4.81635,4.92534,2.82836,44.1461,met
   tt_3v0_m40_rlow_clow,1.224,5.08273,5.02141,5.09771,1.50105,5.00592,5.10201,3.42802,48.3158,met
   ss_3v0_m40_rhigh_chigh,1.176,4.90736,4.84389,4.9256,1.66508,4.81935,5.01651,2.68064,38.199,met
   ss_3v0_m40_rhigh_chigh,1.224,5.10325,5.03942,5.12086,1.59581,5.01544,5.21421,3.22904,44.1957,met

.. csv-table:: Terminal voltage, junctions and transfers at every corner and VREF
   :header: "Corner", "VREF", "vmax_v", "well_forward_v", "well_forward_ramp_v", "low_decisions", "transfers", "decisions_without_one_transfer", "transfers_not_asked", "transfers_per_low", "dead_time_min_ns", "dead_time_mean_ns", "Failure"
   :widths: 18 5 6 6 6 6 6 6 6 6 6 6 19

   tt_3v0_m40_rlow_clow,1.176,5.20203,0.331638,0.209112,87,87,0,0,1,3.67,3.83397,
   tt_3v0_m40_rlow_clow,1.224,5.4075,0.333365,0.209112,100,100,0,0,1,3.584,3.82588,
   ss_3v0_m40_rhigh_chigh,1.176,5.20229,0.321606,0.186877,75,75,0,0,1,4.573,5.47969,
   ss_3v0_m40_rhigh_chigh,1.224,5.40603,0.327401,0.186877,88,88,0,0,1,5.256,5.49037,

.. End of the results written by sweep/pump_table.py.
