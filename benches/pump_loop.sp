pump_loop: charge pump, clock driver and comparator regulating VPUMP
.param vdd_level={vdd} vccd_level={vccd}

* supplies, ramped from zero
* Once regulating, VDD steps 0.3 V away in 1 us and back, inside 3.0 to 3.6 V: up first from
* 3.3 V and below, down first from 3.6 V.
.param vdd_step={vdd_level < 3.4 ? 0.3 : -0.3}
vdd VDD_SOURCE 0 pwl(0 0 0.5u {vdd_level} 7u {vdd_level} 8u {vdd_level + vdd_step}
+ 9u {vdd_level + vdd_step} 10u {vdd_level})
rdd VDD_SOURCE VDD 1
vccd VCCD_SOURCE 0 pwl(0 0 0.5u {vccd_level})
rccd VCCD_SOURCE VCCD 1

* stimuli
* CLK starts once VDD is up. Its edges sit 20 ns away from the RUN edge and from the ends of
* the counting windows, so no decision lands on a window boundary.
vclk CLK_SOURCE 0 pulse(0 {vdd_level} 0.62u 1n 1n 49n 100n)
rclk CLK_SOURCE CLK 100
vrun RUN_SOURCE 0 pwl(0 0 1.0u 0 1.001u {vdd_level})
rrun RUN_SOURCE RUN 1k
vref VREF_SOURCE 0 pwl(0 0 0.5u {vref})
rref VREF_SOURCE VREF 1k

* blocks
xdriver CLK RUN PUMP SAMPLE PH1 PH2 PASS1 PASS2 VDD 0 clock_driver
xpump PH1 PH2 PASS1 PASS2 RUN VPUMP VDD 0 charge_pump
xcomp VPUMP VREF SAMPLE PUMP REG_OK HIGH VDD VCCD 0 pump_comparator
xdis HIGH PUMP RUN VPUMP VDD 0 pump_discharge

* loads
* the gate drivers, switch gates and trim bits at tt's kept codes in transmit, 3.27 pF to VSS and
* 0.01 pF to VDD (vpump_load bench), and the 0.2 pF of VPUMP wiring
cgates VPUMP 0 3.5p
* estimated input of tr_control
creg REG_OK 0 5f

.control
set num_threads=1
save v(VPUMP) v(VDD) i(vdd) v(PUMP) v(PH1) v(PH2) v(REG_OK) v(xcomp.div)
+ v(xpump.fly1) v(xpump.fly2) v(xpump.gate1) v(xpump.gate2) v(xpump.lift1) v(xpump.lift2)
+ v(xpump.hold) v(xpump.holdb) v(xpump.runb) v(RUN)
+ v(xdriver.dl1) v(xdriver.dl2) v(xdriver.dl3) v(xdriver.clkd)
+ v(xdriver.d11) v(xdriver.d12) v(xdriver.d21) v(xdriver.d22)
+ v(HIGH) v(xdis.tap) v(xdis.open) v(xdis.arm)
* Every supply starts at 0 V, so every node does too: uic starts there instead of solving for an
* operating point, where the kit's res_xhigh_po voltage coefficient admits a false solution. Gear
* integration, because a trapezoidal step at a close decision let a divider segment's inner node
* converge to -40 V at fs, 3.6 V, -40 C (design notes, False operating point in the comparator's
* divider).
option method=gear
tran 0.2n 11u 0 0.5n uic

let run_time = 1.0u
let final_start = 5.5u
let final_stop = 7u
let step_start = 7u
let step_stop = 11u
let vdd_final = 0
meas tran vdd_final avg v(VDD) from=$&final_start to=$&final_stop
let half = vdd_final / 2

* final level and ripple
let vpump_final = -1
meas tran vpump_final avg v(VPUMP) from=$&final_start to=$&final_stop
let vpump_pp = -1
meas tran vpump_pp pp v(VPUMP) from=$&final_start to=$&final_stop
if vpump_final > 0
  echo vpump_v = $&vpump_final
  if vpump_pp >= 0
    let ripple = 100 * vpump_pp / vpump_final
    echo ripple_pct = $&ripple
  end
end

* regulation window, lowest and highest VPUMP once regulating
let vpump_low = -1
meas tran vpump_low min v(VPUMP) from=$&final_start to=$&final_stop
let vpump_high = -1
meas tran vpump_high max v(VPUMP) from=$&final_start to=$&final_stop
if vpump_low > 0
  if vpump_high > 0
    echo vpump_low_v = $&vpump_low
    echo vpump_high_v = $&vpump_high
  end
end

* VPUMP through both supply steps
let step_low = -1
meas tran step_low min v(VPUMP) from=$&step_start to=$&step_stop
let step_high = -1
meas tran step_high max v(VPUMP) from=$&step_start to=$&step_stop
if step_low > 0
  if step_high > 0
    echo step_low_v = $&step_low
    echo step_high_v = $&step_high
  end
end

