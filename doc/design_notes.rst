Design notes
============

Each entry is a design failure met while the first cut was brought up, with its cause and the
fix that was kept. Figures come from ``signoff sim signoff/tr_switch.toml BENCH --corner C`` on
the schematic unless an entry names another run.

False operating point in the bias resistors
-------------------------------------------
At ss_cold the rf bench reported 4.2 dB of loss and 5 dB of isolation. The operating point had
the on switch's drain island at 4246 V. The kit's res_xhigh_po has a voltage coefficient that
drives its resistance to zero near 100 V for a 12 um body and near 15 V for a 1.4 um body, so a
short R_S or R_D admits a second, false solution. R_D and R_S (and the 20 k ANT bleed) are now
res_high_po, which is linear. The gate, body and well feeds stay res_xhigh_po at 12.7 um.

False operating point in the comparator's divider
-------------------------------------------------
With the discharge path added, the pump bench at ss_hot came up with VPUMP at -1 V before the
supply ramp and stayed 0.8 V under VDD, drawing 1.8 mA. The initial operating point, solved with
every supply at 0 V, had the comparator's DIV at -4126 V: res_xhigh_po's voltage coefficient
turns a 200 k segment's resistance negative some hundreds of volts across it, which admits a
second solution, and the extra devices moved Newton's path onto it. With every supply starting
at 0 V the true operating point is all zeros, so the pump bench now starts its transient with
``uic`` from there instead of solving for one.

The pump sweep then found the same kind of solution inside the transient. At fs_3v6_m40_rlow_clow
(VREF 1.176 V) a close decision left the StrongARM's X and Y half-way for 4 ns, and on the next
trapezoidal step the inner head node of one divider segment next to DIV converged to -40 V, after
which DIV fell as VPUMP rose and the loop pumped VPUMP to 52 V; two more runs at fs, 3.6 V and
-40 C failed alike (27 V and 35 V, and 2.4 V with 2.3 mA). The same deck ran correctly with
reltol 1e-4 (244 s against 107 s at ss_3v0_m40_rhigh_chigh, the figures within 0.03 points of
ripple and 3 mV of the trapezoidal run) and with Gear integration (150 s, within 0.02 points and
3 mV of the reltol run), so the pump bench integrates with Gear. No device was taken out, and
without the discharge path the trapezoidal run of that corner was correct too. The whole-circuit
benches solve their own operating points and integrate as before; none of their runs at the
four sign-off corners showed the fault.

Trim code at the edge of the range
----------------------------------
With C2 at 0.61 pF the trim search kept code 1 at tt, leaving little room towards the high-cap
corner. C2 was reduced to 0.42 pF (14.5 um square), after which tt keeps code 5 and the
untrimmed mid code 4 is within 0.01 dB of the trimmed loss.

Well junctions in the whole-circuit transient
---------------------------------------------
With the kit's p-well to deep n-well diode on a switch body, ngspice's transient of the whole
tr_switch took time steps near 1e-15 s from the first clock edge (0.3 us had not finished after
5 minutes, against 8 s without it), and the first circuit left that diode out. The cause is the
series ``rs`` of the kit's combined diode models, which gives each diode an inner node between a
few femtofarads and the floating body. ``circuits/well_junction.spice`` now holds both junctions
of a drawn well (p-well to deep n-well, deep n-well to substrate) with the kit's parameters and
``rs`` at 0. The area capacitance still comes from the corner parameters ``sw_pw_dnw_cj`` and
``sw_dnw_sub_cj``, so it follows the corners. At 3.3 V reverse and 1 GHz the copies give the same
185 fF and 110 fF as the kit's pw2dn and ps2dn at the first switch's areas, and the same forward
current at 0.6 V.

The speed was checked with 1 us of the start-up deck at tt, run three times side by side on a
loaded machine: 102 s of CPU with the junctions, 101 s with the two diodes commented out, 102 s
with the first circuit's clock driver. The junctions no longer cost anything measurable.

Both drawn blocks bring body and deep n-well out as ports, and ``rf_core`` places one
``well_junction`` on each drawn well with the areas read from the layouts (switch p-well 517 um2,
deep n-well 625 um2; one trim unit 65.5 um2 and 106 um2).

Well junctions on the extracted netlist
---------------------------------------
Magic extracts each well's area capacitance as a plain capacitor, 120 aF/um2 for p-well over deep
n-well and for deep n-well over substrate, but no diode. On the extracted netlist the junctions in
``rf_core`` therefore leave out that much of their zero-bias area capacitance
(``switch_cmagic`` and ``bank_cmagic``). The benches set these from the netlist that sign-off
hands them: a block whose subcircuit is marked as extracted by Magic gets 1.2e-4 F/m2, a
schematic block 0. Two effects remain and are known:

* Magic's 120 aF/um2 is more than the kit's deep n-well to substrate value (77 aF/um2 at tt), so
  that diode keeps only its perimeter and its current, and the well reads about 55 % more
  capacitance to substrate than the kit's at zero bias. It holds the body back a little more,
  which makes the stress figure slightly pessimistic.
* Magic's fixed capacitance does not fall with reverse bias as the junction does (about half at
  3.3 V), which errs the same way.

Terminal voltage at 18 dBm
--------------------------
With the junctions back, the first circuit read 5.65 V at tt (an on trim bit, gate to body) with
VPUMP at 5.25 V, the top of the regulation window. The body of an on bit was held back by its
p-well junction while the gate followed the channel. Three changes were kept, each seen in
``signoff sim signoff/tr_switch.toml compression``:

1. A 0.15 pF drain-to-body MIM in every trim unit. 0.1 pF left 5.41 V at ss_hot.
2. A 0.5 pF output capacitor in every gate driver. A four-unit trim bit feeds its gates' swing
   back through 10 k, and the driver's output NMOS read 5.53 V from drain to source. The
   capacitor returns to VPUMP so that it adds no load while VPUMP follows the supply ramp.
3. A drain-to-body MIM of 5.5 um (65 fF) in shunt_switch, so the off switch's body follows its
   drain. 7.5 um (0.12 pF, as first estimated) made the body follow too far, and the source to
   body pair read 5.41 V at ff_hot.

On the schematic ``compression.vmax_v`` then read 5.36 V at tt, 5.34 V at ss_cold, 5.38 V at
ss_hot and 5.38 V at ff_hot, the worst pair being the on RX switch's gate to its drain (VPUMP plus
its small drain swing), which no body network changes. The sign-off run's extracted figures are
in the README.

