* charge_pump: cross-coupled doubler onto VPUMP with boosted output-switch gates
.subckt charge_pump PH1 PH2 PASS1 PASS2 RUN VPUMP VDD VSS

* fly capacitors
* 0.5 pF each, bottom plates driven by PH1 and PH2
xcf1 FLY1 PH1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcf2 FLY2 PH2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* charge switches
* The bodies are tied to VSS and not to VDD. A fly node drops to VPUMP - VDD on every transfer
* (close to 0 V at start-up), and a body at VDD would forward-bias that n+ junction and turn on
* the parasitic NPN towards the deep n-well.
* W 10 um refills a fly node within a few ns despite the body effect at Vsb = VDD
xmn1 VDD FLY2 FLY1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 VDD FLY1 FLY2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output switches, n-wells at VPUMP
* The gates come from their own boosted nodes and not from the opposite fly node, so a switch is
* already off before its bottom plate falls and no charge flows back out of VPUMP in the dead time.
* W 16 um keeps the fly node within 0.3 V of VPUMP while the bottom plate rises
xmp1 VPUMP GATE1 FLY1 VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 VPUMP GATE2 FLY2 VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gate boost
* each gate node swings from VPUMP down by about 0.8 VDD through 120 fF, so the switch gets
* a full gate drive while its VPUMP charge is only the small parasitic loss
xmnl1 LIFT1 PASS1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpl1 LIFT1 PASS1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnl2 LIFT2 PASS2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpl2 LIFT2 PASS2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcg1 GATE1 LIFT1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcg2 GATE2 LIFT2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* keepers restore the idle gate to VPUMP while the other one is low
xmk1 GATE1 GATE2 VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 GATE2 GATE1 VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reservoir
* 17.7 pF as fourteen 25 um plates of 1.27 pF; ten plates gave 2.1 % ripple in the whole circuit
* at tt, twelve 2.05 % at ff_hot
* The reservoir returns to VDD, not VSS, so VPUMP follows the supply ramp through it. Returned
* to VSS it could only be charged through the precharge PMOS's junction, 1 V forward at power-up.
xcres VPUMP VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=14

* precharge
* RUN low holds VPUMP at VDD through xmpre. Its gate is shifted to VPUMP, because a gate at
* VDD would leave it on once VPUMP passes VDD + |Vtp|.
xmnr RUNB RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr RUNB RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-downs four times the cross-coupled loads so the shifter flips at VDD 3.0 V
xmnh1 HOLD RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnh2 HOLDB RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmph1 HOLD HOLDB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmph2 HOLDB HOLD VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* W 20 um lets VPUMP follow a 0.5 us supply ramp once VDD is above |Vtp|
xmpre VPUMP HOLD VDD VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Both plates are low while stopped and the cross-coupled pair then holds neither fly node,
* so both are held at VDD too. A fly node left near 0 V is charged through its output switch
* on the first transfer, and that step kicks both plates.
xmf1 FLY1 HOLD VDD VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2 FLY2 HOLD VDD VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends charge_pump
