`timescale 1ns/1ps

// d_cosim runs one Icarus simulation a process, so the mission testbench puts the product's
// tr_control and its own radio controller side by side in one top. They share no net: each
// sees the other only through the analog pins of the deck.

module mission_top (
    input  logic clk,
    input  logic en,
    input  logic mode_tx,
    input  logic reg_ok,
    input  logic ready_pin,
    output logic tx_on,
    output logic rx_on,
    output logic pump_stop,
    output logic ready,
    output logic en_drive,
    output logic mode_drive,
    output logic burst_tx,
    output logic burst_ant,
    output logic finished
);

    tr_control control (
        .clk, .en, .mode_tx, .reg_ok, .tx_on, .rx_on, .pump_stop, .ready
    );

    mission_stimulus stimulus (
        .clk, .ready(ready_pin), .en(en_drive), .mode_tx(mode_drive), .burst_tx, .burst_ant,
        .finished
    );

endmodule
