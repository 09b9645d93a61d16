* rf_core: two lumped quarter-wave pi networks meeting at ANT, each closed by a shunt switch
.subckt rf_core TX RX ANT GTX BTX GRX BRX GT0 BT0 GT1 BT1 GT2 BT2 GR0 BR0 GR1 BR1 GR2 BR2 VDD VSS
+ pw_magic=0 dnw_magic=0

* transmit network
* C2 0.42 pF; with the trim bank and the off switch it makes the port-side shunt
xc2t TX VSS sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xtrimt TX GT0 BT0 GT1 BT1 GT2 BT2 PT0 WT0 PT1 WT1 PT2 WT2 VDD VSS trim_bank
* DC block into the drain island, 3.2 Ohm at 2.45 GHz
xcint TX DT sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xswt DT ST GTX BTX PWT DNT VDD VSS shunt_switch
* source island to AC ground, 1.1 Ohm at 2.45 GHz
xcst ST VSS sky130_fd_pr__cap_mim_m3_1 w=173.0 l=173.0
* series branch: 3.80 nH resonates Cst and Cin, so the branch is about +j50 Ohm
xlt DT MT inductor l=3.80n
xcsert MT ANT sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* estimated wire load, drain island
cwdt DT VSS 30f
* 1.14 pF; the RX branch, shorted at its far end, resonates with C1r and adds little
xc1t ANT VSS sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

* receive network, the mirror of transmit
xc2r RX VSS sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xtrimr RX GR0 BR0 GR1 BR1 GR2 BR2 PR0 WR0 PR1 WR1 PR2 WR2 VDD VSS trim_bank
xcinr RX DR sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xswr DR SR GRX BRX PWR DNR VDD VSS shunt_switch
xcsr SR VSS sky130_fd_pr__cap_mim_m3_1 w=173.0 l=173.0
xlr DR MR inductor l=3.80n
xcserr MR ANT sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* estimated wire load, drain island
cwdr DR VSS 30f
xc1r ANT VSS sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

* antenna node
* 20 k bleed holds ANT at 0 V DC and loads 50 Ohm by 0.01 dB
xrbleed ANT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.4
* estimated wire load, ANT routing to the pad
cwant ANT VSS 60f

* well junctions of the drawn core
* Areas in um2 and perimeters in um of each p-well and deep n-well. On an extracted netlist
* pw_magic and dnw_magic carry Magic's own area capacitance, which the diodes then leave out.
.param sw_pw_area=768 sw_pw_perim=128 sw_dnw_area=1040 sw_dnw_perim=144
.param unit_pw_area=112 unit_pw_perim=44 unit_dnw_area=216 unit_dnw_perim=60
xjt PWT DNT VSS well_junction pw_area={sw_pw_area} pw_perim={sw_pw_perim}
+ dnw_area={sw_dnw_area} dnw_perim={sw_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xjr PWR DNR VSS well_junction pw_area={sw_pw_area} pw_perim={sw_pw_perim}
+ dnw_area={sw_dnw_area} dnw_perim={sw_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
* trim bits of one, two and four units
xjt0 PT0 WT0 VSS well_junction pw_area={unit_pw_area} pw_perim={unit_pw_perim}
+ dnw_area={unit_dnw_area} dnw_perim={unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xjt1 PT1 WT1 VSS well_junction pw_area={2*unit_pw_area} pw_perim={2*unit_pw_perim}
+ dnw_area={2*unit_dnw_area} dnw_perim={2*unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xjt2 PT2 WT2 VSS well_junction pw_area={4*unit_pw_area} pw_perim={4*unit_pw_perim}
+ dnw_area={4*unit_dnw_area} dnw_perim={4*unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xjr0 PR0 WR0 VSS well_junction pw_area={unit_pw_area} pw_perim={unit_pw_perim}
+ dnw_area={unit_dnw_area} dnw_perim={unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xjr1 PR1 WR1 VSS well_junction pw_area={2*unit_pw_area} pw_perim={2*unit_pw_perim}
+ dnw_area={2*unit_dnw_area} dnw_perim={2*unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
xjr2 PR2 WR2 VSS well_junction pw_area={4*unit_pw_area} pw_perim={4*unit_pw_perim}
+ dnw_area={4*unit_dnw_area} dnw_perim={4*unit_dnw_perim} pw_magic={pw_magic} dnw_magic={dnw_magic}
.ends rf_core
