`timescale 1ns/1ps

// Sequencer of the T/R switch. EN starts the charge pump and holds both shunt switches on
// until the comparator's REG_OK has produced a regulated flag and 16 cycles have passed; then
// the switch of the unused port is turned off and READY follows 10 cycles later. Every mode
// change is make-before-break (the new on switch at once, the old one off 6 cycles later,
// READY 10 cycles after that), so the switches are never commanded off together.

module tr_control (
    input  logic clk,
    input  logic en,
    input  logic mode_tx,
    input  logic reg_ok,
    output logic tx_on,
    output logic rx_on,
    output logic pump_stop,
    output logic ready
);

    localparam logic [1:0] START  = 2'd0;
    localparam logic [1:0] MAKE   = 2'd1;
    localparam logic [1:0] SETTLE = 2'd2;
    localparam logic [1:0] DONE   = 2'd3;

    localparam int START_CYCLES  = 16;
    localparam int MAKE_CYCLES   = 6;
    localparam int SETTLE_CYCLES = 10;
    localparam int LOSS_SAMPLES  = 16;

    // Reset release
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge clk or negedge en)
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // Mode synchroniser
    logic [1:0] mode_sync;
    logic       mode_request;

    always_ff @(posedge clk or negedge run)
        if (!run) mode_sync <= 2'b00;
        else      mode_sync <= {mode_sync[0], mode_tx};

    assign mode_request = mode_sync[1];

    // Start lockout
    // One count serves the whole sequence. It runs from reset release in START and stops at 64,
    // the lockout point of a start without regulation, and MAKE and SETTLE restart it.
    logic [6:0] count;
    logic       count_full;
    logic [1:0] phase;
    logic       regulated;
    logic       stalled;
    logic       pump_run;

    assign count_full = count[6];

    always_ff @(posedge clk or negedge run)
        if (!run) stalled <= 1'b0;
        else if (phase == START && count_full && !regulated) stalled <= 1'b1;

    // The pump's level shifter reads an absent VCCD as 1, so the pump is commanded by a stop
    // bit: a dead logic supply then stops the pump instead of running it.
    assign pump_run  = en & run & ~stalled;
    assign pump_stop = ~pump_run;

    // Regulated flag
    // The sample resets high, so that a comparator that reads high from the start (missing VREF)
    // never supplies the low decision that must come before the flag is set.
    logic       sample;
    logic       seen_low;
    logic [3:0] low_run;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            sample    <= 1'b1;
            seen_low  <= 1'b0;
            low_run   <= '0;
            regulated <= 1'b0;
        end else begin
            sample <= reg_ok;
            if (sample) begin
                low_run <= '0;
                if (seen_low && !stalled) regulated <= 1'b1;
            end else begin
                seen_low <= 1'b1;
                if (low_run == LOSS_SAMPLES - 1) regulated <= 1'b0;
                else                             low_run   <= low_run + 4'd1;
            end
        end

    // Mode sequencer
    logic       mode_target;
    logic       target_next;
    logic [1:0] phase_next;
    logic [6:0] count_next;
    logic       broken_next;

    always_comb begin
        phase_next  = phase;
        target_next = mode_target;
        count_next  = count + 7'd1;

        case (phase)
            START:
                if (regulated && count >= START_CYCLES) begin
                    phase_next  = SETTLE;
                    target_next = mode_request;
                    count_next  = '0;
                end else if (count_full) begin
                    count_next = count;
                end

            MAKE:
                if (mode_request != mode_target) begin
                    target_next = mode_request;
                    count_next  = '0;
                end else if (count == MAKE_CYCLES - 1) begin
                    phase_next = SETTLE;
                    count_next = '0;
                end

            SETTLE:
                if (mode_request != mode_target) begin
                    phase_next  = MAKE;
                    target_next = mode_request;
                    count_next  = '0;
                end else if (count == SETTLE_CYCLES - 1) begin
                    phase_next = DONE;
                end

            default: begin
                count_next = count;
                if (mode_request != mode_target) begin
                    phase_next  = MAKE;
                    target_next = mode_request;
                    count_next  = '0;
                end
            end
        endcase
    end

    // One switch is off only in SETTLE and DONE, and then it is always the one named by the
    // single target bit, so both-off has no encoding.
    assign broken_next = phase_next[1];

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            phase       <= START;
            mode_target <= 1'b0;
            count       <= '0;
        end else begin
            phase       <= phase_next;
            mode_target <= target_next;
            count       <= count_next;
        end

    // Switch commands
    logic tx_keep;
    logic rx_keep;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            tx_keep <= 1'b1;
            rx_keep <= 1'b1;
        end else begin
            tx_keep <= ~(broken_next & target_next);
            rx_keep <= ~(broken_next & ~target_next);
        end

    // EN low forces the safe state directly as well, so the outputs are defined before the
    // first clock edge and never depend on the reset reaching the flip-flops.
    assign tx_on = tx_keep | ~en;
    assign rx_on = rx_keep | ~en;

    // The synchronised mode lags the pin by two to three cycles, so READY is also gated by the
    // pin itself to avoid a stale 1 for the old mode, and by both synchroniser stages, so that a
    // pin pulsed and restored between two edges cannot raise READY while the pulse is still on
    // its way to the sequencer.
    assign ready = en & (phase == DONE) & regulated & (mode_tx == mode_target) &
                   (mode_sync == {2{mode_target}});

endmodule
