switch_op: on resistance of one shunt_switch with its gate at the bottom of the VPUMP window
vgate gate 0 4.80
vbias bias 0 0
vdd vdd 0 {vdd}
* 10 mV across the channel through the source island's own Cs-side node
vprobe d s 0.01
xsw d s gate bias body well vdd 0 shunt_switch
xjunction body well 0 well_junction pw_area=768 pw_perim=128 dnw_area=1040 dnw_perim=144
.control
set num_threads=1
op
let ron = 0.01 / abs(i(vprobe))
let ron_check = v(xsw.g)
if ron_check > 4.75
  echo "ron_ohm = $&ron"
end
.endc
.end
