* shunt_switch: 640 um thick-oxide shunt NMOS in deep n-well with floating gate, body and well
.subckt shunt_switch D S GATE BIAS BODY WELL VDD VSS

* switch device
* 64 fingers of 10 um, L 0.5 um minimum for 5 V: 2.8 Ohm on at tt with a 5 V gate. 600 um meets
* 25 dB of isolation at ss_hot by 0.07 dB; 640 um keeps 0.5 dB for the estimated shunt-path loads.
xm D G S BODY sky130_fd_pr__nfet_g5v0d10v5 w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14

* gate, body and well feeds
* 40 k keeps the gate and body time constants far above 1/2.45 GHz, so both follow the swing
xrg GATE G VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12.7
xrb BODY VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12.7
xrw VDD WELL VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12.7

* drain and source islands
* R_D 4 k into the 20 pF of Cin and Cser: 5 tau in 0.55 us at ss_cold, inside the 10-cycle READY
* wait, for 0.05 dB of loss. R_S 1 k costs nothing because Cs holds the source at AC ground.
* res_high_po is linear, where a short res_xhigh_po collapses above about 15 V and gave false operating points
xrd BIAS D VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
xrs BIAS S VSS sky130_fd_pr__res_high_po w=0.69 l=1.01

* bootstrap
* 96 fF from drain lifts the gate with the drain swing of the off switch
xcdg D G sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
* 104 fF from drain to body; the p-well junction and the deep n-well otherwise hold the body
* to 0.38 of the drain swing, and the off switch's drain-body pair passes 5.5 V at ff_hot
xcdb D BODY sky130_fd_pr__cap_mim_m3_1 w=6.84 l=6.84

* The p-well and deep n-well junctions sit one level up, in rf_core, sized from the drawn wells.
.ends shunt_switch
