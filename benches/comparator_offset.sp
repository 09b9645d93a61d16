comparator_offset: input offset of pump_comparator, VPUMP ramped slowly through its trip point

* The figure is referred to DIV, 6/25 of VPUMP, so it holds the divider's mismatch as well as
* the StrongARM's. VPUMP sweeps 40 mV either side of the nominal trip at DIV in 16 us, 0.25 mV
* a decision.
.param ratio={6/25} span=0.04 ramp_start=1u ramp_stop=17u
.param vpump_trip={1.2/ratio}

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vref vref_source 0 1.2
rref vref_source vref 1k
vpump vpump 0 pwl(0 {vpump_trip - span/ratio} {ramp_start} {vpump_trip - span/ratio}
+ {ramp_stop} {vpump_trip + span/ratio})

* sample pulses as the clock driver makes them, 8 ns of evaluation after each 10 MHz clock edge
vsample sample_source 0 pulse(0 {vdd} 0.52u 1n 1n 8n 50n)
rsample sample_source sample 100

xcmp vpump vref sample pump reg_ok high vdd vccd 0 pump_comparator
creg reg_ok 0 5f
chigh high 0 5f

.control
set num_threads=1
save v(vpump) v(high) v(vdd)
tran 0.5n 17u 0 2n

* The trip lies between the last low decision and the first high one, half a clock period
* before HIGH rises.
let supply = -1
meas tran supply find v(vdd) at=1u
let half_level = supply / 2
let trip_time = -1
meas tran trip_time when v(high)=$&half_level rise=1 td=1u
if trip_time > 0
  let decision_time = trip_time - 25n
  let vpump_at_trip = -1
  meas tran vpump_at_trip find v(vpump) at=$&decision_time
  let offset_mv = (vpump_at_trip * 6 / 25 - 1.2) * 1000
  echo vpump_trip_v = $&vpump_at_trip
  echo offset_mv = $&offset_mv
end
.endc
.end
