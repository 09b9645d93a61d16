* well_junction: the kit's p-well to deep n-well and deep n-well to substrate diodes of one drawn well
*
* Parameters follow sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn of the kit's combined
* library, and the area capacitance still comes from the corner parameters sw_pw_dnw_cj and
* sw_dnw_sub_cj. The kit's series rs gives each diode an inner node, and on a floating switch body
* that node held ngspice's whole-circuit transient to femtosecond steps at every clock edge. The
* rs is under 1 Ohm for these areas, so it is left at 0.
*
* On an extracted netlist Magic already carries each well's area capacitance as a plain capacitor
* (pw_magic and dnw_magic, in F/m2). That part is taken off the diodes' zero-bias area
* capacitance so that the junction is not counted twice.

.subckt well_junction PWELL DNW VSS pw_area=1 pw_perim=1 dnw_area=1 dnw_perim=1
+ pw_magic=0 dnw_magic=0

* p-well to deep n-well
dpw PWELL DNW pwell_dnw area={pw_area} pj={pw_perim}
.model pwell_dnw d level=3 tlevc=1 area=1e12
+ cj={max(sw_pw_dnw_cj-pw_magic, 0)*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30

* deep n-well to substrate
ddnw VSS DNW dnw_sub area={dnw_area} pj={dnw_perim}
.model dnw_sub d level=3 tlevc=1 area=1e12
+ cj={max(sw_dnw_sub_cj-dnw_magic, 0)*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 rs=0 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 eg=1.17 xti=1.0 tref=30
.ends well_junction
