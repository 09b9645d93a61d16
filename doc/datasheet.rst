wendle-switch datasheet
=======================

wendle-switch is a 2.45 GHz transmit/receive switch IP for SKY130 (sky130A). It sits between the
on-chip PA, the LNA and the antenna pad of a sensor-node radio. Two lumped quarter-wave pi
networks meet at ANT, and each ends at its port in a 640 um g5v0d10v5 shunt NMOS in deep n-well.
In transmit the RX switch is on and its network turns that short into an open at ANT, so the TX
network alone loads the antenna. In receive the roles swap. No transistor is in series with the
signal. The gate of an on switch is held at 5.0 V by a cross-coupled doubler that a clocked
comparator regulates by skipping transfers, and a small sequencer (tr_control, sky130hd cells on
VCCD) handles enable, regulation and make-before-break mode changes.

Block diagram
-------------

::

   TX o--+--Cin--+--L--Cst--+--Cst--L--+--Cin--+--o RX
         |       |          |          |       |
       trim     switch   C1 | C1     switch    trim         (each switch source to VSS through Cs)
                 |        ANT o          |
           gate_driver <--- VPUMP ---> gate_driver           (and one for each of the six trim bits)
                              |
    CLK -> level_shifter -> clock_driver -> charge_pump -> VPUMP -> pump_comparator (VREF)
                              ^ one edge per low decision      ^          | REG_OK, HIGH
                                                    pump_discharge <------'  (high decisions, once armed)
    EN, MODE_TX -> tr_control (VCCD logic) -> level_shifter -> gate drivers, pump stop
    TRIM_TX, TRIM_RX -> level_shifter -> trim-bit gate drivers

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - TX, RX, ANT
     - RF
     - 0 V DC
     - 50 Ohm ports. TX and RX are DC-blocked inside, ANT has a 20 kOhm bleed to VSS.
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - RF bias, charge pump, gate drivers
   * - VCCD
     - supply
     - 1.62 to 1.95 V
     - tr_control and the level-shifter inputs
   * - VSS
     - ground
     -
     -
   * - CLK
     - input
     - VCCD
     - 10 MHz clock of the pump and the sequencer
   * - EN
     - input
     - VCCD
     - 1 runs the pump, 0 resets the sequencer with both switches on. Raised once VDD is in
       range (Start-up).
   * - MODE_TX
     - input
     - VCCD
     - 1 transmit, 0 receive
   * - TRIM_TX[2:0], TRIM_RX[2:0]
     - input
     - VCCD
     - trim codes of the TX and RX networks
   * - VREF
     - input
     - 1.200 V +- 2 %
     - reference of the pump regulator, from the chip's bandgap. VPUMP regulates to VREF / 0.24.
   * - READY
     - output
     - VCCD
     - switches settled in the selected mode. It falls within a gate delay of a MODE_TX change.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VCCD
     - 1.62 to 1.95 V
   * - Temperature
     - -40 to 85 C
   * - CLK
     - 10 MHz, VCCD levels
   * - VREF
     - 1.176 to 1.224 V
   * - Available power at TX
     - 18 dBm for the stress row; the safe input at each corner is under Large signal

The four sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, high passives), ss_hot
(3.0 V, 85 C, high resistors and low capacitors) and ff_hot (3.6 V, 85 C, low passives). The
crossings of these ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, passives against
transistors, sf and fs) were each run once outside CI and are listed in the crossings record.

Operation
---------

.. list-table::
   :header-rows: 1

   * - State
     - EN
     - Pump
     - TX switch
     - RX switch
     - READY
   * - off
     - 0
     - stopped, VPUMP held near VDD
     - on
     - on
     - 0
   * - start
     - 1
     - every edge until REG_OK
     - on
     - on
     - 0
   * - transmit
     - 1, MODE_TX = 1
     - regulating
     - off
     - on
     - 1
   * - receive
     - 1, MODE_TX = 0
     - regulating
     - on
     - off
     - 1
   * - change
     - 1, MODE_TX toggled
     - regulating
     - on
     - on
     - 0
   * - no regulation
     - 1
     - stopped after 64 cycles
     - on
     - on
     - 0 until EN falls

