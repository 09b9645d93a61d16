trim_step: trim bank capacitance steps at 2.45 GHz, one bit on at a time against all bits off

* drawn wells of one unit (um2, um), and Magic's own area capacitance of each junction (F/m2),
* which the extracted netlist already holds. A run on the schematic sets both to 0.
.param unit_pw_area=65.50 unit_pw_perim=35.62 unit_dnw_area=106.43 unit_dnw_perim=43.86
.param pw_magic=1.2e-4 dnw_magic=1.2e-4

* one bank with its gates, biases and well junctions, where onN = 1 turns bit N on
.subckt bank_state node vdd on0=0 on1=0 on2=0
vg0 gs0 0 {4.80*on0}
vg1 gs1 0 {4.80*on1}
vg2 gs2 0 {4.80*on2}
rg0 gs0 gate0 1k
rg1 gs1 gate1 1k
rg2 gs2 gate2 1k
vb0 bias0 0 {vdd*(1-on0)}
vb1 bias1 0 {vdd*(1-on1)}
vb2 bias2 0 {vdd*(1-on2)}
xbank node gate0 bias0 gate1 bias1 gate2 bias2 body0 well0 body1 well1 body2 well2 vdd 0 trim_bank

* junctions as the level above holds them, sized from the drawn wells
xj0 body0 well0 0 well_junction pw_area={unit_pw_area} pw_perim={unit_pw_perim}
+ dnw_area={unit_dnw_area} dnw_perim={unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xj1 body1 well1 0 well_junction pw_area={2*unit_pw_area} pw_perim={2*unit_pw_perim}
+ dnw_area={2*unit_dnw_area} dnw_perim={2*unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xj2 body2 well2 0 well_junction pw_area={4*unit_pw_area} pw_perim={4*unit_pw_perim}
+ dnw_area={4*unit_dnw_area} dnw_perim={4*unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
.ends bank_state

vdd vdd 0 {vdd}

* NODE held at 0 V DC, with 1 V AC to read its admittance
voff noff 0 dc 0 ac 1
von0 n0 0 dc 0 ac 1
von1 n1 0 dc 0 ac 1
von2 n2 0 dc 0 ac 1
xoff noff vdd bank_state
xon0 n0 vdd bank_state on0=1
xon1 n1 vdd bank_state on1=1
xon2 n2 vdd bank_state on2=1

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let omega = 2 * pi * 2.45e9
let c_off = -imag(i(voff)) / omega * 1e15
let c_on0 = -imag(i(von0)) / omega * 1e15
let c_on1 = -imag(i(von1)) / omega * 1e15
let c_on2 = -imag(i(von2)) / omega * 1e15
let step0 = c_on0 - c_off
let step1 = c_on1 - c_off
let step2 = c_on2 - c_off
let error1 = (step1 / (2 * step0) - 1) * 100
let error2 = (step2 / (4 * step0) - 1) * 100
echo "off_ff = $&c_off"
echo "step0_ff = $&step0"
echo "step1_ff = $&step1"
echo "step2_ff = $&step2"
echo "binary_error1_pct = $&error1"
echo "binary_error2_pct = $&error2"
.endc
.end
