* clock_driver: sample pulses, one pump edge per low decision, non-overlapping fly-plate phases

* thick-oxide logic cells used only here
.subckt clock_driver_inv IN OUT VDD VSS wn=1 wp=2 l=0.5
xmn OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_driver_inv

.subckt clock_driver_nand A B OUT VDD VSS
xmn1 OUT A MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 MID B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 OUT B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clock_driver_nand

.subckt clock_driver_nor A B OUT VDD VSS
xmn1 OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 OUT A MID VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 MID B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* With B high the stack node floats, and an edge on A kicked it 0.44 V above VDD through xmp1's
* gate capacitance. 20 fF to VDD holds it.
xcmid MID VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends clock_driver_nor

* transmission gate, on when G is high
.subckt clock_driver_pass A B G GB VDD VSS
xmn A G B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp A GB B VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_driver_pass

* rising-edge flip-flop, Q low while R is high
.subckt clock_driver_flop D CK R RB Q QB VDD VSS
xck CK CKB VDD VSS clock_driver_inv
xcki CKB CKI VDD VSS clock_driver_inv
xtm D M CKB CKI VDD VSS clock_driver_pass
xgm M RB MB VDD VSS clock_driver_nand
xim MB MF VDD VSS clock_driver_inv wn=0.5 wp=0.5 l=1
xfm MF M CKI CKB VDD VSS clock_driver_pass
xts MB S CKI CKB VDD VSS clock_driver_pass
xgs S R Q VDD VSS clock_driver_nor
xis Q QB VDD VSS clock_driver_inv
xiq Q SF VDD VSS clock_driver_inv wn=0.5 wp=0.5 l=1
xfs SF S CKB CKI VDD VSS clock_driver_pass
.ends clock_driver_flop

.subckt clock_driver CLK RUN PUMP SAMPLE PH1 PH2 PASS1 PASS2 VDD VSS
+ ldelay=1.5 wdelay=5 lphase=1 wphase=4

* clock input
xclk1 CLK CLKB VDD VSS clock_driver_inv
xclk2 CLKB CLKI VDD VSS clock_driver_inv

* sample pulse on both clock edges
* four slow stages give about 8 ns of evaluation after every edge
* Each stage is a short inverter loaded by a MIM plate. Long-channel stages did the same with
* their own gate capacitance, but their gate-drain capacitance kicked every output 0.75 V above
* VDD (and below VSS) on each clock edge, forward-biasing the drain junctions.
xdl1 CLKI DL1 VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={ldelay}
xdl2 DL1 DL2 VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={ldelay}
xdl3 DL2 DL3 VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={ldelay}
xdl4 DL3 CLKD VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={ldelay}
xcdl1 DL1 VSS sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
xcdl2 DL2 VSS sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
xcdl3 DL3 VSS sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
xcdl4 CLKD VSS sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
xx1 CLKI CLKD X1 VDD VSS clock_driver_nand
xx2 CLKI X1 X2 VDD VSS clock_driver_nand
xx3 CLKD X1 X3 VDD VSS clock_driver_nand
xx4 X2 X3 EDGE VDD VSS clock_driver_nand
xsb1 EDGE EDGEB VDD VSS clock_driver_inv
* drives the comparator tail and its four precharge devices
xsb2 EDGEB SAMPLE VDD VSS clock_driver_inv wn=2 wp=4

* run control
xrun1 RUN STOP VDD VSS clock_driver_inv
xrun2 STOP GO VDD VSS clock_driver_inv

* toggle stage
* every PUMP pulse toggles PHASE. STARTED stays low until the first one, so both plates
* stay low after RUN and the first transfer is the one asked for.
xtog PHASEB PUMP STOP GO PHASE PHASEB VDD VSS clock_driver_flop
xsta VDD PUMP STOP GO STARTED STARTEDB VDD VSS clock_driver_flop
xreq1 PHASE STARTED REQ1B VDD VSS clock_driver_nand
xreq2 PHASEB STARTED REQ2B VDD VSS clock_driver_nand

* non-overlap generator
* Each side waits until the other plate driver has switched off. The feedback is taken from
* the driver input and not from the plate, because a fly node that is being refilled lifts
* its low plate by almost 1 V through the weak last stage.
xno1 REQ1B SENSE2 N1 VDD VSS clock_driver_nor
xno2 REQ2B SENSE1 N2 VDD VSS clock_driver_nor
xse1 PH1B SENSE1 VDD VSS clock_driver_inv
xse2 PH2B SENSE2 VDD VSS clock_driver_inv

* output-switch enables
* An enable falls with its N, so a switch opens before its plate falls. It rises only once the
* plate's first delay stage has switched (EN1, EN2 from D11, D21), so a switch closes as its
* plate starts to rise: closed with N, 5 ns early, it drew about 1 pC back out of VPUMP into a
* fly node still at VDD, a 50 mV dip before every transfer. Taken one stage later (from D12) the
* switch closed so late that a fly node rose 0.29 V over VPUMP at ff_hot; the inverter's strong
* N (2 um against 1 um P) sets the point between the two.
xpe1 D11 EN1 VDD VSS clock_driver_inv wn=2 wp=1
xpa1 N1 EN1 PASS1B VDD VSS clock_driver_nand
xpa2 PASS1B PASS1 VDD VSS clock_driver_inv
xpe2 D21 EN2 VDD VSS clock_driver_inv wn=2 wp=1
xpa3 N2 EN2 PASS2B VDD VSS clock_driver_nand
xpa4 PASS2B PASS2 VDD VSS clock_driver_inv

* phase buffers
* the same plate-loaded stages set the dead time
xd11 N1 D11 VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={lphase}
xd12 D11 D12 VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={lphase}
xb11 D12 PH1B VDD VSS clock_driver_inv
xd21 N2 D21 VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={lphase}
xd22 D21 D22 VDD VSS clock_driver_inv wn=0.5 wp=1.5 l={lphase}
xb21 D22 PH2B VDD VSS clock_driver_inv
xcd11 D11 VSS sky130_fd_pr__cap_mim_m3_1 w={wphase} l={wphase}
xcd12 D12 VSS sky130_fd_pr__cap_mim_m3_1 w={wphase} l={wphase}
xcd21 D21 VSS sky130_fd_pr__cap_mim_m3_1 w={wphase} l={wphase}
xcd22 D22 VSS sky130_fd_pr__cap_mim_m3_1 w={wphase} l={wphase}
* The last stage pulls up weakly, so the rising plate takes about 5 ns. That limits the
* transfer current and keeps the fly node within 0.3 V of VPUMP. Its strong pull-down holds
* the low plate when the output switch opens early and lifts the fly node to VPUMP.
xb12 PH1B PH1 VDD VSS clock_driver_inv wn=4 wp=2.4
xb22 PH2B PH2 VDD VSS clock_driver_inv wn=4 wp=2.4
.ends clock_driver