* VPUMP against VDD from RUN to the step, 60 of the 64 cycles that tr_control lets a pump run
* without regulating; with VREF missing nothing pumps and only the loads pull VPUMP down
let over_vdd = v(VPUMP) - v(VDD)
let headroom = -10
meas tran headroom min over_vdd from=$&run_time to=$&final_stop
if headroom > -10
  echo vpump_over_vdd_v = $&headroom
end

* settling from RUN into a 2 % band
if vpump_final > 0
  let band_low = 0.98 * vpump_final
  let band_high = 1.02 * vpump_final
  let enter_time = -1
  meas tran enter_time when v(VPUMP)=$&band_low cross=last to=$&final_stop
  let exit_time = -1
  meas tran exit_time when v(VPUMP)=$&band_high cross=last to=$&final_stop
  let settle_time = enter_time
  if exit_time > settle_time
    let settle_time = exit_time
  end
  if enter_time > 0
    let settle_us = (settle_time - run_time) * 1e6
    echo settle_us = $&settle_us
  end
end

* supply current in regulation
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=$&final_start to=$&final_stop
if idd_avg < 1
  let idd_ua = -idd_avg * 1e6
  echo idd_ua = $&idd_ua
end

* largest terminal pair over the pump devices
let pair = abs(v(VPUMP))
let pair = max(pair, abs(v(xpump.fly1)))
let pair = max(pair, abs(v(xpump.fly2)))
let pair = max(pair, abs(v(xpump.gate1)))
let pair = max(pair, abs(v(xpump.gate2)))
let pair = max(pair, abs(v(xpump.hold)))
let pair = max(pair, abs(v(xpump.holdb)))
let pair = max(pair, abs(v(xpump.fly1) - v(xpump.fly2)))
let pair = max(pair, abs(v(xpump.fly1) - v(VDD)))
let pair = max(pair, abs(v(xpump.fly2) - v(VDD)))
let pair = max(pair, abs(v(xpump.fly1) - v(PH1)))
let pair = max(pair, abs(v(xpump.fly2) - v(PH2)))
let pair = max(pair, abs(v(xpump.fly1) - v(VPUMP)))
let pair = max(pair, abs(v(xpump.fly2) - v(VPUMP)))
let pair = max(pair, abs(v(xpump.fly1) - v(xpump.gate1)))
let pair = max(pair, abs(v(xpump.fly2) - v(xpump.gate2)))
let pair = max(pair, abs(v(VPUMP) - v(xpump.gate1)))
let pair = max(pair, abs(v(VPUMP) - v(xpump.gate2)))
let pair = max(pair, abs(v(xpump.gate1) - v(xpump.gate2)))
let pair = max(pair, abs(v(xpump.gate1) - v(xpump.lift1)))
let pair = max(pair, abs(v(xpump.gate2) - v(xpump.lift2)))
let pair = max(pair, abs(v(VPUMP) - v(VDD)))
let pair = max(pair, abs(v(VPUMP) - v(xpump.hold)))
let pair = max(pair, abs(v(VPUMP) - v(xpump.holdb)))
let pair = max(pair, abs(v(VDD) - v(xpump.hold)))
let pair = max(pair, abs(v(xpump.hold) - v(xpump.holdb)))
let pair = max(pair, abs(v(xpump.hold) - v(xpump.runb)))
let pair = max(pair, abs(v(xpump.holdb) - v(RUN)))
let pair = max(pair, abs(v(VPUMP) - v(xdis.tap)))
let pair = max(pair, abs(v(xdis.tap) - v(xdis.open)))
let vmax = -1
meas tran vmax max pair
if vmax > 0
  echo vmax_v = $&vmax
end

* forward bias of well and body junctions
* p+ nodes in the VPUMP n-well against VPUMP, n+ nodes on the VSS p-well against VSS,
* and the plate drivers against their own rails
let forward = v(xpump.fly1) - v(VPUMP)
let forward = max(forward, v(xpump.fly2) - v(VPUMP))
let forward = max(forward, v(xpump.gate1) - v(VPUMP))
let forward = max(forward, v(xpump.gate2) - v(VPUMP))
let forward = max(forward, v(xpump.hold) - v(VPUMP))
let forward = max(forward, v(xpump.holdb) - v(VPUMP))
let forward = max(forward, v(VDD) - v(VPUMP))
let forward = max(forward, v(xdis.tap) - v(VPUMP))
let forward = max(forward, -v(xdis.tap))
let forward = max(forward, -v(xpump.fly1))
let forward = max(forward, -v(xpump.fly2))
let forward = max(forward, -v(xpump.hold))
let forward = max(forward, -v(xpump.holdb))
let forward = max(forward, -v(xpump.lift1))
let forward = max(forward, -v(xpump.lift2))
let forward = max(forward, v(xpump.lift1) - v(VDD))
let forward = max(forward, v(xpump.lift2) - v(VDD))
let forward = max(forward, -v(PH1))
let forward = max(forward, -v(PH2))
let forward = max(forward, v(PH1) - v(VDD))
let forward = max(forward, v(PH2) - v(VDD))
let forward = max(forward, v(xdriver.dl1) - v(VDD))
let forward = max(forward, -v(xdriver.dl1))
let forward = max(forward, v(xdriver.dl2) - v(VDD))
let forward = max(forward, -v(xdriver.dl2))
let forward = max(forward, v(xdriver.dl3) - v(VDD))
let forward = max(forward, -v(xdriver.dl3))
let forward = max(forward, v(xdriver.clkd) - v(VDD))
let forward = max(forward, -v(xdriver.clkd))
let forward = max(forward, v(xdriver.d11) - v(VDD))
let forward = max(forward, -v(xdriver.d11))
let forward = max(forward, v(xdriver.d12) - v(VDD))
let forward = max(forward, -v(xdriver.d12))
let forward = max(forward, v(xdriver.d21) - v(VDD))
let forward = max(forward, -v(xdriver.d21))
let forward = max(forward, v(xdriver.d22) - v(VDD))
let forward = max(forward, -v(xdriver.d22))
* The supply ramp is reported on its own line. Below |Vtp| no device can carry VPUMP
* along with VDD, so the precharge junction takes the reservoir current there.
let well_forward = -10
meas tran well_forward max forward from=$&run_time to=$&step_stop
if well_forward > -10
  echo well_forward_v = $&well_forward