Both switches on is the safe state, because the PA then sees a short and never an open path to
the LNA. Both off is never commanded.

Start-up
~~~~~~~~

EN is released into the sequencer through two flip-flops. The pump then transfers charge on every
CLK edge until the comparator's first high decision. tr_control sets its regulated flag on the first
high REG_OK that follows a low one, and needs the flag and at least 16 cycles since the release
before it turns the unused port's switch off. READY rises 10 cycles later. At tt the gate of the on
switch is within 2 % of its final level 2.43 us after EN (row gate_settling in the results below,
1.69 to 3.22 us over the corners). In the mission runs of ``.ci/run, fresh clone of c0a054d,
2026-12-25`` READY rose 3.7 us after EN at tt, 4.9 us at ss_cold, 5.0 us at ss_hot and 3.0 us at
ff_hot (``mission.first_ready_us``), and every mode change took 1.9 us from MODE_TX to READY
(``mission.change_us``).

Raise EN only once VDD is within 3.0 to 3.6 V. The 64-cycle start timeout counts from EN's
release, not from VDD, so if EN is already high while VDD ramps, the start can end at the timeout
with the pump stopped, both switches on and READY low; EN must then be dropped and raised again.

Mode change
~~~~~~~~~~~

A MODE_TX change drops READY at once, because READY is gated by the pin itself. The change reaches
the sequencer two to three cycles later through its synchroniser. The switch that must turn on does
so at once, the other turns off 6 cycles later, once the new switch's drain and source have
discharged, and READY rises 10 cycles after that, when the off switch's drain and source have
reached VDD. A change therefore takes 18 to 19 cycles (1.8 to 1.9 us at 10 MHz) from MODE_TX to
READY. A second change before READY restarts the sequence from the new request, and the switches are
never commanded off together on the way. Both counts are five time constants of the slowest bias
island at ss_cold with some margin: the joined drain and source islands of the new on switch reach
0.7 % of VDD 0.51 us after the make (R_D 4 k and R_S 1 k in parallel into 90 pF), and the off
switch's drain island 0.79 us after the break (R_D into the 30 pF of Cin and Cser). Those times
were measured with Cin at 20 pF; Cin is now 10 pF, so the islands hold 80 pF and 20 pF and settle
sooner. The mission
bench starts every RF burst at the READY edge to show that both counts are long enough at every
corner.

Results
-------

.. results: generated by doc/datasheet_tables.py, do not edit by hand

