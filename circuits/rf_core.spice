* rf_core: two lumped quarter-wave pi networks meeting at ANT, each closed by a shunt switch
.subckt rf_core TX RX ANT GTX BTX GRX BRX GT0 BT0 GT1 BT1 GT2 BT2 GR0 BR0 GR1 BR1 GR2 BR2 VDD VSS
+ switch_cmagic=0 bank_cmagic=0

* transmit network
* C2 0.30 pF; with the trim bank and the off switch it makes the port-side shunt, and it
* leaves the kept trim code inside 1 to 6 at every corner with the drawn cells extracted
xc2t TX VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xtrimt TX GT0 BT0 GT1 BT1 GT2 BT2 PT0 WT0 PT1 WT1 PT2 WT2 VDD VSS trim_bank
* DC block into the drain island, 3.2 Ohm at 2.45 GHz
xcint TX DT sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xswt DT ST GTX BTX PWT DNT VDD VSS shunt_switch
* source island to AC ground, 1.1 Ohm at 2.45 GHz
xcst ST VSS sky130_fd_pr__cap_mim_m3_1 w=173.0 l=173.0
* series branch: 3.80 nH resonates Cst and Cin, so the branch is about +j50 Ohm
xlt DT MT inductor l=3.80n
xcsert MT ANT sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* 1.14 pF; the RX branch, shorted at its far end, resonates with C1r and adds little
xc1t ANT VSS sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

* receive network, the mirror of transmit
xc2r RX VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xtrimr RX GR0 BR0 GR1 BR1 GR2 BR2 PR0 WR0 PR1 WR1 PR2 WR2 VDD VSS trim_bank
xcinr RX DR sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xswr DR SR GRX BRX PWR DNR VDD VSS shunt_switch
xcsr SR VSS sky130_fd_pr__cap_mim_m3_1 w=173.0 l=173.0
xlr DR MR inductor l=3.80n
xcserr MR ANT sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1r ANT VSS sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

* antenna node
* 20 k bleed holds ANT at 0 V DC and loads 50 Ohm by 0.01 dB
xrbleed ANT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.4
* estimated wire load, ANT routing to the pad
cwant ANT VSS 60f

* well junctions of the drawn core
* Areas in um2 and perimeters in um of each drawn p-well and deep n-well, read from the layouts
* (the p-well is the deep n-well less its n-well ring). Where a block's netlist is extracted,
* switch_cmagic or bank_cmagic is Magic's own well area capacitance (F/m2), which the diodes then
* leave out.
.param sw_pw_area=517.4 sw_pw_perim=100.2 sw_dnw_area=624.9 sw_dnw_perim=108.5
.param unit_pw_area=65.5 unit_pw_perim=35.62 unit_dnw_area=106.43 unit_dnw_perim=43.86
xjt PWT DNT VSS well_junction pw_area={sw_pw_area} pw_perim={sw_pw_perim}
+ dnw_area={sw_dnw_area} dnw_perim={sw_dnw_perim} pw_magic={switch_cmagic} dnw_magic={switch_cmagic}
xjr PWR DNR VSS well_junction pw_area={sw_pw_area} pw_perim={sw_pw_perim}
+ dnw_area={sw_dnw_area} dnw_perim={sw_dnw_perim} pw_magic={switch_cmagic} dnw_magic={switch_cmagic}
* trim bits of one, two and four units
xjt0 PT0 WT0 VSS well_junction pw_area={unit_pw_area} pw_perim={unit_pw_perim}
+ dnw_area={unit_dnw_area} dnw_perim={unit_dnw_perim} pw_magic={bank_cmagic} dnw_magic={bank_cmagic}
xjt1 PT1 WT1 VSS well_junction pw_area={2*unit_pw_area} pw_perim={2*unit_pw_perim}
+ dnw_area={2*unit_dnw_area} dnw_perim={2*unit_dnw_perim} pw_magic={bank_cmagic} dnw_magic={bank_cmagic}
xjt2 PT2 WT2 VSS well_junction pw_area={4*unit_pw_area} pw_perim={4*unit_pw_perim}
+ dnw_area={4*unit_dnw_area} dnw_perim={4*unit_dnw_perim} pw_magic={bank_cmagic} dnw_magic={bank_cmagic}
xjr0 PR0 WR0 VSS well_junction pw_area={unit_pw_area} pw_perim={unit_pw_perim}
+ dnw_area={unit_dnw_area} dnw_perim={unit_dnw_perim} pw_magic={bank_cmagic} dnw_magic={bank_cmagic}
xjr1 PR1 WR1 VSS well_junction pw_area={2*unit_pw_area} pw_perim={2*unit_pw_perim}
+ dnw_area={2*unit_dnw_area} dnw_perim={2*unit_dnw_perim} pw_magic={bank_cmagic} dnw_magic={bank_cmagic}
xjr2 PR2 WR2 VSS well_junction pw_area={4*unit_pw_area} pw_perim={4*unit_pw_perim}
+ dnw_area={4*unit_dnw_area} dnw_perim={4*unit_dnw_perim} pw_magic={bank_cmagic} dnw_magic={bank_cmagic}
.ends rf_core
