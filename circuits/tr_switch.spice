* tr_switch: the whole T/R switch below its sequencer, which the testbenches run as RTL in d_cosim
.subckt tr_switch TX RX ANT CLK VREF TRIM_TX0 TRIM_TX1 TRIM_TX2 TRIM_RX0 TRIM_RX1 TRIM_RX2
+ CTL_TX CTL_RX CTL_STOP REG_OK VDD VCCD VSS switch_cmagic=0 bank_cmagic=0

* level shifters from VCCD, one a control bit
* an unpowered VCCD reads as 1: both switches on and the pump stopped
xlsclk CLK CLKH CLKHB VCCD VDD VSS level_shifter
xlspump CTL_STOP STOP RUN VCCD VDD VSS level_shifter
xlstx CTL_TX TXON TXONB VCCD VDD VSS level_shifter
xlsrx CTL_RX RXON RXONB VCCD VDD VSS level_shifter
xlst0 TRIM_TX0 CT0 CT0B VCCD VDD VSS level_shifter
xlst1 TRIM_TX1 CT1 CT1B VCCD VDD VSS level_shifter
xlst2 TRIM_TX2 CT2 CT2B VCCD VDD VSS level_shifter
xlsr0 TRIM_RX0 CR0 CR0B VCCD VDD VSS level_shifter
xlsr1 TRIM_RX1 CR1 CR1B VCCD VDD VSS level_shifter
xlsr2 TRIM_RX2 CR2 CR2B VCCD VDD VSS level_shifter

* regulated charge pump
xclk CLKH RUN PUMP SAMPLE PH1 PH2 PASS1 PASS2 VDD VSS clock_driver
xpump PH1 PH2 PASS1 PASS2 RUN VPUMP VDD VSS charge_pump
xcmp VPUMP VREF SAMPLE PUMP REG_OK HIGH VDD VCCD VSS pump_comparator
xdis HIGH PUMP RUN VPUMP VDD VSS pump_discharge
* estimated wire load, VPUMP routing to the eight drivers
cwvp VPUMP VSS 200f

* gate drivers
xgtx TXON GTX BTX VPUMP VDD VSS gate_driver
xgrx RXON GRX BRX VPUMP VDD VSS gate_driver
xgt0 CT0 GT0 BT0 VPUMP VDD VSS gate_driver
xgt1 CT1 GT1 BT1 VPUMP VDD VSS gate_driver
xgt2 CT2 GT2 BT2 VPUMP VDD VSS gate_driver
xgr0 CR0 GR0 BR0 VPUMP VDD VSS gate_driver
xgr1 CR1 GR1 BR1 VPUMP VDD VSS gate_driver
xgr2 CR2 GR2 BR2 VPUMP VDD VSS gate_driver

* RF networks
xcore TX RX ANT GTX BTX GRX BRX GT0 BT0 GT1 BT1 GT2 BT2 GR0 BR0 GR1 BR1 GR2 BR2 VDD VSS rf_core
+ switch_cmagic={switch_cmagic} bank_cmagic={bank_cmagic}
.ends tr_switch