Made by ``.ci/run, fresh clone of bd07026, 2026-12-25``. Extracted core means that the bench simulated the drawn blocks it holds (shunt_switch, trim_bank, charge_pump, pump_comparator) as extracted from their layouts, with every other block from its schematic. A worst figure over samples or over VREF values counts the runs in parentheses. The trimmed codes are those that the rf bench kept at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
     - Status
   * - function_typical
     - at most 0
     - 0
     -
     -
     -
     - extracted core
     - met
   * - function
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted core
     - met
   * - gate_settling
     - at most 5 us
     - 2.662
     - 3.179
     - 3.221
     - 2.296
     - extracted core
     - met
   * - gate_settling_loss_step
     - at most 0.5 dB
     - 0.0002947
     - 0.0003022
     - 0.0006489
     - 0.0002469
     - extracted core
     - met
   * - supply_current
     - at most 150 uA
     - 50.02
     -
     -
     -
     - extracted core
     - met
   * - regulation_stability
     - at most 2 %
     - 1.552
     - 1.808
     - 1.54
     - 1.527
     - extracted core
     - met
   * - regulation_terminal_voltage
     - at most 5.5 V
     - 5.258 (8 runs)
     -
     -
     -
     - extracted core
     - met
   * - power_up
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted core
     - met
   * - compression
     - at most 1 dB
     - 0.003212
     - 0.002858
     - 0.003826
     - 0.003694
     - extracted core
     - met
   * - terminal_voltage
     - at most 5.5 V
     - 5.343
     - 5.341
     - 5.369
     - 5.36
     - extracted core
     - met
   * - p1db_stretch
     - at least 23 dBm
     - 29.08
     - 28.99
     - 28.43
     - 28.99
     - extracted core
     - met (stretch)
   * - model_agreement
     - at most 0.3 dB
     - 0.007005
     - 0.004729
     - 0.006855
     - 0.008924
     - model against extracted core
     - met
   * - insertion_loss_tx
     - at most 1.8 dB
     - 1.25
     - 1.277
     - 1.252
     - 1.288
     - extracted core
     - met
   * - insertion_loss_rx
     - at most 1.8 dB
     - 1.25
     - 1.277
     - 1.252
     - 1.288
     - extracted core
     - met
   * - isolation
     - at least 20 dB
     - 27.17
     - 28.62
     - 25.54
     - 26.1
     - extracted core
     - met
   * - isolation_stretch
     - at least 25 dB
     - 27.17
     - 28.62
     - 25.54
     - 26.1
     - extracted core
     - met (stretch)
   * - ant_return_loss_transmit
     - at least 10 dB
     - 22.39
     - 17.35
     - 24.5
     - 23.73
     - extracted core
     - met
   * - ant_return_loss_receive
     - at least 10 dB
     - 22.39
     - 17.35
     - 24.5
     - 23.73
     - extracted core
     - met
   * - logic_bench
     - at most 0
     - 0
     -
     -
     -
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     -
     -
     -
     - RTL in Icarus
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 2.703
     -
     -
     -
     - sky130hd layout from the flow
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.1391
     -
     -
     -
     - sky130hd layout from the flow
     - met
   * - flow_violations
     - at most 0
     - 0
     -
     -
     -
     - sky130hd layout from the flow
     - met
   * - well_junction_forward
     - at most 0.3 V
     - 0.449
     - 0.5325
     - 0.3986
     - 0.3764
     - extracted core
     - missed
   * - well_junction_forward_powerup
     - at most 0.3 V
     - 0.4008
     - 0.5291
     - 0.3908
     - 0.3908
     - extracted core
     - missed
   * - regulation_window_low
     - at least 4.8 V
     - 4.855 (2 runs)
     - 4.884 (2 runs)
     - 4.858 (2 runs)
     - 4.85 (2 runs)
     - extracted core
     - met
   * - regulation_window_high
     - at most 5.25 V
     - 5.119 (2 runs)
     - 5.163 (2 runs)
     - 5.123 (2 runs)
     - 5.106 (2 runs)
     - extracted core
     - met
   * - regulation_window_low_mismatch
     - at least 4.8 V
     - 4.848 (16 runs)
     -
     -
     -
     - extracted core
     - met
   * - regulation_window_high_mismatch
     - at most 5.25 V
     - 5.145 (16 runs)
     -
     -
     -
     - extracted core
     - met
   * - supply_step_high
     - at most 5.25 V
     - 5.144 (2 runs)
     - 5.217 (2 runs)
     - 5.133 (2 runs)
     - 5.096 (2 runs)
     - extracted core
     - met
   * - supply_step_low
     - at least 4.8 V
     - 4.833 (2 runs)
     - 4.843 (2 runs)
     - 4.83 (2 runs)
     - 4.828 (2 runs)
     - extracted core
     - met
   * - supply_step_high_mismatch
     - at most 5.25 V
     - 5.163 (16 runs)
     -
     -
     -
     - extracted core
     - met
   * - supply_step_low_mismatch
     - at least 4.8 V
     - 4.825 (16 runs)
     -
     -
     -
     - extracted core
     - met
   * - missing_reference_hold
     - at least -0.3 V
     - -0.1769
     - -0.1282
     - -0.155
     - -0.2477
     - extracted core
     - met
   * - terminal_voltage_mismatch
     - at most 5.5 V
     - 5.346 (8 runs)
     -
     -
     -
     - extracted core
     - met
   * - regulation_stability_mismatch
     - at most 2 %
     - 1.513 (16 runs)
     -
     -
     -
     - extracted core
     - met
   * - model_isolation_agreement
     - at most 1 dB
     - 0.02054
     - 0.01248
     - 0.0268
     - 0.02781
     - model against extracted core
     - met

