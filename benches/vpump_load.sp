vpump_load: what the gate drivers and the RF core put on VPUMP, split by return
* Transmit at tt's kept codes (3 on both sides). rf_core takes the extracted blocks' well
* capacitance out of its junction diodes, as the command benches do for the drawn core.
.include $ROOT/circuits/rf_core.spice
vpump vpump 0 dc 5.0 ac 1
vdd vdd 0 dc {vdd} ac 0
rtx tx 0 50
rrx rx 0 50
rant ant 0 50
xcore tx rx ant gtx btx grx brx gt0 bt0 gt1 bt1 gt2 bt2 gr0 br0 gr1 br1 gr2 br2 vdd 0 rf_core
+ switch_cmagic=1.2e-4 bank_cmagic=1.2e-4

* control inputs as the level shifters drive them
vctx ctx 0 0
vcrx crx 0 {vdd}
vct0 ct0 0 {vdd}
vct1 ct1 0 {vdd}
vct2 ct2 0 0
vcr0 cr0 0 {vdd}
vcr1 cr1 0 {vdd}
vcr2 cr2 0 0
xgtx ctx gtx btx vpump vdd 0 gate_driver
xgrx crx grx brx vpump vdd 0 gate_driver
xgt0 ct0 gt0 bt0 vpump vdd 0 gate_driver
xgt1 ct1 gt1 bt1 vpump vdd 0 gate_driver
xgt2 ct2 gt2 bt2 vpump vdd 0 gate_driver
xgr0 cr0 gr0 br0 vpump vdd 0 gate_driver
xgr1 cr1 gr1 br1 vpump vdd 0 gate_driver
xgr2 cr2 gr2 br2 vpump vdd 0 gate_driver

.control
set num_threads=1
* 100 kHz, well below the 40 k gate feeds' poles
ac lin 1 100k 100k
let c_total = imag(-i(vpump)) / (2 * pi * 100k)
set c_total = $&c_total
alter vdd ac = 1
ac lin 1 100k 100k
* with VDD moving alongside, only the part returned to VSS draws current
let c_vss = imag(-i(vpump)) / (2 * pi * 100k)
let c_vss_pf = c_vss * 1e12
let c_vdd_pf = ($c_total - c_vss) * 1e12
echo c_vss_pf = $&c_vss_pf
echo c_vdd_pf = $&c_vdd_pf
.endc
.end
