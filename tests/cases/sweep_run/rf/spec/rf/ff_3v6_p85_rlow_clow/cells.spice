* shunt_switch, extracted by Magic
.subckt shunt_switch D S GATE BIAS BODY WELL VDD VSS
.ends
* trim_bank, extracted by Magic
.subckt trim_bank NODE VDD VSS
.ends