.. end of results

Untrimmed figures
~~~~~~~~~~~~~~~~~

.. untrimmed: generated by doc/datasheet_tables.py, do not edit by hand

Trimmed and untrimmed (code 4 in both banks) figures of the rf bench, as trimmed / untrimmed, from ``.ci/run, fresh clone of bd07026, 2026-12-25``, drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - insertion loss TX to ANT (dB)
     - 1.250 / 1.250
     - 1.277 / 1.280
     - 1.252 / 1.261
     - 1.288 / 1.290
   * - insertion loss ANT to RX (dB)
     - 1.250 / 1.250
     - 1.277 / 1.280
     - 1.252 / 1.261
     - 1.288 / 1.290
   * - isolation, worst in band (dB)
     - 27.166 / 27.194
     - 28.623 / 28.597
     - 25.543 / 25.625
     - 26.101 / 26.128
   * - ANT return loss, transmit (dB)
     - 22.387 / 23.600
     - 17.352 / 16.648
     - 24.501 / 23.352
     - 23.727 / 23.353
   * - ANT return loss, receive (dB)
     - 22.387 / 23.600
     - 17.352 / 16.648
     - 24.501 / 23.352
     - 23.727 / 23.353
   * - kept codes TRIM_TX, TRIM_RX
     - 3, 3
     - 5, 5
     - 1, 1
     - 3, 3

.. end of untrimmed

Large signal
------------

The compression bench sweeps the available power at TX upward at VPUMP 4.80 V until the gain
has compressed by 1 dB, or to 30 dBm, and steps it at VPUMP 5.25 V, the top of the regulation
window, until the largest voltage between two terminals of any device reaches 5.5 V. That power
is the safe input. Above it the switch still passes the signal, but a device is past its rating.

.. large signal: generated by doc/datasheet_tables.py, do not edit by hand

Input P1dB at VPUMP 4.80 V and the safe input (the available power at which the largest pair of any device reaches 5.5 V with VPUMP at 5.25 V) from the compression bench of ``.ci/run, fresh clone of bd07026, 2026-12-25``, drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - input P1dB (dBm)
     - 29.1
     - 29.0
     - 28.4
     - 29.0
   * - safe input (dBm)
     - 19.7
     - 20.6
     - 20.9
     - 18.7
   * - pair that sets it
     - ``xcore.sts`` to ``xcore.xswt.g``
     - ``xcore.sts`` to ``xcore.xswt.g``
     - ``xcore.dts`` to ``xcore.pwt``
     - ``xcore.sts`` to ``xcore.xswt.g``

.. end of large signal


Supply steps
------------
A step of VDD reaches VPUMP through the reservoir at once. On a step down every decision pumps
and VPUMP stays inside its regulation window. On a step up the comparator reads high and
pump_discharge sinks 3.6 uA from VPUMP on every high decision, so VPUMP comes back within the
step and stays under 5.25 V at every corner with VREF at either end. The path opens only once
the loop has pumped after RUN, so with VREF missing it stays shut and VPUMP sinks below VDD only
by what the divider and the loads draw (last row).

.. supply steps: generated by doc/datasheet_tables.py, do not edit by hand

