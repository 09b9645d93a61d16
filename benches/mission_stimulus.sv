`timescale 1ns/1ps

// Radio controller of the mission testbench. It powers up with EN low, enables in transmit,
// opens an RF burst at each READY edge for one clock cycle, then changes to receive, back to
// transmit, and disables. A READY that never comes is given up after a timeout, so the run
// always ends. FINISHED rises once the disabled switch has been watched for a few cycles, and
// the deck stops there.

module mission_stimulus (
    input  logic clk,
    input  logic ready,
    output logic en,
    output logic mode_tx,
    output logic burst_tx,
    output logic burst_ant,
    output logic finished
);

    localparam int POWER_CYCLES = 5;
    localparam int GAP_CYCLES   = 3;
    localparam int WAIT_CYCLES  = 150;
    localparam int OFF_CYCLES   = 5;

    typedef enum logic [2:0] {POWER, TX_FIRST, RX, TX_BACK, OFF} step_t;

    step_t      step;
    logic       armed;
    logic       waiting;
    logic [7:0] count;

    initial begin
        step    = POWER;
        en      = 1'b0;
        mode_tx = 1'b1;
        armed   = 1'b0;
        waiting = 1'b0;
        count   = '0;
        finished = 1'b0;
    end

    // the burst opens on the READY edge itself and closes on the next clock edge
    assign burst_tx  = ready & armed & (step != RX);
    assign burst_ant = ready & armed & (step == RX);

    always @(posedge clk) begin
        count <= count + 8'd1;
        case (step)
            POWER:
                if (count == POWER_CYCLES - 1) begin
                    en      <= 1'b1;
                    step    <= TX_FIRST;
                    waiting <= 1'b1;
                    count   <= '0;
                end
            OFF:
                if (count == OFF_CYCLES - 1) finished <= 1'b1;
            default:
                if (waiting) begin
                    // arm only once READY has been seen low, so the old mode's READY,
                    // still high for a gate delay after MODE_TX, opens no burst
                    if (!armed && !ready) armed <= 1'b1;
                    if ((armed && ready) || count == WAIT_CYCLES - 1) begin
                        armed   <= 1'b0;
                        waiting <= 1'b0;
                        count   <= '0;
                    end
                end else if (count == GAP_CYCLES - 1) begin
                    count   <= '0;
                    waiting <= 1'b1;
                    case (step)
                        TX_FIRST: begin step <= RX;      mode_tx <= 1'b0; end
                        RX:       begin step <= TX_BACK; mode_tx <= 1'b1; end
                        default:  begin step <= OFF;     en      <= 1'b0; waiting <= 1'b0; end
                    endcase
                end
        endcase
    end

endmodule
