`timescale 1ns/1ps

// The whole T/R switch for SystemVerilog testbenches: the sequencer's RTL, the pump and
// comparator, and the RF networks.

module tr_switch_model #(
    parameter real VDD         = 3.3,
    parameter real VPUMP_FINAL = 7.155,
    parameter real TAU_US      = 4.393,
    parameter real K_DIVIDER   = 0.24,
    parameter real DROOP_V_US  = 0.029
) (
    input  logic       clk,
    input  logic       en,
    input  logic       mode_tx,
    input  logic [2:0] trim_tx,
    input  logic [2:0] trim_rx,
    input  real        vref,
    input  real        freq,
    output logic       ready,
    output logic       reg_ok,
    output real        vpump,
    output real        loss_tx_db,
    output real        loss_rx_db,
    output real        isolation_db,
    output real        return_loss_db
);

    logic tx_on;
    logic rx_on;
    logic pump_stop;

    tr_control control (
        .clk, .en, .mode_tx, .reg_ok, .tx_on, .rx_on, .pump_stop, .ready
    );

    pump_model #(
        .VDD(VDD), .VPUMP_FINAL(VPUMP_FINAL), .TAU_US(TAU_US), .K_DIVIDER(K_DIVIDER),
        .DROOP_V_US(DROOP_V_US)
    ) pump (
        .clk, .pump_stop, .vref, .reg_ok, .vpump
    );

    rf_model rf (
        .tx_on, .rx_on, .vpump, .trim_tx, .trim_rx, .freq,
        .loss_tx_db, .loss_rx_db, .isolation_db, .return_loss_db
    );

endmodule
