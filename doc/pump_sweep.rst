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
.. End of the results written by sweep/pump_table.py.
