pump_transfer: charge that charge_pump delivers into VPUMP per transfer, VPUMP held at 4.80 V

* supplies, VPUMP at the low end of the regulation window
vdd VDD 0 {vdd}
vpump VPUMP 0 4.80
vrun RUN 0 {vdd}

* plates and switch enables, timed like clock_driver's outputs
* One transfer every 50 ns, as when every clock edge pumps. PASS leads its plate by 1 ns on both
* edges, the plate rises in 5 ns through the weak last stage and falls in 1 ns, and the other
* side's switch opens 2 ns after the plate has fallen, which leaves 3 ns of dead time.
.param period=100n
vph1 PH1 0 pulse(0 {vdd} 21n 5n 1n 42n {period})
vph2 PH2 0 pulse(0 {vdd} 71n 5n 1n 42n {period})
vpass1 PASS1 0 pulse(0 {vdd} 20n 0.5n 0.5n 47n {period})
vpass2 PASS2 0 pulse(0 {vdd} 70n 0.5n 0.5n 47n {period})

xpump PH1 PH2 PASS1 PASS2 RUN VPUMP VDD 0 charge_pump

.control
set num_threads=1
save i(vpump) i(vph1)
tran 0.05n 620n 0 0.2n

* Transfer k starts with its PASS edge at 20 ns + (k - 1) x 50 ns. The first is left out,
* because its fly node starts from the operating point and not from a refill.
let first = 70n
let transfers = 10
let stop = first + transfers * 50n
let charge = 0
meas tran charge integ i(vpump) from=$&first to=$&stop
let charge_pc = charge / transfers * 1e12
echo charge_pc = $&charge_pc

* peak current of the plates and into VPUMP, for the metal widths
let plate_current = abs(i(vph1))
let vpump_current = abs(i(vpump))
let plate_peak = 0
meas tran plate_peak max plate_current from=$&first to=$&stop
let vpump_peak = 0
meas tran vpump_peak max vpump_current from=$&first to=$&stop
let plate_peak_ma = plate_peak * 1e3
let vpump_peak_ma = vpump_peak * 1e3
echo plate_peak_ma = $&plate_peak_ma
echo vpump_peak_ma = $&vpump_peak_ma
.endc
.end