end
let well_forward_ramp = -10
meas tran well_forward_ramp max forward from=0 to=$&run_time
if well_forward_ramp > -10
  echo well_forward_ramp_v = $&well_forward_ramp
end

* one transfer for every low decision
* A transfer belongs to the decision whose PUMP pulse rose less than 20 ns before it. The counts
* are means over the record times its length, so they are compared with a half-count margin.
* Decisions are counted up to 6.95 us and transfers up to 6.965 us, both clear of the
* clock edge at 6.97 us.
let samples = length(time)
let later = time[1,samples-1]
let pump_high = v(PUMP) gt half
let ph1_high = v(PH1) gt half
let ph2_high = v(PH2) gt half
let pump_rise = (pump_high[1,samples-1] - pump_high[0,samples-2]) gt 0.5
let ph1_rise = (ph1_high[1,samples-1] - ph1_high[0,samples-2]) gt 0.5
let ph2_rise = (ph2_high[1,samples-1] - ph2_high[0,samples-2]) gt 0.5
let transfer_rise = ph1_rise + ph2_rise
let decision_window = (later gt run_time) and (later lt 6.95u)
let transfer_window = (later gt run_time) and (later lt 6.965u)
let low_decisions = mean(pump_rise * decision_window) * length(later)
let transfers = mean(transfer_rise * transfer_window) * length(later)
let matched = 0
let not_one = 0
let counted = 0
let going = 1
let k = 1
while k < 400
  if going > 0
    let decision_time = -1
    meas tran decision_time when v(PUMP)=$&half rise=$&k td=$&run_time
    let going = 0
    if decision_time > 0
      if decision_time < 6.95u
        let going = 1
      end
    end
  end
  if going > 0
    let window_stop = decision_time + 20n
    let in_window = (later gt decision_time) and (later lt window_stop)
    let count = mean(transfer_rise * in_window) * length(later)
    let matched = matched + count
    let counted = counted + 1
    if abs(count - 1) > 0.5
      let not_one = not_one + 1
    end
  end
  let k = k + 1
end
let unasked = transfers - matched
echo low_decisions = $&low_decisions
echo transfers = $&transfers
if abs(counted - low_decisions) < 0.5
  echo decisions_without_one_transfer = $&not_one
  echo transfers_not_asked = $&unasked
  if low_decisions > 0
    let transfers_per_low = transfers / low_decisions
    echo transfers_per_low = $&transfers_per_low
  end
end

* dead time between the plates, over the first transfers
* PH1 falls before the k-th PH2 rise, PH2 falls before the next PH1 rise
let dead_min = 1
let dead_sum = 0
let dead_count = 0
let going = 1
let k = 1
while k < 40
  if going > 0
    let fall_time = -1
    let rise_time = -1
    meas tran fall_time when v(PH1)=$&half fall=$&k
    meas tran rise_time when v(PH2)=$&half rise=$&k
    let going = 0
    if fall_time > 0
      if rise_time > fall_time
        let going = 1
      end
    end
  end
  if going > 0
    let dead = rise_time - fall_time
    let dead_sum = dead_sum + dead
    let dead_count = dead_count + 1
    if dead < dead_min
      let dead_min = dead
    end
    let fall_time = -1
    let rise_time = -1
    let next = k + 1
    meas tran fall_time when v(PH2)=$&half fall=$&k
    meas tran rise_time when v(PH1)=$&half rise=$&next
    let going = 0
    if fall_time > 0
      if rise_time > fall_time
        let going = 1
      end
    end
  end
  if going > 0
    let dead = rise_time - fall_time
    let dead_sum = dead_sum + dead
    let dead_count = dead_count + 1
    if dead < dead_min
      let dead_min = dead
    end
  end
  let k = k + 1
end
if dead_count > 0
  let dead_min_ns = dead_min * 1e9
  let dead_mean_ns = dead_sum / dead_count * 1e9
  echo dead_time_min_ns = $&dead_min_ns
  echo dead_time_mean_ns = $&dead_mean_ns
end
.endc
.end