The 15 ns transient is shorter than the bias islands' time constants, so the 18 dBm case at
ff_hot and VPUMP 5.25 V was also held for 1.5 us (``benches/long_stress.py``, the
``long_stress`` bench of ``crossings/crossings.toml``). ``make long-stress`` on 2026-12-24, with
the drawn core extracted, gave 5.376 V (the on RX switch's gate to its drain) and 16.66 dBm out,
the same 5.376 V as the sign-off run's 15 ns transient at ff_hot. An earlier run of the same
script on the schematic gave 5.380 V against 5.376 V from 15 ns. The short run is not
optimistic.

Regulation window
-----------------
The rf and compression benches hold VPUMP at 4.80 V for loss and 5.25 V for stress, so two rows
on the pump bench hold the regulated VPUMP inside that window with VREF at 1.176 and 1.224 V and
8 mismatch samples. Without mismatch the pump bench read 4.85 V lowest (ff_hot, VREF 1.176 V) and
5.12 V highest (ss_cold, VREF 1.224 V). The pump bench was also shortened from 10 us to 8 us and
its largest step from 0.2 ns to 0.5 ns (the same figures within 0.03 % of ripple at tt), which
took it from 3.4 to 2 minutes.

The transfer count compared means of 0/1 vectors with ``eq`` and ``ne``, and at fs and -40 C it
reported every decision as lacking its transfer while the totals were equal. The counts are now
compared with a half-count margin.

Power-up junctions
------------------
Every junction of the whole circuit is held to 0.3 V forward, in the start-up run (row
well_junction_forward) and in the power-ups with EN low at the 0.1 us supply ramp and at a 10 us
ramp (row well_junction_forward_powerup). Three attempts are recorded:

1. The reservoir returned to VDD instead of VSS, so VPUMP follows the ramp through it. In the
   pump's own bench the forward bias during the ramp fell from 0.96 V to 0.37 V at tt. What is
   left is VDD less VPUMP while no device conducts: the reservoir against the VPUMP load to
   ground, before the precharge PMOS turns on.
2. The whole circuit then read 0.75 V at tt, on the clock driver's delay stages. Their long
   channels (L 4 um and 2 um) coupled every clock edge through the gate-drain capacitance and
   kicked the outputs 0.75 V above VDD and 0.67 V below VSS, in regulation as well. The stages are
   now short inverters loaded by MIM plates, which keep the 8 ns sample window and lengthen the
   dead time to 4.3 ns at tt (3.6 ns at ff_hot). The whole circuit then read 0.44 V at tt, in both
   ramps, on the floating stack node of the non-overlap NOR gates.
3. 20 fF from each NOR stack node to VDD. The power-up transients then read 0.39 to 0.53 V over
   the four corners, each time on another internal node that a clock or input edge kicks past
   its well through a gate capacitance: the comparator's StrongARM node X (0.50 V at ff_hot),
   the stack node of its output latch's NOR, a level shifter's input node over VCCD (0.53 V at
   ss_cold during the VDD-first ramp), and the feedback node of a clock-driver flop below VSS.
   None of them carries a steady current, but each needs its own holding capacitor or a slower
   edge, so the row stays listed in ``signoff/pending`` with the sign-off run's figure. With the
   start-up decks at a truncation tolerance of 3 (CI time, below) the stack node of the
   comparator latch's NOR reads 0.52 V at ss_cold in the start-up run (0.45 to 0.52 V over the
   four corners, after the mode-change and start-time changes), and the power-ups 0.39 to
   0.53 V, each run now in a row of its own. With the 640 um switch the same node reads 0.55 V at
   ss_cold (0.45 to 0.55 V) and the power-ups 0.39 to 0.53 V. With the drawn comparator, the
   retimed pump enables and the discharge path (fresh clone of bd07026) the node reads 0.53 V at
   ss_cold (0.38 to 0.53 V over the four corners) and the power-ups 0.39 to 0.53 V.

The drawn core
--------------
shunt_switch and trim_bank are drawn by ``layout/shunt_switch.tcl`` and ``layout/trim_bank.tcl``
on the kit's device generators, and each has its own configuration of kind analog with one row
on the block alone. The extracted switch carries about 86 fF more at its drain than the
schematic (42 fF between the interleaved drain and source fingers, 22 fF to the gate), so its
R_on times C_off reads 870 fs at tt against 492 fs on the schematic. The drawn trim unit loses 16
to 18 % of its least step to wiring and well capacitance (33.9 fF at tt against 40.5 fF), while
its binary steps stay within 0.04 % because every unit is drawn the same way and each bit's buses
run only under its own units. A first placement with full-length buses gave +6.4 % and +10 %.
With both cells extracted, the extra capacitance at each port moved the kept code at tt from 5 to
0, the end of the range. C2 went from 0.42 pF (14.5 um) to 0.30 pF (12 um), after which the
kept codes are 4 at tt, 6 at ss_cold, 1 at ss_hot and 3 at ff_hot (11 um gave 7 at ss_cold and
13 um gave 0 at ss_hot). With the 640 um switch the extracted cell reads 822 fs at tt against
462 fs on the schematic, and C2 is gone (Isolation of 25 dB below).
The limits of the two block rows were set from the extracted figures with the margins stated in
the configurations; they guard the drawn cells against later changes and are not the
specification's.

Magic also adds each MIM's top-plate overlap as wiring capacitance, about 6 % of the MIM, which is
most likely counted a second time. It raises the extracted least step by about 3 fF and is left
as extracted.

Isolation of 25 dB
------------------
In transmit the on RX switch shorts its drain island through Cs, and the quarter wave turns that
short into the RX port's voltage, so isolation follows the shunt path's impedance: R_on, the
metal of the drain and source runs, Cs and the path's inductance. At 400 um the extracted core
read 21.75 dB at ss_hot. The switch is now 640 um wide, and the network carries the loads that
the kit's models and the capacitance-only extraction leave out.

**Estimated loads.** ``rf_core`` gives each of them beside the ANT wire load, with its arithmetic
in a comment: the bottom plates of Cin and Cser (Magic's sky130A metal3 values, 12.37 aF/um2 and
40.99 aF/um; every other MIM has its bottom plate on VSS), the resistance of the drain and source
runs from the drawn fingers, straps and the met4 runs to Cin and Cs, and the shunt path's
inductance from its length and the ground return. We first added them to the 400 um circuit and
changed nothing else (Cin's plate was then 140 fF, r_drain 0.25 Ohm and r_source 0.24 Ohm with
the strap fed at one end, l_shunt 0.05 nH). The rf bench on the extracted core read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loss before (dB)
     - Loss with the loads (dB)
     - Isolation before (dB)
     - Isolation with the loads (dB)
     - Kept code before, after
   * - tt
     - 1.363
     - 1.426
     - 23.40
     - 22.91
     - 4, 3
   * - ss_cold
     - 1.402
     - 1.496
     - 24.91
     - 24.32
     - 6, 5
   * - ss_hot
     - 1.366
     - 1.392
     - 21.75
     - 21.33
     - 1, 0
   * - ff_hot
     - 1.391
     - 1.421
     - 22.26
     - 21.83
     - 3, 1

So the loads cost 0.03 to 0.09 dB of loss and about 0.5 dB of isolation, and ss_hot's kept code
fell to 0, the end of the range.

