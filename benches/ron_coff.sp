ron_coff: on resistance and off capacitance of one shunt_switch with its well junctions

* on at the VPUMP bench level with both islands at 0 V, off with gate at 0 V and islands at VDD
.param off=0
vgate gate 0 dc={4.80*(1-off)}
vbias bias 0 dc={vdd*off}
vdd vdd 0 {vdd}
* 10 mV across the channel when on; the drain source carries the AC test signal when off
vd d 0 dc={0.01*(1-off)+vdd*off} ac 1
* source held at AC ground, as the source island's 173 um MIM holds it
vs s 0 dc={vdd*off}
xsw d s gate bias body well vdd 0 shunt_switch

* well junctions, sized from the drawn wells as in rf_core
* The extracted netlist already carries Magic's 120 aF/um2 on both wells, so the diodes leave that
* part out. A --schematic run then counts the junctions low.
.param pw_magic=1.2e-4 dnw_magic=1.2e-4
.param sw_pw_area=517.4 sw_pw_perim=100.2 sw_dnw_area=624.9 sw_dnw_perim=108.5
xjunction body well 0 well_junction pw_area={sw_pw_area} pw_perim={sw_pw_perim}
+ dnw_area={sw_dnw_area} dnw_perim={sw_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}

.control
set num_threads=1
op
let ron = 0.01 / abs(i(vs))
set ron_value = "$&ron"
echo "ron_ohm = $&ron"

alterparam off=1
reset
ac lin 1 2.45e9 2.45e9
let coff = abs(imag(i(vd))) / (2 * pi * 2.45e9)
let coff_ff = coff * 1e15
let product = $ron_value * coff * 1e15
echo "coff_ff = $&coff_ff"
echo "ron_coff_fs = $&product"
.endc
.end
