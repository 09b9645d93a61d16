Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and who worked
concrete cases by hand. A second reading of the architecture against the specification added the
three cases S1 to S3. The first whole circuit was then reviewed from its netlists, decks, logs and
waveforms (V1 to V9), and the architecture as changed after it was reviewed once more (W1 to W5).
The IP as built by the end of the architecture's third delivery step was reviewed from its runs (X1
to X7), and the delivery steps after it by reading and hand calculation (Y1 to Y10). Each case below
is covered by a bench, a row of a configuration in ``signoff/`` or its included limits, a record
outside CI, or a later delivery step that is named, or is listed in ``signoff/pending`` where the
part that would cover it is not built yet.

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
     - Break after the make and READY after the break at five time constants of the slowest
       island at ss_cold. First R_D 10 k, R_S 2 k, 10 and 24 cycles; now R_D 4 k, R_S 1 k and a
       bias inverter that no longer limits them, 6 and 10 cycles (design notes, Mode change).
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
     - ``powerup.errors`` (row power_up) brings VREF up after EN in both supply orders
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
     - rows well_junction_forward and well_junction_forward_powerup: ``startup.well_forward_v``
       and ``powerup.well_forward_v`` hold every diode and MOS junction of the whole circuit to
       0.3 V forward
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
     - ``startup.well_forward_v`` and ``powerup.well_forward_v`` (rows well_junction_forward
       and well_junction_forward_powerup) at the 0.1 us and the 10 us ramp, listed in
       ``signoff/pending`` while they are over 0.3 V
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
     - ``pump.well_forward_ramp_v`` and ``powerup.well_forward_slow_v``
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
   * - X1
     - The kit's MIM model has no bottom-plate capacitance, so Cin's metal3 plate (about 0.14 pF)
       is missing from the drain island and Cser's (about 0.07 pF) from ANT.
     - serious
     - Estimated bottom-plate loads in rf_core (74 fF on each drain island and on ANT for each
       side), Cin halved to 10 pF, C1 and the inductor retuned and C2 removed, so the kept
       codes are 3, 5, 1 and 3.
     - the rf rows at every sign-off corner with ``rf.trim_tx_code``; ``make sweep``
       (doc/sweep.rst) and ``make crossings``; design notes, Isolation of 25 dB
   * - X2
     - With the reservoir on VDD a 0.3 V VDD step up at the top of the window lifts VPUMP to
       about 5.55 V, bled at 29 mV/us, and no bench steps the supply.
     - serious
     - The pump bench steps VDD 0.3 V each way at every corner. A discharge path
       (pump_discharge, 1.4 MOhm to VSS on high decisions, armed by the first pump request)
       takes the step back, after the output-switch enables were retimed to remove the dip that
       had used the ripple's room (design notes, Supply steps). A missing VREF leaves the path
       shut; a fault that opens it without the arm is caught.
     - rows supply_step_high, supply_step_low and their mismatch rows on the pump bench; row
       missing_reference_hold and the fault ``tests/faults/discharge_unarmed.patch``; the
       ``supply_step`` bench for one whole-circuit run; ``make pump-sweep``
   * - X3
     - The missions started 13.5 minutes into the sign-off run behind the start-up runs, and
       each start-up run held four cores while sign-off counted one.
     - serious
     - The locked rows are listed longest run first, the power-ups have their own bench, every
       bench runs one ngspice process at a time, the mode change is faster and every
       whole-circuit run stops once its figures are measured.
     - the fresh-clone ``.ci/run`` against a run of the earlier main on the same machine, with
       each bench's CPU (design notes, CI time)
   * - X4
     - ``compression.p1db_dbm`` prints the top of its sweep, so the stretch row is met by a
       floor, and the safe input is not known.
     - serious
     - The compression bench sweeps on to 1 dB of compression or 30 dBm and prints the safe
       input, where the largest pair reaches 5.5 V at VPUMP 5.25 V.
     - ``compression.p1db_dbm`` (row p1db_stretch) and ``compression.safe_input_dbm`` at every
       sign-off corner
   * - X5
     - shunt_switch's drain-to-body comment read 0.12 pF for a 5.5 um MIM.
     - lesser
     - The comment gives 65 fF.
     - ``circuits/shunt_switch.spice``
   * - X6
     - The four sign-off corners do not hold every rf figure's worst case.
     - lesser
     - The rf bench at every combination of the ends of the ranges, as a recorded make target.
     - ``make sweep``, recorded in doc/sweep.rst
   * - X7
     - The same holds for the pump loop's ripple and window, and for the kept trim codes.
     - lesser
     - The pump bench at every combination of the ends of the ranges; the kept codes from the
       rf sweep.
     - kept codes: ``make sweep`` (doc/sweep.rst); the pump: ``make pump-sweep``
       (doc/pump_sweep.rst)
   * - Y1
     - The time-step and ordering levers cannot bring the runs to the 12,000 s of CPU first
       budgeted on the slower machine, and later steps add runs with no budget line.
     - serious
     - The CI time is compared as a ratio on one machine, and each step states its CPU before
       it lands.
     - the per-bench CPU table in the design notes (CI time)
   * - Y2
     - A relaxed time step cannot be tested at tt and ss_cold alone, and the mission's bursts
       open at READY edges that no source can place in advance.
     - serious
     - A relaxed TRTOL is kept only where a TRTOL 1 run shows no figure more favourable by more
       than a stated tolerance, at each figure's worst corner and on the samples.
     - the reference comparisons in the design notes (CI time), each with its command
   * - Y3
     - A switch wide enough for 25 dB plus Cin's plate uses all that C2 and one trim step give
       back, inside a port side whose loss optimum is near 1.0 pF.
     - serious
     - One port-side budget, Cin halved, a 640 um switch (600 um meets 25 dB by 0.07 dB),
       bootstrap capacitors scaled with the width.
     - ``make budget`` (design notes, Isolation of 25 dB); the rf rows and
       ``compression.vmax_v`` at every sign-off corner
   * - Y4
     - A reservoir split between VDD and VSS cannot hold the window through a step and keep
       the power-up junctions, and the pump bench's gate load returns to the wrong rail.
     - serious
     - The step runs load VPUMP as the whole circuit does (3.5 pF to VSS from the ``vpump_load``
       bench, against 10 pF before). The reservoir stays on VDD and the step is taken back by
       the discharge path of X2.
     - the ``vpump_load`` bench and the pump bench's step rows
   * - Y5
     - At 5.8 GHz the present trim bank alone nearly fills the port side's optimum, and moving
       the variant's mission out of CI would break the whole-circuit rule.
     - serious
     - Its own trim bank, Cin and width in a 0.43 pF budget; its start-up and mission in CI.
     - delivery step 7
   * - Y6
     - The locked power_up row reads ``powerup.errors``, which no bench printed.
     - lesser
     - The power-ups have their own bench.
     - ``powerup.errors`` (row power_up) at every corner
   * - Y7
     - Two wider gates add about 1.6 pF to what the pump charges at start.
     - lesser
     - Settling target of 4.0 us with the wider switch; 3.92 us at ss_hot with the 640 um switch, 3.22 us in the fresh clone of c0a054d.
     - ``startup.settle_us`` (row gate_settling) at every sign-off corner
   * - Y8
     - The planted shunt_switch faults patch lines that later steps change.
     - lesser
     - Both shunt_switch patches were made again on the 640 um lines and are still caught.
     - ``tests/faults/narrow_switch.patch`` (row insertion_loss_tx) and
       ``tests/faults/drain_strap_open.patch`` (LVS) in every sign-off run
   * - Y9
     - Extraction is capacitance only, so strap resistance is not simulated.
     - lesser
     - Hand estimates of the drain and source runs' resistance and of the shunt path's
       inductance in rf_core.
     - the rf rows at every sign-off corner; the inductance's weight in the design notes
       (Isolation of 25 dB)
   * - Y10
     - The loss target was credited to the bottom plates, and the width trial ran at ss_hot
       while ss_cold is the worst loss corner.
     - lesser
     - The gain is the width's; the trial ran at 600 and 640 um at ss_cold and ss_hot.
     - the width table in the design notes (Isolation of 25 dB); row insertion_loss_tx at
       ss_cold
