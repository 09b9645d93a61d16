* pump_bleed: VPUMP discharge into VDD while the comparator holds a high decision
.subckt pump_bleed HIGH VPUMP VDD VSS

* input inverter at VDD
xmn1 HIGHB HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 HIGHB HIGH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDD to VPUMP shifter, OPEN low while HIGH is set
* pull-downs four times the cross-coupled loads, as in the gate drivers
xmn2 OPEN HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 SHUT HIGHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 OPEN SHUT VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp3 SHUT OPEN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 18 fF on each output: a falling HIGH kicked OPEN 0.3 V below VSS through the pull-down's
* gate-drain overlap, 5.55 V from VPUMP in the whole circuit at ss_cold
xcopen OPEN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcshut SHUT VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* discharge path
* 600 k (three of the divider's 200 k segments) takes 2.8 uA at VPUMP - VDD = 1.7 V, 0.14 pC
* a decision, 6 mV of droop on VPUMP's 22 pF. 400 k held the steps with more margin but took
* 4 mV more off the window's low end and added 4 uA of supply current.
xmb TAP OPEN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb TAP VDD VSS sky130_fd_pr__res_xhigh_po w=0.69 l=190.2
.ends pump_bleed
