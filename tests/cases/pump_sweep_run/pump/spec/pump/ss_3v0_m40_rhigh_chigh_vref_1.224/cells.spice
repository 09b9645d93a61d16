* charge_pump, extracted by Magic
.subckt charge_pump PH1 PH2 PASS1 PASS2 RUN VPUMP VDD VSS
.ends
