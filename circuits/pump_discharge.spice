* pump_discharge: VPUMP discharge into VSS on high decisions, armed by the loop's first pump request

* thick-oxide logic cells used only here
.subckt pump_discharge_inv IN OUT VDD VSS
xmn OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_discharge_inv

.subckt pump_discharge_nand A B OUT VDD VSS
xmn1 OUT A MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 MID B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 OUT B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_discharge_nand

.subckt pump_discharge_nor A B OUT VDD VSS
xmn1 OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 OUT A MID VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 MID B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the floating stack node is held against edge kicks above VDD, as in the clock driver
xcmid MID VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends pump_discharge_nor

.subckt pump_discharge HIGH PUMP RUN VPUMP VDD VSS

* arm latch
* Set by the first pump request after RUN, that is by the first decision that found VPUMP below
* its target, and cleared while RUN is low. With VREF missing no decision is ever low, so the
* path stays shut and a HIGH that the comparator reads against 0 V never drains VPUMP.
xrun RUN RUNB VDD VSS pump_discharge_inv
xarm1 PUMP ARM ARMB VDD VSS pump_discharge_nor
xarm2 ARMB RUNB ARM VDD VSS pump_discharge_nor

* enable, on while the comparator holds a high decision and the latch is armed
xopen HIGH ARM OPENB VDD VSS pump_discharge_nand
xdrv OPENB OPEN VDD VSS pump_discharge_inv

* discharge path
* 1.4 MOhm (seven of the divider's 200 k segments in one strip) takes 3.6 uA at 5.0 V, 0.18 pC
* in a 50 ns decision, 8 mV on VPUMP's 21 pF: enough to take a 0.3 V VDD step's 0.25 V back
* within the step at every corner, where the divider's 1 uA alone left VPUMP up to 5.33 V.
* The path returns to VSS and not to VDD, so its switch needs no VDD-to-VPUMP shifter: the
* shifter of the VDD-returned paths undershot VSS and conducted through both halves (design
* notes, Supply steps).
xrd VPUMP TAP VSS sky130_fd_pr__res_xhigh_po w=0.69 l=443.8
* W 1 um: the resistor sets the current, the switch only has to stand off VPUMP
xmd TAP OPEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_discharge