VPUMP (V) on the pump bench of ``.ci/run, fresh clone of bd07026, 2026-12-25``, with VDD stepped 0.3 V away in 1 us once the loop regulates and back 1 us later (up first from 3.0 and 3.3 V, down first from 3.6 V), charge pump and comparator extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - lowest VPUMP in regulation, VREF 1.176 V
     - 4.855
     - 4.884
     - 4.858
     - 4.850
   * - highest VPUMP in regulation, VREF 1.176 V
     - 4.928
     - 4.958
     - 4.918
     - 4.917
   * - lowest VPUMP through the steps, VREF 1.176 V
     - 4.833
     - 4.843
     - 4.830
     - 4.828
   * - highest VPUMP through the steps, VREF 1.176 V
     - 4.964
     - 5.020
     - 4.947
     - 4.909
   * - lowest VPUMP in regulation, VREF 1.224 V
     - 5.053
     - 5.085
     - 5.056
     - 5.045
   * - highest VPUMP in regulation, VREF 1.224 V
     - 5.119
     - 5.163
     - 5.123
     - 5.106
   * - lowest VPUMP through the steps, VREF 1.224 V
     - 5.027
     - 5.035
     - 5.025
     - 5.023
   * - highest VPUMP through the steps, VREF 1.224 V
     - 5.144
     - 5.217
     - 5.133
     - 5.096
   * - lowest VPUMP - VDD over 60 cycles after RUN, VREF 0 V
     - -0.177
     - -0.128
     - -0.155
     - -0.248

.. end of supply steps

Trim procedure
--------------

