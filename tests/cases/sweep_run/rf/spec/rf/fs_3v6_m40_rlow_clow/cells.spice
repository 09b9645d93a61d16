.subckt shunt_switch D S GATE BIAS BODY WELL VDD VSS
.ends
.subckt trim_bank NODE VDD VSS
.ends
