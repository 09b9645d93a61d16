* rf_core: two lumped quarter-wave pi networks meeting at ANT, each closed by a shunt switch
.subckt rf_core TX RX ANT GTX BTX GRX BRX GT0 BT0 GT1 BT1 GT2 BT2 GR0 BR0 GR1 BR1 GR2 BR2 VDD VSS
+ switch_cmagic=0 bank_cmagic=0 r_drain=0.13 r_source=0.13 l_shunt=0.05n

* transmit network
* The trim bank, the off switch and Cin's bottom plate are the whole port-side shunt. A fixed C2
* beside them would push the kept code at ss_cold past 6.
xtrimt TX GT0 BT0 GT1 BT1 GT2 BT2 PT0 WT0 PT1 WT1 PT2 WT2 VDD VSS trim_bank
* DC block into the drain island, 6.5 Ohm at 2.45 GHz
xcint TX DT sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xswt DTS STS GTX BTX PWT DNT VDD VSS shunt_switch
rdt DT DTS {r_drain}
rst STS STL {r_source}
lst STL ST {l_shunt}
cbint DT VSS 74f
* source island to AC ground, 1.1 Ohm at 2.45 GHz
xcst ST VSS sky130_fd_pr__cap_mim_m3_1 w=173.0 l=173.0
* series arm: 4.0 nH (61.6 Ohm) less Cin's and Cser's 6.5 Ohm each, about +j49 Ohm
xlt DT MT inductor l=4.0n
xcsert MT ANT sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* 0.94 pF; the RX branch, shorted at its far end, resonates with C1r and adds little. With Cser's
* plates on ANT this is below the lossless 1.30 pF, where the loss is least.
xc1t ANT VSS sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* receive network, the mirror of transmit
xtrimr RX GR0 BR0 GR1 BR1 GR2 BR2 PR0 WR0 PR1 WR1 PR2 WR2 VDD VSS trim_bank
xcinr RX DR sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xswr DRS SRS GRX BRX PWR DNR VDD VSS shunt_switch
rdr DR DRS {r_drain}
rsr SRS SRL {r_source}
lsr SRL SR {l_shunt}
cbinr DR VSS 74f
xcsr SR VSS sky130_fd_pr__cap_mim_m3_1 w=173.0 l=173.0
xlr DR MR inductor l=4.0n
xcserr MR ANT sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1r ANT VSS sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* antenna node
* 20 k bleed holds ANT at 0 V DC and loads 50 Ohm by 0.01 dB
xrbleed ANT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.4
* estimated wire load, ANT routing to the pad
cwant ANT VSS 60f
cbsert ANT VSS 74f
cbserr ANT VSS 74f

* estimated loads
* Neither the kit's models nor the capacitance-only extraction give these, so each is a hand
* estimate from the drawn metal (met1 and met2 0.125 Ohm/sq, met3 and met4 0.047 Ohm/sq).
*
* cbin, cbser: MIM bottom plates. cap_mim_m3_1 has no metal3-to-substrate capacitance, and
* Magic's sky130A rules give 12.37 aF/um2 and 40.99 aF/um. A plate is the MIM's side plus 0.28 um.
* Every MIM with a grounded side has its bottom plate (c1) on VSS, where it loads nothing. Cin and
* Cser, 70.84 um plates: 5018 um2 * 12.37 aF + 283.4 um * 40.99 aF = 74 fF, on the drain island
* and on ANT.
*
* r_drain, r_source: shunt-path metal. A drain finger rises to its strap in 0.3 x 9.5 um of met2
* fed along its lower half, about 3 Ohm, and the 32 in parallel give 0.094 Ohm. The met4 run to
* Cin and the inductor is as wide as the switch (50 um) and 20 um long, 0.019 Ohm, and lands on
* the strap through via3 along its length, so the strap itself carries current only across its
* 5 um (under 0.01 Ohm with its vias): r_drain 0.13 Ohm. The source side has 33 fingers and the
* same run to Cs: r_source 0.13 Ohm. The MIM models carry their own plate and via resistance.
*
* l_shunt: the loop from the Cin and inductor junction through the drain run, the switch and the
* source run to Cs is about 70 um long and 50 um wide, returning in VSS. The strip's partial
* inductance, 0.2 l (ln(2 l / w) + 0.5) nH with l in mm, is 0.02 nH, and the return through the
* ground ring outside the core adds more than that less its mutual part, so we take 0.05 nH.
* Cs's plates carry opposite currents 30 nm apart and add nothing.

* well junctions of the drawn core
* Areas in um2 and perimeters in um of each drawn p-well and deep n-well, read from the layouts
* (the p-well is the deep n-well less its n-well ring). Where a block's netlist is extracted,
* switch_cmagic or bank_cmagic is Magic's own well area capacitance (F/m2), which the diodes then
* leave out.
.param sw_pw_area=793.5 sw_pw_perim=138.1 sw_dnw_area=939.8 sw_dnw_perim=146.4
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
