* trim_bank: 3-bit binary switched-capacitor bank built from one unit cell
.subckt trim_bank NODE GATE0 BIAS0 GATE1 BIAS1 GATE2 BIAS2
+ BODY0 WELL0 BODY1 WELL1 BODY2 WELL2 VDD VSS

* bit 0: one unit
xu0 NODE GATE0 BIAS0 BODY0 WELL0 VDD VSS trim_unit

* bit 1: two units
xu1a NODE GATE1 BIAS1 BODY1 WELL1 VDD VSS trim_unit
xu1b NODE GATE1 BIAS1 BODY1 WELL1 VDD VSS trim_unit

* bit 2: four units
xu2a NODE GATE2 BIAS2 BODY2 WELL2 VDD VSS trim_unit
xu2b NODE GATE2 BIAS2 BODY2 WELL2 VDD VSS trim_unit
xu2c NODE GATE2 BIAS2 BODY2 WELL2 VDD VSS trim_unit
xu2d NODE GATE2 BIAS2 BODY2 WELL2 VDD VSS trim_unit
.ends trim_bank

* one unit: a small copy of shunt_switch between two equal MIM plates
.subckt trim_unit N GATE BIAS BODY WELL VDD VSS

* equal C_a and C_b halve the swing on the device and keep the pin node free of DC
xca N D sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xcb S VSS sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4

* 4 fingers of 10 um as in shunt_switch; Q near 25 with a 5 V gate
xm D G S BODY sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* body bootstrap
* 0.15 pF from drain to body; the p-well junction otherwise holds an on unit's body back while the
* gate follows the channel, and gate to body passes 5.5 V at VPUMP 5.25 V and 18 dBm
xcdb D BODY sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

* gate and body follow the swing through 40 k, so an off unit sees about half of it
xrg GATE G VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12.7
xrb BODY VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12.7
xrw VDD WELL VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12.7

* drain and source at VDD when off, at 0 V when on; 10 k into under 0.5 pF settles in 25 ns
xrd BIAS D VSS sky130_fd_pr__res_high_po w=0.69 l=20.1
xrs BIAS S VSS sky130_fd_pr__res_high_po w=0.69 l=20.1
.ends trim_unit
