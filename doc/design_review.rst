Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and who worked
concrete cases by hand. A second reading of the architecture against the specification added the three
cases S1 to S3. The first whole circuit was then reviewed from its netlists, decks, logs and
waveforms (V1 to V9), and the architecture as changed after it was reviewed once more (W1 to W5). Each case
below is covered by a bench, a row of a configuration in ``signoff/`` or its included limits, a
record outside CI, or is listed in ``signoff/pending`` where the part that would cover it is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Deciding once a cycle and passing a whole period made every pump event four transfers,
       about 3.2 % ripple at ff_hot against the 2 % row.
     - serious
     - The comparator decides on both CLK edges and each low decision passes exactly one edge,
       taken after the previous transfer has settled.
     - ``startup.ripple_pct`` (row regulation_stability) at every corner;
       ``startup.vmax_v`` with 8 mismatch samples
   * - R2
     - READY came 2 cycles after the break while the bias islands settle with tau 0.6 to
       1.4 us, so the new off switch could conduct at 17 to 22 dBm.
     - serious
     - R_D 10 k and R_S 2 k; break 10 cycles after the make, READY 24 cycles after the break.
     - ``mission`` bench: an 18 dBm burst opens at each READY edge and ``mission.errors``
       counts loss and isolation in that window (rows function_typical, function)
   * - R3
     - The raw comparator decision made READY chatter mid-burst, and a plain latch would keep
       READY high after regulation was lost.
     - serious
     - tr_control keeps a regulated flag, set by the first REG_OK after a low decision and
       cleared by 16 consecutive lows or EN low; READY falls and the mode is held when it clears.
     - ``mission.errors`` counts every READY drop without a mode change; ``logic.failures``
       (row logic_bench) drives the regulating REG_OK pattern, a stuck-low comparator and a
       missing VREF around the behavioural model
   * - R4
     - With the deep n-well at AC ground the off switch's gate and body follow about a third
       of the drain swing, giving 5.35 V at ff_hot.
     - serious
     - R_W on the deep n-well, a 60 fF drain-gate capacitor and a 65 fF drain-body capacitor,
       with the p-well junction in place (see V1 and W1).
     - ``compression.vmax_v`` (row terminal_voltage) at every corner
   * - R5
     - An off trim bit with its gate driven at low impedance sees 5.85 V.
     - serious
     - Every trim bit is a small copy of shunt_switch with its own gate, body and well
       resistors.
     - ``compression.vmax_v`` includes every trim-bit device
   * - R6
     - With the comparator stuck low or VREF above range the doubler heads for 2 VDD.
     - serious
     - A missing or late VREF reads as regulated and the flag needs a low decision first;
       the start state stops the pump after 64 cycles without the flag. No clamp fits between
       5.15 V and 5.5 V, so a stuck comparator stays a hazard of use, stated in the datasheet's
       hazards of use.
     - ``startup.powerup_errors`` (row power_up) brings VREF up after EN in both supply orders
       and at a 10 us ramp; the planted comparator fault (inputs swapped) is caught by row
       regulation_window_low on the pump bench; ``logic.failures`` (row logic_bench) holds the
       sequencer's answer to a stuck-low comparator and to VREF at 0 V
   * - R7
     - The kit's on resistance is 3.9 Ohm at tt and 5.3 Ohm at ss_hot, not 2.5 Ohm, so the
       loss budget was optimistic.
     - serious
     - Budgets use the kit's values, trim gates come from VPUMP, and only one bank is in
       circuit in each mode.
     - ``rf.il_tx_db``, ``rf.il_rx_db`` and ``rf.iso_db`` at ss_hot
   * - R8
     - Both trim banks on ANT gave 15 distinct capacitances for 64 code pairs.
     - lesser
     - Each bank sits on the pin side of its own port.
     - the trim search of the ``rf`` bench sweeps each bank's eight codes in its own mode
   * - R9
     - The inductor must cancel the series capacitors as well as form the quarter wave.
     - lesser
     - The series branch holds both Cst and Cin, so 3.80 nH was chosen by simulation in
       place of the 3.67 nH that cancels Cst alone.
     - the ``rf`` rows at every corner
   * - S1
     - The 18 dBm stress figure was taken with VPUMP at the bottom of its window, while silicon
       can sit near 5.2 V; an on trim bit then gains about the gate-body swing.
     - serious (held)
     - The 18 dBm transient runs at 4.85 V and again at 5.2 V, and the larger figure is
       reported. The case held: with the p-well diode in place an on trim bit read 5.61 V at
       5.2 V against 5.27 V at 4.85 V.
     - ``compression.vmax_525_v`` and ``compression.vmax_v`` (the window's top is now 5.25 V,
       see W4)
   * - S2
     - The synchronised MODE_TX lags the pin by two to three cycles, so READY stayed high for
       the old mode and a controller could transmit into the wrong switch state.
     - serious (held)
     - READY is gated combinationally by the MODE_TX pin against the mode it reports.
     - ``mission.errors`` counts a READY level above VCCD/2 20 ns after each MODE_TX toggle
   * - S3
     - The pump's NMOS p-wells at VDD forward-bias on every transfer, which in silicon fires the
       parasitic NPN and thyristor that the ngspice model lacks.
     - serious (held)
     - The doubler's p-wells are tied to VSS, their deep n-well to VDD.
     - row well_junction_forward: ``startup.well_forward_v`` holds every diode and MOS junction
       of the whole circuit to 0.3 V forward
   * - V1
     - terminal_voltage was met only with the p-well to deep n-well diode left out; with it the
       first circuit read 5.60 V at tt (on trim bit) and 5.59 V at ff_hot (off switch).
     - serious
     - The junctions are back in every bench through ``well_junction`` (the kit's parameters
       with rs at 0). Drain-body MIMs in the switch and every trim unit, and a 0.5 pF output
       capacitor in every gate driver, bring the schematic to 5.38 V at VPUMP 5.25 V.
     - ``compression.vmax_v`` (row terminal_voltage) at every corner on the extracted
       netlists; ``compression.vmax_v`` at tt with 8 samples (row terminal_voltage_mismatch)
   * - V2
     - Magic's sky130 rules extract no well junction diodes, so the extracted netlists would
       lose the junctions.
     - serious
     - Body and deep n-well are ports of both drawn blocks, and ``rf_core`` holds the
       junctions sized from the drawn wells.
     - LVS of ``signoff/shunt_switch.toml`` and ``signoff/trim_bank.toml``; every
       ``tr_switch`` bench on the extracted netlists
   * - V3
     - No row bounded VPUMP to the window that the rf and compression benches assume.
     - serious
     - Two rows on the pump bench hold VPUMP's lowest and highest value in regulation.
     - rows regulation_window_low and regulation_window_high, VREF 1.176 and 1.224 V, every
       corner and 8 samples at tt; the comparator fault
   * - V4
     - The precharge PMOS's junction charged the reservoir during the supply ramp, 0.94 to
       1.13 V forward.
     - serious
     - The reservoir returns to VDD. Two more junctions found on the way (the clock driver's
       delay stages and NOR stack nodes) were mended; three attempts are in the design notes.
     - ``startup.well_forward_v`` (row well_junction_forward) at the 0.1 us and the 10 us
       ramp, listed in ``signoff/pending`` while it is over 0.3 V
   * - V5
     - settle_us was taken on VPUMP, not on the gate behind R_G.
     - lesser
     - It is taken on the on switch's own gate and every on trim unit's gate, the slowest
       counting.
     - ``startup.settle_us`` (row gate_settling); VPUMP's own figure is printed beside it
   * - V6
     - At ss_cold the trim search kept code 7, the end of the range.
     - lesser
     - With the extracted cells the kept codes lie inside 1 to 6 at every corner.
     - ``rf.trim_tx_code`` and ``rf.trim_rx_code`` printed at every corner; the crossings
   * - V7
     - The 15 ns stress transient is shorter than the bias time constants.
     - lesser
     - One 1.5 us run at ff_hot with the junctions and the extracted core: 5.376 V, the same as
       from 15 ns.
     - ``make long-stress``, recorded in the design notes (outside CI)
   * - V8
     - tests/cases held ngspice raw waveforms that its own decks produce.
     - lesser
     - The tests' ``cases`` fixture runs the decks at test time; only hand-typed files stay.
     - ``tests/conftest.py`` and the raw reader's tests
   * - V9
     - CI took 26.5 minutes with the checks still to add.
     - lesser
     - Shorter transients (start-up 9 us, a mismatch sample 4 us, fast power-ups 2 us, the
       pump bench 7 us at a 0.5 ns step); the start-up decks at a truncation tolerance of 3
       instead of the 1 that ngspice sets beside XSPICE devices, the mission kept at 1. Not met:
       the mission alone needs about 40 minutes of wall time a corner. Where the time goes is in
       the design notes (CI time).
     - the wall time of ``.ci/run`` on a fresh clone
   * - W1
     - The off switch stays at 5.59 V from drain to body at ff_hot whatever is done to the trim
       bits.
     - serious
     - A 65 fF drain-to-body MIM in shunt_switch (0.12 pF overshot, source to body 5.41 V).
     - ``compression.vmax_v`` at ff_hot
   * - W2
     - With the kit's junction on a body node the whole circuit ran at over 1000 s a
       simulated microsecond.
     - serious
     - ``well_junction`` has rs at 0; 1 us of the start-up deck took the same CPU time with and
       without the diodes.
     - the design notes; the ``startup`` and ``mission`` benches in CI
   * - W3
     - An n-well selector cannot bring the ramp's forward bias under 0.3 V.
     - serious
     - The reservoir returns to VDD.
     - ``pump.well_forward_ramp_v`` and ``startup.well_forward_slow_v``
   * - W4
     - The window's low end of 4.85 V was under the threshold less offset and dip.
     - lesser
     - The window is 4.80 to 5.25 V: loss and compression at 4.80 V, stress at 5.25 V.
     - the rf and compression benches; rows regulation_window_low and regulation_window_high
   * - W5
     - Magic's well capacitance and the junction diodes would count the junction twice on the
       extracted netlist.
     - lesser
     - On an extracted block the diodes leave out Magic's 120 aF/um2 of area capacitance.
     - ``well_junction`` with ``switch_cmagic`` and ``bank_cmagic``, set by the benches from
       the netlist; the design notes
