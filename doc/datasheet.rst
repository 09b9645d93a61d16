wendle-switch datasheet
=======================

wendle-switch is a 2.45 GHz transmit/receive switch IP for SKY130 (sky130A). It sits between the
on-chip PA, the LNA and the antenna pad of a sensor-node radio. Two lumped quarter-wave pi
networks meet at ANT, and each ends at its port in a 400 um g5v0d10v5 shunt NMOS in deep n-well.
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
     C2 + trim  switch   C1 | C1     switch  C2 + trim       (each switch source to VSS through Cs)
                 |        ANT o          |
           gate_driver <--- VPUMP ---> gate_driver           (and one for each of the six trim bits)
                              |
    CLK -> level_shifter -> clock_driver -> charge_pump -> VPUMP -> pump_comparator (VREF)
                              ^ one edge per low decision                 | REG_OK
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
     - 1 runs the pump, 0 resets the sequencer with both switches on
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
     - 18 dBm for the stress row, compression measured up to 24 dBm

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
CLK edge until the comparator's first high decision. tr_control sets its regulated flag on the
first high REG_OK that follows a low one, and needs the flag and at least 16 cycles since the
release before it turns the unused port's switch off. READY rises 24 cycles later. At tt the gate
of the on switch is within 2 % of its final level about 2 us after EN (``startup.settle_us``)
and READY rises about 5 us after EN (``mission.first_ready_us``); the figures at every corner are
in the results table below.

Mode change
~~~~~~~~~~~

A MODE_TX change drops READY at once, because READY is gated by the pin itself. The change reaches
the sequencer two to three cycles later through its synchroniser. The switch that must turn on
does so at once, the other turns off 10 cycles later, once the new switch's drain and source have
discharged, and READY rises 24 cycles after that, when the off switch's drain and source have
reached VDD. A change therefore takes 36 to 37 cycles (3.6 to 3.7 us at 10 MHz) from MODE_TX to
READY. A second change before READY restarts the sequence from the new request, and the switches
are never commanded off together on the way. The mission bench starts every RF burst at the READY
edge to show that both counts are long enough at every corner.

Results
-------

.. results: generated by doc/datasheet_tables.py, do not edit by hand

.. end of results

Untrimmed figures
~~~~~~~~~~~~~~~~~

.. untrimmed: generated by doc/datasheet_tables.py, do not edit by hand

.. end of untrimmed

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
bottom of the regulation window (VPUMP 4.80 V), and prints the kept codes. As an example at tt,
the table above gives the kept codes; the loss against code at every corner is plotted below. The
curves are shallow near their minimum, so a code one step away from the kept one costs well under
0.05 dB, and the untrimmed code 4 stays within the specification's loss at every corner. The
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

Behavioural model
-----------------

``model/tr_switch_model.sv`` is the whole IP in real-number SystemVerilog for the radio's own
testbench. It contains the unchanged tr_control RTL, the pump and comparator as the pump's
exponential approach to its level with one transfer for each low decision, and the two pi
networks as two-port matrices at the frequency asked, with each switch as R_on or C_off, each
inductor with its Q and each trim bank by its code. It gives insertion loss, isolation and ANT
return loss in the current state of the switches, together with READY, REG_OK and VPUMP. Its
parameters default to the tt figures, and the model bench measures them on the transistors at
every corner and compares the model's insertion loss with theirs (``model.il_error_db``).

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

.. end of figures
