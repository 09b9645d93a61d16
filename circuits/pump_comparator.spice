* pump_comparator: VPUMP divider, StrongARM decision on both clock edges, REG_OK onto VCCD

* thick-oxide cells used only here
.subckt pump_comparator_inv IN OUT VDD VSS wn=1 wp=2
xmn OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_comparator_inv

.subckt pump_comparator_nand A B OUT VDD VSS
xmn1 OUT A MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 MID B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 OUT B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_comparator_nand

.subckt pump_comparator_nor A B OUT VDD VSS
xmn1 OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 OUT A MID VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 MID B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pump_comparator_nor

.subckt pump_comparator VPUMP VREF SAMPLE PUMP REG_OK HIGH VDD VCCD VSS

* resistor divider
* k = 6/25 from 25 equal 200 k segments, 5 MOhm and 1 uA at 5.0 V
* 0.69 um is the narrowest drawn res_xhigh_po width above the first estimate's 0.5 um (the kit
* draws 0.35, 0.69, 1.41, 2.85 and 5.73 um), and 63.4 um keeps each segment at 200 k
xrt1 VPUMP T1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt2 T1 T2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt3 T2 T3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt4 T3 T4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt5 T4 T5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt6 T5 T6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt7 T6 T7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt8 T7 T8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt9 T8 T9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt10 T9 T10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt11 T10 T11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt12 T11 T12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt13 T12 T13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt14 T13 T14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt15 T14 T15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt16 T15 T16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt17 T16 T17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt18 T17 T18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrt19 T18 DIV VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrb1 DIV B1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrb2 B1 B2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrb3 B2 B3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrb4 B3 B4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrb5 B4 B5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrb6 B5 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4

* capacitive divider
* the same 6/25 ratio from 63 fF units, so a transfer step reaches DIV at once and not
* through the 1.4 us divider time constant
xct VPUMP DIV sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=6
xcb DIV VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=19
* VREF gets the same 1.2 pF, so the 1 k reference source recovers from kickback within 1 ns
xcr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=19

* StrongARM, evaluates while SAMPLE is high
* input pair 16 x 1 um, 2.9 mV sigma for the pair from the kit's Vt mismatch, leaving room for
* the latch and the divider within 5 mV
xm1 X DIV TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 Y VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm0 TAIL SAMPLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* latch devices 4 x 1 um, their offset is divided by the input-pair gain
xm3 OUTA OUTB X VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 OUTB OUTA Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 OUTA OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 OUTB OUTA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* precharge
xm7 OUTA SAMPLE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 OUTB SAMPLE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 X SAMPLE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 Y SAMPLE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* Each StrongARM output drives one inverter and nothing else. A latch gate there would load
* the two sides according to the last decision and add hysteresis. The low threshold (about
* 1 V) keeps the common dip of both outputs in a close decision from reading as a result.
xba OUTA DONEA VDD VSS pump_comparator_inv wn=2 wp=0.5
xbb OUTB DONEB VDD VSS pump_comparator_inv wn=2 wp=0.5

* pump request, high for the rest of the evaluation after a low decision
xna DONEA HIGHB VDD VSS pump_comparator_inv
xreq DONEB HIGHB PUMPB VDD VSS pump_comparator_nand
xpump PUMPB PUMP VDD VSS pump_comparator_inv

* decision latch, HIGH when DIV is above VREF
xla DONEA HIGH OKB VDD VSS pump_comparator_nor
xlb DONEB OKB HIGH VDD VSS pump_comparator_nor

* REG_OK onto VCCD
* thick oxide because the gate swings to VDD
xmno REG_OK OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo REG_OK OKB VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_comparator
