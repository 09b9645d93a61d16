* gate_driver: VDD-to-VPUMP gate drive and VDD drain/source bias for one shunt device
.subckt gate_driver ON GATE BIAS VPUMP VDD VSS

* input inverter at VDD
xmn1 ONB ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 ONB ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDD to VPUMP shifter
* pull-downs four times the cross-coupled loads so it flips at VDD 3.0 V against VPUMP 5.15 V
xmn2 XB ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 X ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 XB X VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp3 X XB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VPUMP output inverter, about 1 k into the 40 k gate resistor
xmn4 GATE XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 GATE XB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 pF holds the output at RF; a four-unit trim bit feeds its gates' swing back through 10 k
* and lifted the output NMOS's drain 0.28 V above VPUMP at 18 dBm. It returns to VPUMP, not VSS,
* so that it adds no load while VPUMP follows the supply ramp.
xcout GATE VPUMP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* drain and source bias, VDD when off
* A make moves both islands, 90 pF, through R_D || R_S. At w = 4 um the inverter saturated at
* about 0.6 mA and set the mode-change time instead of the resistors, so it is four times wider.
xmn5 BIAS ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp5 BIAS ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends gate_driver