**Width.** The switch was widened with Cin halved to 10 pF (its plate falls to 74 fF), the
inductor from 3.80 to 4.0 nH for Cin's extra 3.3 Ohm, and the bootstrap capacitors scaled with
the width (C_DG 60 to 96 fF, C_DB 65 to 104 fF). The first trial at 640 um, with C1 unchanged and C2 cut to 0.21 pF, read
28.99 dB and 1.46 dB at ss_cold and 25.68 dB at ss_hot, with the kept codes 6 at ss_cold and 0
at ss_hot. The loss at ss_cold came from ANT: Cser's plates add 0.15 pF there, and ss_cold's high
MIMs left the return loss at 13.4 dB. Stepping C1 down lowered the loss at every corner and
narrowed the spread of the kept codes (the trim search keeps the least loss, and the port side's
optimum follows ANT's capacitance). With C1 at 0.94 pF (21.5 um) the spread between ss_cold and
ss_hot is about four codes. C2 then had to go altogether to bring ss_hot's code up to 1: the
trim bank, the off switch and Cin's plate are the whole port side. The inductor stays at 4.0 nH,
because 4.1 nH took the loss at ss_cold to 1.31 dB.

The least width was then found at ss_cold and ss_hot with the network above:

.. list-table::
   :header-rows: 1

   * - Width
     - ss_cold loss (dB)
     - ss_cold isolation (dB)
     - ss_hot loss (dB)
     - ss_hot isolation (dB)
   * - 600 um
     - 1.287
     - 28.14
     - 1.267
     - 25.07
   * - 640 um
     - 1.277
     - 28.62
     - 1.252
     - 25.54

600 um meets 25 dB at ss_hot by 0.07 dB, less than any of the estimated loads moves it. At
640 um the estimated shunt-path inductance is worth 0.48 dB there: with l_shunt at 0 the isolation
at ss_hot is 25.07 dB, and at 0.1 nH 25.67 dB, because the inductance cancels part of Cs's
1.1 Ohm. We keep 640 um, so that the isolation does not rest on that estimate.

**Port-side budget.** ``make budget`` runs ``benches/port_budget.py`` at the four sign-off
corners: it measures each port-side element at the kept code at 2.45 GHz and steps an ideal
capacitor on TX from -400 to +400 fF in an .ac run of the whole network. The off switch is the
extracted cell, so its figure includes its drawn straps; C2 is no longer built.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept code
     - Trim bank (fF)
     - Off switch (fF)
     - Cin's plate (fF)
     - Total (fF)
     - Optimum (fF)
     - Loss at the total, at the optimum (dB)
   * - tt
     - 3
     - 365
     - 305
     - 74
     - 744
     - 823
     - 1.250, 1.245
   * - ss_cold
     - 5
     - 482
     - 315
     - 74
     - 871
     - 970
     - 1.277, 1.269
   * - ss_hot
     - 1
     - 283
     - 304
     - 74
     - 661
     - 718
     - 1.252, 1.249
   * - ff_hot
     - 3
     - 329
     - 295
     - 74
     - 698
     - 716
     - 1.288, 1.288

The optimum lies 0.72 to 0.97 pF, well below the 1.30 pF of a lossless quarter wave, and the
built total sits 20 to 100 fF under it. The ideal capacitor has no loss, while each trim step
brings its own series resistance, so the trim search stops a little short of the ideal optimum.
The loss curve is flat there: 100 fF either side of the optimum costs under 0.01 dB.

**What follows the width.** The largest pair at 18 dBm and VPUMP 5.25 V is 5.34 to 5.37 V over
the four corners, inside 5.4 V. The gate settling at ss_hot went from 3.82 to 3.92 us in the
start-up run, inside 4.0 us. The gate drivers are unchanged: each gate is charged through its
own 40 k R_G, about 60 ns with the 640 um gate, and the driver's 1 k output is 2.5 % of that. The
islands settle faster than before, since Cin is half as large. shunt_switch's ron_coff row
follows the new cell (950 fs, with the reason in its configuration), and both planted
shunt_switch faults were made again on the new lines.

The bottom-plate loads also changed what the stress check saw. The drain island swings to 6.9 V
against VSS at 18 dBm and ff_hot, and the first compression run counted Cin's plate estimate as a
device pair. A metal3 plate over field oxide is no device, so the plate estimates are reported
apart with the poly resistors' substrate capacitance and the wire load (``substrate_v``).

**Large signal.** The compression bench used to stop at 24 dBm and print that as its P1dB. It now
steps on (6 dB steps above 24 dBm, then one point at the interpolated crossing) until the gain has
compressed by 1 dB or 30 dBm is reached, and prints the safe input: the power at which the
largest pair reaches 5.5 V with VPUMP at 5.25 V, interpolated pair by pair because the largest
pair changes between 18 and 24 dBm. At the four corners the P1dB is 28.4 to 29.1 dBm and the
safe input 18.7 dBm (ff_hot) to 20.9 dBm (ss_hot). The safe input is set at three corners by the
off TX switch's source island to its inner gate, which holds VDD plus the gate's bootstrap swing,
and it peaks in the first cycle after the bench starts the tone at full amplitude: at ff_hot
5.36 V against 5.24 V from 2 ns on. That start is harsher than a PA's ramp, and we keep it. At the
crossing ss_cold_3v6 (VDD 3.6 V at -40 C) the same pair reads 5.456 V, over our 5.4 V target and
inside 5.5 V, with a safe input of 18.2 dBm. Mismatch samples run only the six points they ran
before and skip both searches, because their row judges only vmax_v.

**The full sweep.** ``make sweep`` runs the rf bench at all 80 combinations of the ends of the
specification's ranges (doc/sweep.rst). Every gating row and the isolation stretch hold at all
of them. The kept codes run from 1 to 7: the eight ff and sf corners with low resistors and high
capacitors keep 7, where the optimum lies near 7.5 and the end of the bank costs under 0.001 dB.
Holding them inside 1 to 6 would need a coarser step or a fourth bit, so it is listed there.

Supply steps
------------
The reservoir returns to VDD, so a VDD step reaches VPUMP at once through its 17.7 pF, and a step
up is only bled back by the divider's 1 uA. The pump bench steps VDD 0.3 V away in 1 us once the
loop regulates (7 us), holds it 1 us, and steps it back: up first from 3.0 and 3.3 V, down first
from 3.6 V. Two rows hold VPUMP inside the regulation window through the steps at every corner
with VREF at both ends, and two more hold it with 8 mismatch samples at tt.

**The load.** The bench's 10 pF gate load returned to VSS and took part of every step. The
``vpump_load`` bench puts the eight gate drivers and the RF core (extracted) on a VPUMP source in
transmit at tt's kept codes and reads 3.27 pF to VSS and 0.01 pF to VDD at 100 kHz. With the
0.2 pF of VPUMP wiring the pump bench now loads VPUMP with 3.5 pF to VSS, and so does the model's
pump deck.

**The case.** Without a discharge path VPUMP rose to 5.280, 5.313, 5.274 and 5.273 V at tt,
ss_cold, ss_hot and ff_hot with VREF at 1.224 V (schematic pump), over 5.25 V at every corner,
and held 4.813 to 4.828 V on the step down with VREF at 1.176 V. The rise is smaller than the
0.55 V first estimated because the reservoir is 17.7 pF and not 35 pF. The figures of the drawn
pump were 5.27 to 5.33 V. One whole-circuit run at the worst corner (``signoff sim
signoff/tr_switch.toml supply_step --corner ss_cold``, VREF at 1.224 V, the step 6.5 us in with
READY high) reached 5.337 V and fell to 5.008 V; READY never fell, the largest pair was 5.337 V
(a fly node of the pump against VSS) and the most forward junction 0.540 V, the figure that the
start-up run already lists. Rows ``supply_step_high`` and ``supply_step_high_mismatch`` missed
until the fix below.

**The discharge paths tried.** Each was opened by the comparator's decision latch, brought out
of pump_comparator as its port HIGH, and run at the four corners on the pump bench with the
extracted charge_pump:

.. list-table::
   :header-rows: 1

   * - Path
     - Step high (V)
     - Step low (V)
     - What went wrong
   * - PMOS to VDD through 400 k, gate from a VDD-to-VPUMP shifter
     - 4.932 to 5.137
     - 4.804 to 4.824
     - supply current 42 to 50 uA, 4 mV off the window's low end
   * - the same through 600 k
     - 5.007 to 5.192
     - 4.804 to 4.819
     - 8 mismatch samples at tt went to 4.801 V on the step; in the whole circuit at ss_cold the
       shifter's output undershot VSS on every falling HIGH, 5.547 V from VPUMP
   * - the same with 18 fF on both shifter outputs
     - 5.211 at ss_cold
     - 4.806
     - the slower shifter conducted through both halves, 15 uA more supply current and 2.06 to
       2.24 % ripple at ss_cold
   * - NMOS to VSS through 1.4 MOhm, gate on HIGH, with an arm latch
     - 4.910 to 5.216
     - 4.805 to 4.822
     - the whole circuit's ripple at ss_cold (below)

The arm latch (set by the first pump request after RUN, cleared while RUN is low) stands in for
the regulated flag, which lies on the far side of the level shifters. It was needed. The
schematic comparator decides nothing with VREF at 0 or 0.6 V (DIV sits near 0.8 V, at the
thick-oxide pair's threshold), but the drawn one came up with HIGH set, and the path without the
arm pulled VPUMP 0.66 V below VDD within 60 cycles at tt.

**Why none of these was kept.** Every path costs ripple, and the whole circuit's ripple at
ss_cold had little room. Start-up runs at ss_cold (row regulation_stability, limit 2 %), before
the enable timing below:

.. list-table::
   :header-rows: 1

   * - Comparator
     - Charge pump
     - Discharge path
     - Ripple (%)
   * - schematic, 0.35 um divider segments
     - schematic
     - none
     - 1.744
   * - schematic, 0.69 um divider segments
     - schematic
     - none
     - 1.925
   * - schematic, 0.69 um
     - schematic
     - NMOS to VSS, 1.4 MOhm
     - 2.099
   * - schematic, 0.69 um
     - extracted
     - NMOS to VSS, 1.4 MOhm
     - 2.089
   * - extracted
     - extracted
     - none
     - 2.028
   * - extracted
     - extracted
     - NMOS to VSS, 1.4 MOhm
     - 2.425

A path adds about 0.17 points and the drawn comparator about 0.1, where 0.08 was left.

**The divider's segments.** The drawing of pump_comparator moved the divider's 200 k segments from
0.5 um (which the kit does not draw) to 0.69 um, and that alone took the whole circuit's ripple at
ss_cold from about 1.74 to 1.93 %: the string's own capacitance lags DIV behind VPUMP. At 0.35 um
(27.15 um long) the ripple came back, but the narrower segments match worse and the comparator's
offset over 8 samples reached -17.0 mV against its 15 mV limit. The cell keeps 0.69 um.

**Where the ripple came from.** On the pump bench at ss_cold with VREF at 1.224 V the ripple was
93 mV, and 52 mV of it was one dip before every transfer: the output switch's enable rose with N,
5 ns before its plate, so the switch closed onto a fly node still at VDD (3.0 V) and drew it up
to VPUMP (5.1 V), about 1 pC out of the reservoir, which the plate then pushed back. The enable
now rises only once the plate's first delay stage has switched (clock_driver, EN1 and EN2 from
D11 and D21) and still falls with N, so the switch still opens before its plate falls. Three
taps were run on the pump bench (schematic comparator, extracted pump, no path):

.. list-table::
   :header-rows: 1

   * - Enable
     - Ripple at ss_cold (%)
     - Fly node over VPUMP at ff_hot (V)
   * - N (before)
     - 1.82 to 1.86
     - about 0.22 (the sweep's ff corners)
   * - NAND of N and D12, the second stage
     - 0.77 to 0.88
     - 0.29
   * - NAND of N and an inverter on D11, wn 1, wp 2
     - 1.36 to 1.42
     - 0.23
   * - the same inverter with wn 2, wp 1 (kept)
     - 1.23 to 1.34
     - 0.24

From D12 the switch closed so late that the plate lifted the fly node 0.29 V over VPUMP before it
conducted at ff_hot (3.6 V, where the fly node meets VPUMP early in the plate's rise), too close
to the 0.3 V that row well_junction_forward allows. The kept inverter sets a point between.
Every transfer still matched one low decision at every corner.

**The path.** pump_discharge sinks VPUMP into VSS through 1.4 MOhm (seven 200 k segments in one
0.69 um strip) and a 1 um NMOS, opened by HIGH while an arm latch is set. The latch is set by the
first pump request after RUN and cleared while RUN is low, so it stands in for the regulated
flag, which lies on the far side of the level shifters: with VREF missing no decision is low and
the path never opens. The path takes 3.6 uA at 5.0 V, 0.18 pC in a 50 ns decision, 8 mV on
VPUMP's 21 pF. It returns to VSS and not to VDD, because its switch then needs no VDD-to-VPUMP
shifter, whose undershoot and crowbar current sank the VDD-returned paths above. With it and the
new enable, the pump bench on the drawn pump and the schematic comparator held the steps at all
four corners (ss_cold: 5.204 V highest at VREF 1.224 V, 4.843 V lowest at VREF 1.176 V), and on
the drawn comparator 5.214 and 4.842 V with 1.44 to 1.50 % ripple. The whole circuit's start-up
at ss_cold, drawn comparator and pump, with the path: 1.808 % ripple and 3.18 us settling
(1.843 % and 3.16 us before, schematic comparator, no path), 46.3 uA of supply current. The
whole-circuit step at ss_cold (``supply_step`` bench, VREF at 1.224 V): VPUMP 5.131 V before the
step, 5.208 V highest and 5.033 V lowest through it, READY never fell, the largest pair 5.287 V
(FLY2 against VSS) and the most forward junction 0.531 V (the comparator's latch stack node, as
in the start-up run).

**The window's low end.** The path adds one decision's droop, 8 mV, under the comparator's trip
point before the next low decision pumps; the enable timing took the 50 mV dip away. The lowest
VPUMP in regulation over 8 mismatch samples at tt is 4.855 V with VREF at 1.176 V (4.795 V
before), and 4.833 V on the step down (4.776 V before).

**What it costs.** The path is open on most decisions in regulation, so the pump replaces its
3.6 uA from VDD at twice the current, and the supply current at ss_cold rose from 24 to 41 uA
on the pump bench (schematic comparator); the whole circuit drew 46.3 uA there, against the
specification's 150 uA. In the fresh-clone run of bd07026 the whole circuit drew 50.0 uA at tt
(31.2 uA at fd45a4e) and settled in 2.66 us at tt and 2.30 us at ff_hot (2.43 and 1.69 us before,
3.22 us at the slowest corner against 5 us), so supply current and settling are worse than
before the path, inside their limits; ripple is better at every corner (1.53 to 1.81 % against
1.66 to 1.84 %), the power-up junctions are unchanged and the start-up junction moved from 0.52
to 0.53 V at ss_cold and from 0.50 to 0.38 V at ff_hot. A path opened only above a second
threshold would not cost the current, at the price of a second comparator.

**A missing VREF.** With VREF at 0 V the comparator reads every decision high. Row
``missing_reference_hold`` holds VPUMP - VDD at -0.3 V or above for the 60 cycles after RUN
(tr_control stops the pump after 64) at every corner: -0.13 to -0.25 V, the divider and the
loads alone. The fault ``discharge_unarmed`` (the enable taken from HIGH alone, without the latch)
pulls it to -0.53 to -0.66 V, and the row catches it.

**A gate over VPUMP after a step up.** After a 0.3 V step up, the first transfer's release lifts
the held output-switch gate (GATE1 or GATE2) up to 0.34 V over VPUMP for about 3 ns at ss_cold and
0.32 to 0.33 V at tt: the gate was boosted down from VPUMP before the step, through its 120 fF
from a VDD-swing LIFT, and rises by 0.82 of the new VDD while the path has brought VPUMP back
down, so it ends 0.82 times the VDD step over it, with no keeper on until the other gate falls.
Without the path VPUMP stayed high after the step and the same release reached 0.16 V. It
appears only in the pump bench's well_forward_v, which no row judges; row well_junction_forward
is held on the start-up run, which does not step the supply, and is listed at 0.53 V for other
nodes. The fix is a release keeper in charge_pump, a PMOS from each gate to VPUMP driven by its
own boosted node that falls before the gate rises; it is not drawn yet.

**The full sweep.** Before the path, ``make pump-sweep`` ran the pump bench at all 80 ends of the
ranges with VREF at both ends. No run failed. The step up passed 5.25 V in all 80 runs at VREF
1.224 V (up to 5.334 V at fs_3v0_m40_rhigh_chigh); every other judged figure held, the lowest
VPUMP on a step down 4.806 V and the ripple at most 1.94 %. With the path, the retimed enables,
the drawn comparator and Gear integration, ``make pump-sweep PUMP_SWEEP_JOBS=8
PUMP_SWEEP_VREFS=1.176,1.224`` ran the 160 runs at both ends of VREF (doc/pump_sweep.rst, 3,131 s
of wall time and 24,849 s of CPU): none failed and none missed a limit. The step reached 5.225 V
at most (fs_3v0_m40_rhigh_chigh, VREF 1.224 V) and 4.815 V at least (sf_3v0_p85_rlow_chigh, VREF
1.176 V), the regulated VPUMP stayed within 4.834 to 5.168 V and the ripple at most 1.84 %. The
VREF 0 V runs of row missing_reference_hold were left out of this sweep for time; sign-off holds
that row at the four corners. A first attempt with trapezoidal integration found the false
solutions described under False operating point in the comparator's divider.

**The drawn comparator.** The whole-circuit benches and the pump bench now simulate the extracted
pump_comparator as well as the extracted charge_pump, shunt_switch and trim_bank. Its extracted
decision latch raised the start-up run's most forward junction at ss_cold from 0.520 to 0.532 V
(xcmp's xla stack node over VDD, the node that row well_junction_forward already lists).

Mismatch
--------
The figures that depend on matching have fixed-seed samples at tt: the regulation window (the
comparator's offset and the divider's ratio, 8 samples at each VREF), the largest terminal pair
at 18 dBm and from power-up through regulation (the body and gate networks), the ripple, and the
trim bank's least step. Insertion loss, isolation and return loss were judged insensitive because
each is set by one large device per port and by MIM capacitors whose mismatch is a fraction of
a percent at these areas. Settling and supply current follow the pump's charge per transfer,
which is set by the fly capacitors and the supply, not by matching.

CI time
-------
The earlier fresh-clone runs took 72 to 85 minutes on a slower machine (be30d1e, 0d0a6b0 and
792ba8a, the last with 28,324 s of single-threaded runs). The same work takes about half as long
on the machine of the runs below (8 cores, AMD EPYC), so every CI-time figure here is a ratio
against a run of the earlier main on that one machine.

Where the time goes, read from ngspice's ``rusage`` on the first 2 us of the start-up deck at tt
with the extracted core: 4,000 accepted time points a microsecond, most of them in the 15 ns after
each clock edge, about four Newton iterations each, and 3.6 ms of device evaluation an iteration.
The extracted switches and trim banks bring 136 finger devices where the schematic has 16 (540
MOSFETs in all); the schematic netlist ran about 20 % faster at the same time points. None of
these lowered the number of time points: vntol at 1e-4 or 1e-3, abstol at 1e-9, bypass, itl4 at
30 and gear (which took more) on the extracted core, and on the schematic netlist the RF core
replaced by its gate loads, the junction diodes left out (both only as a diagnosis, never in a
bench) and the bridges' delays. Taking tr_control's XSPICE bridges out of the schematic deck did:
3,379 time points against 8,140, with VPUMP within 3 mV. ngspice sets TRTOL to 1 instead of
SPICE's 7 whenever a deck holds any XSPICE A device, its ``xtrtol`` default; a five-stage ring
oscillator took 3,231 time points with one idle ``d_pullup`` beside it against 1,406 without, and
``option xtrtol=7`` gave the 1,406 back.

TRTOL was tried at three values on the whole circuit:

- 7: 2.7 times fewer time points, but the trapezoidal rule rang on the floating stack node of a
  NAND in the clock driver (5.86 V with 3.3 V supplies, its neighbours alternating in sign from
  point to point), so ``startup.vmax_v`` read 5.73 V at tt; and the mission's burst loss read
  1.81 to 1.85 dB against 1.42 dB, three errors. Gear at 7 removed the false peak (5.22 V) but ran
  the 9 us start-up in 704 s against 413 s for the trapezoidal rule at 7; xmu of 0.45 and 0.4 at
  7 still showed the peak in the first 1.2 us (4.48 V and 3.92 V against 3.72 V).
- 3: the first 1.2 us gave the largest pair and the most forward junction of TRTOL 1 (3.722 V
  against 3.719 V, 0.423 V against 0.420 V) for 113 s of CPU against 156 s. The whole start-up
  bench then gave, against the fresh-clone run of 0d0a6b0 at TRTOL 1: at tt, settle_us 2.061
  (2.061), ripple_pct 1.638 (1.640), idd_ua 31.06 (30.79), il_step_db 0.00012 (0.00012),
  well_forward_v 0.491 (0.490); at ss_cold, settle_us 3.714 (3.714), ripple_pct 1.684 (1.715),
  il_step_db 0.00025 (0.00027), well_forward_v 0.550 (0.529). The mission at 3 read 1.55 dB of
  burst loss against 1.42 dB, with no error, in 1,687 s of CPU against 2,311 s.
- 1: ngspice's own value with the bridges.

Reference runs at TRTOL 1
~~~~~~~~~~~~~~~~~~~~~~~~~
A whole-circuit deck keeps a TRTOL above 1 only where a run of the same bench at TRTOL 1 shows
none of its figures more favourable than the reference by more than a stated tolerance, one-sided,
at each figure's worst corner and on the start-up samples. The tolerances are 10 mV for a
terminal pair or a junction, 0.02 points of ripple, 10 ns of settling, 0.001 dB of loss step,
1 uA of supply current, and 0.05 dB of burst loss or isolation in the mission. Each run was made
on 5b62772's circuits with ``WENDLE_XTRTOL=N signoff sim signoff/tr_switch.toml BENCH --corner C
--samples 0`` (and ``--corner tt --samples 8 -j 3`` for the samples), which sets every deck of
the bench to that TRTOL. Figures at TRTOL 1 first, then at 3:

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - TRTOL 1
     - TRTOL 3
     - Verdict
   * - startup, ff_hot
     - ripple_pct
     - 1.750
     - 1.748
     - within 0.02
   * - startup, ss_hot and ff_hot
     - vmax_v
     - 5.144, 5.216 V
     - 5.144, 5.217 V
     - held
   * - startup, ss_hot
     - settle_us
     - 3.816
     - 3.816
     - held
   * - startup, ss_cold
     - well_forward_v
     - 0.509 V
     - 0.519 V
     - held (3 is higher)
   * - startup, eight samples at tt
     - vmax_v
     - 5.146 to 5.205 V
     - the same within 0.2 mV
     - held
   * - startup, tt, ss_cold, ss_hot, ff_hot
     - il_step_db, idd_ua
     - 0.00013 to 0.00047 dB; 27.0 to 34.8 uA
     - within 0.00003 dB; 0.2 to 0.3 uA higher
     - held
   * - powerup, ss_cold
     - well_forward_fast_v, well_forward_slow_v
     - 0.529, 0.417 V
     - 0.529, 0.420 V
     - held
   * - mission, four corners
     - burst loss
     - 1.465 to 1.509 dB
     - 1.579 to 1.655 dB
     - held (3 is higher)
   * - mission, four corners
     - burst isolation
     - 22.01 to 25.25 dB
     - 0.26 to 0.28 dB higher
     - failed

So the start-up and power-up decks keep TRTOL 3 and the mission keeps 1. TRTOL 3 read its
figures more favourably once outside the named corners: at ss_cold the start-up run's largest pair
was 5.139 V against 5.203 V at 1. At 1 that pair is the RX gate driver's shifter node against
VPUMP, kicked as the RX switch turns off, and at 3 the charge pump's fly node. No row holds that
figure at ss_cold (the row regulation_terminal_voltage holds the samples at tt, which agree), and
both are below the 5.216 V of ff_hot. The mission's bursts read as if TRTOL 3 damped every RF
output a little: more loss at ANT and less power at RX, which is the favourable side for
isolation. The start-up deck at TRTOL 7 was run again at tt with the present circuits. It rang as
before (5.90 V on the clock driver's NAND stack node ``xip.xclk.xx2.mid``) and read 1.647 % of
ripple against 1.684 %, so no deck uses it, and no stack node was given capacitance for it.

Run lengths
~~~~~~~~~~~
Each whole-circuit run stops once its figures are measured:

.. list-table::
   :header-rows: 1

   * - Run
     - Length
     - Set by
   * - mission
     - 8.9 to 10.8 us (16 us before)
     - the radio controller's FINISHED, five cycles after it drops EN; the deck stops on it
       (``stop when``), and 16 us bounds a run whose READY never comes
   * - start-up
     - 8.5 us (9 us before)
     - EN at 0.5 us, once VREF is up, then the loss step 5 us after EN and the 3 us window of the
       final level, ripple and current
   * - start-up sample
     - 4 us
     - EN at 0.4 us, the approach to regulation (2.1 us at tt) and 1.5 us of regulation
   * - power-up, both supply orders
     - 2 us
     - VREF at 1.6 us, then 0.4 us of the first transfers for the junctions
   * - power-up, 10 us ramp
     - 10.4 us
     - the ramp itself, EN at 10.1 us and VREF at 10.25 us

Fresh-clone runs
~~~~~~~~~~~~~~~~
Both runs are ``.ci/run`` in a fresh clone with shared/ beside it, an empty HOME and CI=true, on
the same machine, one after the other, with nothing else running. CPU is the user and system time
of every process whose working folder lay in the clone, sampled every 2 s; the reference's rf runs
and its four nominal compression runs had ended before the sampling started (5 to 7 s and 85 to
103 s of wall time each).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs before
     - CPU before (s)
     - Runs after
     - CPU after (s)
   * - mission
     - 4
     - 2,905
     - 4
     - 3,383
   * - startup
     - 12, each nominal one with three power-ups beside it
     - 5,677
     - 12
     - 2,990
   * - powerup
     - in startup
     -
     - 4
     - 1,109
   * - pump
     - 24
     - 888
     - 24
     - 941
   * - compression
     - 12
     - 190 (samples only)
     - 12
     - 253
   * - model
     - 4
     - 133
     - 4
     - 128
   * - flow, logic, rf
     - 6
     - 55
     - 6
     - 56
   * - faults
     - 13
     - about 215
     - 13
     - 249
   * - sum
     -
     - about 10,100
     -
     - 9,236

.. list-table::
   :header-rows: 1

   * - Wall time
     - 31086d3 (before)
     - 5b62772 (after)
     - Ratio
   * - ``.ci/run``
     - 1,755 s (29.3 minutes)
     - 1,375 s (22.9 minutes)
     - 0.78
   * - tr_switch spec group
     - 1,595 s
     - 1,213 s
     - 0.76
   * - tr_switch faults
     - 113 s
     - 131 s
     -

In the reference the start-up runs held four ngspice processes each for their first 14 minutes
(a load near 19 on 8 cores), and the missions started 13.3 minutes in, behind them and their
samples, and set the end at 26.6 minutes. Now the missions start first and end 12.5 to 16.3
minutes in, and the spec group ends when the last of the compression samples does, with the cores
busy throughout: 9,236 s over 8 cores is 19.2 minutes, against the 20.2 minutes that the group
took. The mission's CPU did not fall with its length. Its time points at tt fell from 81,625 to
57,364, but each point took longer, because the missions now run beside seven other runs from
start to end, where the reference's ran their last seven minutes alone. The reference's start-up samples
took about 290 s of CPU each beside 18 processes and 180 s beside 8, so CPU seconds on
this machine depend on the load, and the wall time is the figure that counts. The later
delivery steps add runs to a group that is now CPU-bound, so each states its CPU before it lands.

A second fresh-clone run, of 4dd1741 (5b62772 with these records), took 1,145 s (19.1 minutes, a
ratio of 0.65) with the same figures, its spec group 997 s and its faults 122 s. Nothing else ran
on the machine during either run, so the two give the spread of one configuration's wall time
here, 19 to 23 minutes.

The 640 um switch
~~~~~~~~~~~~~~~~~
The wider switch brings 64 fingers a device where there were 40, and the compression bench now
searches on to its P1dB and its safe input (four more transients a nominal corner). Both runs
below are fresh-clone ``.ci/run`` on one machine (8 cores, AMD EPYC), one after the other, CPU
sampled as above. The machine was not the one of the table above: the same commit a1930ca took
896 s there. During the reference's first 20 minutes, single ngspice decks of other work ran
beside it on one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at a1930ca (s)
     - CPU at 9c9338d (s)
   * - mission
     - 3,198
     - 3,628
   * - startup
     - 2,942
     - 3,344
   * - pump
     - 1,340
     - 1,387
   * - powerup
     - 1,165
     - 1,299
   * - compression
     - 477
     - 680
   * - model
     - 207
     - 213
   * - faults (tr_switch)
     - 386
     - 364
   * - the rest (rf, flow, blocks, tools)
     - 264
     - 325
   * - sum
     - 9,979
     - 11,240

.. list-table::
   :header-rows: 1

   * - Wall time
     - a1930ca
     - 9c9338d
     - Ratio
   * - ``.ci/run``
     - 1,646 s
     - 1,672 s
     - 1.02
   * - tr_switch spec group
     - 1,407 s
     - 1,435 s
     - 1.02
   * - tr_switch faults
     - 200 s
     - 189 s
     -

So the step costs 13 % more CPU and no wall time that this machine's spread can show. The same
start-up deck, run alone on both circuits with equal load, took 100.9 s against 95.7 s over the
same 7,130 accepted time points, and the 10 us power-up 99.5 s against 88.5 s, which is the cost
of the extra fingers. A first fresh-clone run of 8a914a8 (the same circuits) took 1,617 s on the
other machine against the 896 s of a1930ca there, with 1.5 to 2 times the CPU a time point in
every deck, the unchanged pump deck included. It is kept as that machine's spread and not as the
change's cost, because the pair above, made one after the other, shows none of it.

The drawn charge pump and the supply steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The fresh-clone run of c0a054d (the drawn charge_pump in every whole-circuit bench, the pump
bench 11 us long with its VDD steps) exited 0 after 3,016 s, on the machine of the table above,
but with the 160 runs of ``make pump-sweep`` (five jobs) beside it for its whole length, so its
wall time is not a figure of the change. Its CPU, sampled as before, against 9c9338d's:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at 9c9338d (s)
     - CPU at c0a054d (s)
   * - mission
     - 3,628
     - 3,846
   * - startup
     - 3,344
     - 3,410
   * - pump
     - 1,387
     - 2,086
   * - powerup
     - 1,299
     - 1,418
   * - compression
     - 680
     - 716
   * - model
     - 213
     - 205
   * - faults (tr_switch)
     - 364
     - 558
   * - pump_comparator's offset row
     -
     - 260
   * - the rest
     - 325
     - 322
   * - sum
     - 11,240
     - 12,821

The pump bench's growth is its length (7 to 11 us). The whole-circuit benches took 2 to 9 % more
with the extracted charge pump, about what a loaded machine adds to a time point, so the block's
own cost is not separable here. The comparator fault runs the pump rows, which are longer now.
A fresh-clone run of fd45a4e (c0a054d with these records) alone on the machine took 1,715 s, a ratio of 1.04 to a1930ca's
1,646 s and 1.03 to 9c9338d's 1,672 s, with 11,017 s of CPU (pump 1,812 s), its spec group 1,346 s
and its faults 280 s.

The discharge path and the drawn comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The fresh-clone run of bd07026 (pump_discharge and the extracted pump_comparator in every
whole-circuit bench and the pump bench, the pump bench with Gear integration and four more runs
at VREF 0 V for row missing_reference_hold, the fault discharge_unarmed) ran alone on the machine
of the table above (8 cores, AMD EPYC) and exited 0 after 2,616 s: 1.53 times fd45a4e's 1,715 s
and 1.59 times a1930ca's 1,646 s, and over the 30 minutes of the architecture's fourth delivery
step by 816 s. Its spec group took 2,030 s and its faults 487 s. The CPU, sampled as before:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at fd45a4e (s)
     - CPU at bd07026 (s)
   * - mission
     - 3,298
     - 4,489
   * - pump (28 runs, 24 before)
     - 1,812
     - 4,407
   * - startup
     - 3,021
     - 4,058
   * - powerup
     - 1,084
     - 1,380
   * - compression
     - 557
     - 737
   * - fault comparator_swap
     - 534
     - 928
   * - fault discharge_unarmed
     -
     - 404
   * - pump_comparator's offset row
     - 232
     - 267
   * - model
     - 177
     - 247
   * - the rest
     - 302
     - 380
   * - sum
     - 11,017
     - 17,297

The run is now bound by its CPU (17,297 s over 8 cores is 2,162 s) and no longer by its longest
runs. The compression bench, whose circuit did not change, took 32 % more, which is what the
busier machine adds to every run. The pump bench's own growth is measured on an idle core at
ss_3v0_m40_rhigh_chigh: 107 s a run with the path and the extracted comparator under
trapezoidal integration, 150 s with Gear, against about 75 s before. The levers for the next
step: the four VREF 0 V runs need only the 60 cycles after RUN (7 us of the 11), and Gear's
cost on the other 24 pump runs, where the trapezoidal runs at the sign-off corners were correct.

Two Icarus simulations in one ngspice run
-----------------------------------------
The first mission deck ran tr_control and the testbench's radio controller as two d_cosim
instances and stopped with "This VVP simulation has already run and can not be reused". The
ivlng bridge holds one simulation a process, so both modules are compiled into one top,
``benches/mission_top.sv``, and see each other only through the deck's analog pins.

Double clock edges through the input bridges
--------------------------------------------
A gap between the adc_bridge's in_low and in_high passed X on every edge, and Icarus counted
0 to X to 1 as two rising edges, which halved every sequencer time. The bridges now use one
threshold at VCCD/2.

Pump commanded to run with VCCD absent
--------------------------------------
The level shifters read an absent VCCD as 1 so that both switches default to on. The pump's
enable used the same shifter, so a dead logic supply commanded the pump to run. tr_control now
drives a stop bit (``pump_stop``) and the pump takes RUN from the shifter's complement output.

Level shifter detector leakage
------------------------------
The first VCCD-absent detector, a PMOS diode with a PMOS gated by VCCD, leaked 65 nA at ff,
85 C, 3.6 V and VCCD 1.62 V, because VDD - VCCD approaches two PMOS thresholds. A long NMOS diode
feeding an L = 4 um PMOS leaks about 1 nA and still lifts the detector node to 1.75 V at ss_cold.

Comparator hysteresis
---------------------
The SR latch loaded the two StrongARM outputs unequally according to the last decision, which
gave 12 mV of hysteresis. Each output now drives one identical inverter and the latch sits
behind them.

Extra pump transfers
--------------------
With both plates low and the pump stopped, neither fly node was held, and the first transfer
kicked both plates and produced extra PH1 edges (55 transfers for 53 decisions). Small PMOS
devices hold both fly nodes at VDD while RUN is low. At ss_cold early switch turn-on lifted the
low plate above mid-rail through a weak pull-down (98 edges for 73 decisions); the last plate
stage now has a strong pull-down and a weak pull-up. Taking the non-overlap feedback from the
plate driver's input, not from the plate, removed a near-oscillation when a fly node refilled.

Pump well junctions
-------------------
The doubler's NMOS sit in the substrate at VSS with no deep n-well, so no fly node falls below
its well in regulation (0.17 to 0.25 V of forward bias from RUN onwards in the pump's own bench).
The supply ramp is covered under power-up junctions above.

On resistance at ss_hot
-----------------------
The architecture's loss budget rests on the kit's on resistance. The ``switch_op`` bench holds 10 mV
across one 400 um shunt_switch with its gate feed at 4.85 V, and gave 5.28 Ohm at ss_hot; the
design review's 5.3 Ohm stands, so the switch was kept at 400 um.

Ripple in the whole circuit
---------------------------
The pump's own bench, with a 10 pF estimate of its load, gave 1.2 % ripple at tt. In the whole
circuit the same pump gave 2.08 % at tt with a ten-plate reservoir, because each output switch
opens about 1 ns before its plate rises and VPUMP dips 50 mV into the still-low fly node before
every transfer. Gating the switch enable with its own plate removed the dip (0.67 %) but gave 62
transfers for 50 decisions, so it was not kept. The reservoir was raised to twelve plates (1.75 %
at tt, 2.05 % at ff_hot) and then to fourteen (1.77 % at ff_hot, settling 2.9 us at ss_cold).
The enable is now gated by the plate driver's first delay stage, which the plate's own load does
not reach, and the dip is gone without extra transfers (Supply steps, where the ripple came from).

Reservoir size misstated
------------------------
The reservoir's comment, the README and the sizing above gave 2.5 pF a plate and 35 pF in all.
A 25 um cap_mim_m3_1 plate is 1.27 pF at the kit's 2 fF/um2, so the fourteen plates are 17.7 pF,
which every bench has simulated all along. The drawing of charge_pump showed it, since its array
of fourteen 25 um plates measures 15,900 um2 with its wiring. Every figure in these notes and the
records came from the 17.7 pF circuit; only the words were wrong, and they now give the plates'
count and their real capacitance. The supply step sees the real value: a VDD step reaches VPUMP
through 17.7 pF against the 3.5 pF that the gate drivers and RF core put on VSS and the
pump's own parasitics.

Time reversal in the Icarus shim
--------------------------------
At ss_hot ngspice printed "time reversal ... in Icarus Shim VPI" a few times a run: a rejected
analog step about 10 ps after the digital side had advanced. The benches count such steps and
report the longest. A step back of under 0.1 ns, a thousandth of the clock period, cannot
reorder a clock edge and is allowed; a longer one fails the bench.

Logic path lowercased
---------------------
The first run in a folder whose name had capitals found no sequencer: "Unable to open input
file" for the compiled tr_control, so EN never rose in the mission and the power-up transients
counted four errors each. ngspice lowercases the text of a .model line, quotes included. The
benches now copy the compiled logic into each run folder and name it there.

Mode change
-----------
The first sequencer broke the old switch 10 cycles after the make and raised READY 24 cycles
later, five time constants of R_D 10 k into the 30 pF of Cin and Cser, so a change took 3.6 to
3.7 us from MODE_TX to READY. Lowering R_D alone did not buy much. A step of the control inputs
of rf_core and two gate drivers at ss_cold (schematic switch) brought the new on switch's
joined islands within 0.7 % of 0 V 1.02 us after the make with R_D at 4 k, against 1.19 us at
10 k, and the off switch's drain within 0.7 % of VDD 1.20 us after the break. The bias inverter
of gate_driver (4 um and 8 um thick-oxide devices) saturated at about 0.6 mA while it moved the
90 pF of both islands, so it and not R_D set the time. It is now 16 um and 32 um, R_D is 4 k and
R_S is 1 k (Cs holds the source at AC ground, so R_S costs no loss).

.. list-table:: Island settling after a control step, to 0.7 % of the swing (five time constants)
   :header-rows: 1

   * - Corner
     - joined islands after the make
     - drain after the break
     - source after the break
   * - ss_cold
     - 0.51 us
     - 0.79 us
     - 0.51 us
   * - ss_hot
     - 0.45 us
     - 0.69 us
     - 0.46 us
   * - tt
     - 0.43 us
     - 0.66 us
     - 0.44 us
   * - ff_hot
     - 0.35 us
     - 0.53 us
     - 0.36 us

The break now comes 6 cycles after the make and READY 10 cycles after the break, so a change takes
18 to 19 cycles. The missions at four corners read 1.9 us from MODE_TX to READY, each with its
18 dBm burst from the READY edge inside the loss and isolation limits (figures in the README's
run). The islands' step was run with a short deck on the kit's corner models outside CI, with the
control inputs driven from 1 k, so the real level shifters add a few nanoseconds. The table was
made with Cin at 20 pF. Cin is now 10 pF (Isolation of 25 dB), so the islands hold 80 pF and the
drain island 20 pF, and the times above are upper bounds.

READY on a short MODE_TX pulse
------------------------------
The logic bench pulsed MODE_TX low for 99 ns in transmit, across one clock edge, and READY rose
again 1 cycle after the pin came back while the synchroniser still held the pulse. Two cycles
later the sequencer took the pulse as a change, turned the TX switch on and dropped READY, and the
TX switch stayed on for 11 cycles. A radio that opens its burst at the READY edge would have sent
it into an on TX switch. READY compared only the pin with the target mode. It now also needs both
synchroniser stages equal to the target, which changes nothing for a clean change because both
stages hold the new mode long before the sequencer reaches DONE.

Logic benches
-------------
The logic bench runs two Icarus testbenches. ``benches/logic_tb.sv`` places tr_control in the
behavioural model of the whole switch, clocks it at 10 MHz and changes its pins 20 ns after a
rising edge. It powers up with EN low and expects both switches on, the pump stopped and VPUMP
at VDD. After EN in transmit it expects every edge to pump until the first high decision, the
flag within 64 cycles, the unused switch off once the flag and 16 cycles are there, and READY
exactly 10 cycles later. Over 200 regulating cycles REG_OK must drop for single decisions 10 to
40 apart with nothing else moving. Mode changes are made in DONE (both ways), MAKE, SETTLE and
START, and each must drop READY within a gate delay of the pin, turn the new switch on 2 to 3
cycles after the pin and the old one off exactly 6 cycles later, and raise READY 10 cycles after
that. MODE_TX is also pulsed across one edge and within one cycle, and EN is dropped in MAKE and
in SETTLE. A comparator forced low must clear the flag and drop READY with the mode held, and
VREF at 0 V must leave the flag unset, both switches on and the pump stopped 64 cycles after the
release. The switch commands are sampled on both clock edges and after every change through the
whole run, and they must never be both off or unknown, nor move at the edge after a high READY.
``benches/reset_tb.sv`` holds EN low while CLK, MODE_TX and REG_OK go through X, Z and known
levels, at power-up and after a run to READY, and counts every output that is X, Z or never
sampled.

The flag clears after 16 rising-edge samples of REG_OK in a row, which is 16 cycles or 32
comparator decisions. The architecture's Operation section speaks of 16 consecutive low
decisions, so the stuck-low check accepts 8 to 18 cycles and the datasheet gives the RTL's count.

The planted logic fault sends a change made in DONE straight to SETTLE, so that the old switch
turns off in the cycle that the new one turns on. The logic bench counted 10 failures with it.

The flow
--------
``flow/run.sh`` takes tr_control through the stock OpenROAD flow on sky130hd and writes
everything under the bench's run folder (``build/flow`` from ``make flow``). The flow repairs at
the kit's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries together, which were
the slowest and fastest of their kind for a flip-flop's clock-to-Q, and repairs timing after the
clock tree against the built tree with 0.1 ns of hold margin. The final layout is timed once for
each corner on its extracted parasitics, with 5 % early and late derates on cells and nets. EN,
MODE_TX and REG_OK are asynchronous, so they are held to 10 ns, a tenth of the clock period,
instead of a clocked check. That bound also times the combinational paths from EN to every
output and from MODE_TX to READY, which are never declared false. The block is about 120 cells
and 1,500 um2, and it closes with about 3 ns of setup slack against that bound (MODE_TX to READY
at the slow corner), 0.11 ns of hold slack (a reset removal check at the fast corner) and no
routing, antenna or electrical violation, in about three minutes. Synthesis maps with the
platform's typical library, and the parasitics come from the platform's single extraction
rules, so there are no separate slow and fast RC corners.

Behavioural model
-----------------
``model/rf_model.sv`` treats each side of rf_core as a chain of ABCD two-ports from its port to
ANT: a shunt of the trim bank, series Cin, a shunt at the drain island of Cin's bottom plate
beside the switch in series with the drain and source runs' resistance, the shunt path's
inductance and Cs, and series L (with its loss) and Cser. Both sides load ANT together with each
side's C1 and Cser plate, the 60 fF wire and the bleed, and insertion loss, isolation and ANT
return loss follow with 50 Ohm on all three ports. The on switch is a resistance that follows the
gate level as R_series + K / (V - V_t), fitted at VDD, 4.80 V and 5.25 V. The off switch is C_off
with a parallel loss, and each trim code is a capacitance with its own Q at 2.45 GHz. The model
bench measures all of these at 2.45 GHz on the extracted switch and trim bank at the corner's
supply and temperature, with the kit's well diodes beside them as in the other benches, reads
the estimated loads from rf_core (it stops if rf_core holds an element that the model has no part
for), and compares the model with the trimmed transistor .ac: the insertion loss at 2.45 GHz
(row model_agreement) and the isolation at each of the rf run's 17 points over the band (row
model_isolation_agreement, at most 1 dB, our own). With the 640 um switch the loss agreed within
0.007 dB at tt, 0.005 dB at ss_cold, 0.007 dB at ss_hot and 0.009 dB at ff_hot, and the isolation
within 0.021, 0.013, 0.027 and 0.028 dB.

The inductance is measured through a 1 Ohm resistor that the bench subtracts again. Probed
directly across a 0 V source, it made the operating point singular, ngspice fell back to gmin and
source stepping, and R_off and the trim Q came out about 0.3 % off.

With the planted narrow-switch fault (6 fingers for 64) applied to a copy of the tree, the model
bench at tt read the model's insertion loss at 2.336 dB and the transistors' at 2.341 dB, against
1.257 and 1.250 dB, with R_on at 28.8 Ohm and both keeping code 7, so the fault moves the model's
figure as much as the transistors'.

The pump's approach to its level is not a single exponential, so the bench fits VPUMP just
before each transfer from VDD to 5.35 V over a 5.4 us transient, within 8 to 25 mV RMS. The
fitted final level is then only a parameter of that approach (8.34 V at ff_hot, above twice
VDD), and a fit up to 4.2 us gave quite different pairs. The model uses the pair for the
start-up and the comparator for the level, so it is never driven past 5.35 V. Ripple is not a
figure of the model, and its transfers near the level are smaller than the transistors'.