Each process corner is trimmed once, at 3.3 V and 27 C, and the codes then hold at every supply
and temperature of that corner. Each bank sits on the pin side of its own port, so TRIM_TX acts
only in transmit and TRIM_RX only in receive (the other port's node is shorted by its switch).

1. Hold VDD at 3.3 V and the die at 27 C, enable the switch with VREF at 1.200 V and wait for
   READY.
2. Select transmit. Drive a small tone at 2.45 GHz into TX and read the power at ANT for each of
   the eight TRIM_TX codes.
3. Keep the TRIM_TX code with the smallest insertion loss (the largest power at ANT).
4. Select receive. Drive the tone into ANT and read the power at RX for each of the eight TRIM_RX
   codes, and keep the code with the smallest loss.
5. Store both codes for the part. They are not changed with supply or temperature.

The rf bench does exactly this on the transistors before it measures, with the gates at the
bottom of the regulation window (VPUMP 4.80 V), and prints the kept codes. As an example, the
trim search at tt in ``.ci/run, fresh clone of 5b62772, 2026-12-24`` read these losses from TX to
ANT with TRIM_RX at 4:

.. list-table::
   :header-rows: 1

   * - TRIM_TX
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Loss (dB)
     - 1.3771
     - 1.3709
     - 1.3665
     - 1.3636
     - 1.3629
     - 1.3633
     - 1.3655
     - 1.3691

Code 4 is kept for TRIM_TX at tt, and the receive sweep keeps code 4 for TRIM_RX as well. The
kept codes of every corner are in the untrimmed table above, and the loss against code at every
corner is plotted below. The curves are shallow near their minimum, so a code one step away
from the kept one costs well under 0.01 dB at tt. The
behavioural model repeats the same sweep at every corner (``make calibration``) and its kept codes
are compared with the transistors' in the calibration record.

Hazards of use
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - What the sequencer does
     - What the radio must do
   * - VREF missing (0 V)
     - The comparator reads high from the start, so no low decision comes and the regulated flag
       is never set. The pump makes no transfer, and after 64 cycles the start state ends with
       the pump stopped. Both switches stay on and READY stays low.
     - Treat a missing READY 10 us after EN as a fault, and drop EN.
   * - Comparator stuck low, or VREF above its range, during start
     - The pump transfers on every edge, so VPUMP climbs towards the pump's unregulated level.
       With no high decision the flag is never set, and the pump is stopped after 64 cycles
       (6.4 us). Both switches stay on and READY stays low.
     - As above. VPUMP can have passed 5.0 V by then, so EN must not be toggled repeatedly to
       retry.
   * - Comparator stuck low in transmit or receive
     - tr_control samples REG_OK on each rising CLK edge, and after 16 low samples in a row
       (16 cycles) the flag clears and READY falls. The switches keep their mode, because turning the off switch on mid-burst would short the PA's output. The pump
       keeps transferring, so VPUMP climbs towards its unregulated level.
     - End the burst when READY falls and drop EN. The devices are rated for the regulation
       window only.
   * - Comparator stuck high in regulation
     - No transfer is made, VPUMP droops with its load, and the flag stays set.
     - The gate level falls slowly and insertion loss rises. Only an external monitor can see it.
   * - VDD steps up while the pump regulates
     - The reservoir returns to VDD, so VPUMP follows the step at once. The comparator then reads
       high, the pump stops, and the discharge path takes VPUMP back within the step: a 0.3 V
       step in 1 us at the top of the window stays under 5.25 V (Supply steps). READY stays high
       throughout. At the first transfer after the step the released output-switch gate of the
       pump rises up to 0.34 V over VPUMP for about 3 ns (design notes, Supply steps).
     - Nothing for steps of up to 0.3 V in 1 us inside 3.0 to 3.6 V. A VDD step down is pumped
       back within a few cycles and needs nothing either.

Behavioural model
-----------------

``model/tr_switch_model.sv`` is the whole IP in real-number SystemVerilog for the radio's own
testbench. It contains the unchanged tr_control RTL, the pump and comparator as the pump's
exponential approach to its level with one transfer for each low decision, and the two pi
networks as two-port matrices at the frequency asked, with each switch as R_on or C_off, each
inductor with its Q and each trim bank by its code. It gives insertion loss, isolation and ANT
return loss in the current state of the switches, together with READY, REG_OK and VPUMP. Its
parameters default to the tt figures, and the model bench measures them on the transistors at
every corner and compares the model's insertion loss with theirs (``model.il_error_db``) and its
isolation over the band (``model.iso_error_db``).

It compiles with Icarus as it is (``iverilog -g2012 model/*.sv rtl/tr_control.sv`` after a
testbench in ``timescale 1ns/1ps``) and is placed like the IP, with VREF and the frequency as
reals:

.. code-block:: systemverilog

   tr_switch_model switch (
       .clk, .en, .mode_tx, .trim_tx(3'd4), .trim_rx(3'd4), .vref(1.2), .freq(2.45e9),
       .ready, .reg_ok(), .vpump(),
       .loss_tx_db, .loss_rx_db, .isolation_db, .return_loss_db
   );

Another corner is taken from the ``defparam`` lines that the model bench writes at that corner
(``model_corner/rf_model_parameters.svh`` in its run folder), with the instance's name put
before ``rf.`` (``defparam switch.rf.R_ON = ...``), and by setting the parameters VPUMP_FINAL
and TAU_US to the bench's ``vpump_final_v`` and ``tau_us``.

Curves
------

.. figures: generated by doc/datasheet_tables.py, do not edit by hand

.. figure:: plots/rf_tt.png

   Trimmed S-parameters at tt in transmit and receive, from the rf bench of ``.ci/run, fresh clone of bd07026, 2026-12-25``.

.. figure:: plots/trim_loss.png

   Insertion loss at 2.45 GHz against trim code at every corner, at the trim condition of 3.3 V and 27 C, from the rf bench's trim search of ``.ci/run, fresh clone of bd07026, 2026-12-25``.

.. figure:: plots/startup_tt.png

   VPUMP, both gate drives and READY from power-up through regulation at tt, from the startup bench of ``.ci/run, fresh clone of bd07026, 2026-12-25``.

.. figure:: plots/power_tt.png

   Power at ANT against available power at TX in transmit at tt, from the compression bench of ``.ci/run, fresh clone of bd07026, 2026-12-25``.

.. figure:: plots/mission_tt.png

   The whole switch's mission at tt, from the mission bench of ``.ci/run, fresh clone of bd07026, 2026-12-25``.

.. figure:: plots/shunt_switch_layout.png

   shunt_switch as drawn by make layout, plotted by layout/plot_layout.py.

.. figure:: plots/trim_bank_layout.png

   trim_bank as drawn by make layout, plotted by layout/plot_layout.py.

.. figure:: plots/charge_pump_layout.png

   charge_pump as drawn by make layout, plotted by layout/plot_layout.py.

.. figure:: plots/pump_comparator_layout.png

   pump_comparator as drawn by make layout, plotted by layout/plot_layout.py.

.. end of figures
