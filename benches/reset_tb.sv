`timescale 1ns/1ps

// Reset test of tr_control: with EN low, unknown and floating inputs must leave every output known.

module reset_tb;

    localparam realtime PERIOD = 100.0;

    logic clk;
    logic en;
    logic mode_tx;
    logic reg_ok;

    wire tx_on;
    wire rx_on;
    wire pump_stop;
    wire ready;

    tr_control dut (
        .clk, .en, .mode_tx, .reg_ok, .tx_on, .rx_on, .pump_stop, .ready
    );

    // Sampling
    // Icarus 13 reads $isunknown of a concatenation as 1, so each output is tested alone.
    string   names[4] = '{"tx_on", "rx_on", "pump_stop", "ready"};
    int      unknown_samples[4];
    realtime first_unknown_at[4];
    logic    first_unknown_value[4];
    int      samples = 0;

    task automatic sample_outputs;
        logic values[4];
        values = '{tx_on, rx_on, pump_stop, ready};
        samples++;
        for (int i = 0; i < 4; i++)
            if ($isunknown(values[i])) begin
                if (unknown_samples[i] == 0) begin
                    first_unknown_at[i]    = $realtime;
                    first_unknown_value[i] = values[i];
                end
                unknown_samples[i]++;
            end
    endtask

    task automatic drive(input logic clock, input logic mode, input logic comparator);
        clk     = clock;
        mode_tx = mode;
        reg_ok  = comparator;
        #(PERIOD / 4);
        sample_outputs();
        #(PERIOD / 4);
        sample_outputs();
    endtask

    // The inputs other than EN cycle through X, Z and known levels, so that the flip-flops see
    // edges from and to X on the clock while EN holds them in reset.
    task automatic unknown_inputs;
        drive(1'bx, 1'bx, 1'bx);
        drive(1'bz, 1'bz, 1'bz);
        drive(1'b0, 1'bx, 1'bz);
        drive(1'b1, 1'bz, 1'bx);
        drive(1'bx, 1'b1, 1'bx);
        drive(1'b1, 1'bx, 1'b0);
        drive(1'bz, 1'bz, 1'b1);
        drive(1'b1, 1'b0, 1'bz);
        repeat (4) begin
            drive(1'b0, 1'bx, 1'bx);
            drive(1'b1, 1'bz, 1'bz);
        end
        drive(1'bx, 1'bx, 1'bx);
    endtask

    initial begin
        // power-up with EN low
        en = 1'b0;
        unknown_inputs();

        // a reset after running, with the flip-flops holding state
        mode_tx = 1'b1;
        reg_ok  = 1'b0;
        clk     = 1'b0;
        #(PERIOD / 2);
        en = 1'b1;
        for (int cycle = 0; cycle < 100; cycle++) begin
            if (cycle == 4) reg_ok = 1'b1;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        en = 1'b0;
        #1;
        sample_outputs();
        unknown_inputs();

        // report
        begin
            int unknowns;
            unknowns = 0;
            for (int i = 0; i < 4; i++)
                if (samples == 0) begin
                    unknowns++;
                    $display("output %s unread", names[i]);
                end else if (unknown_samples[i] == 0) begin
                    $display("output %s known in %0d samples", names[i], samples);
                end else begin
                    unknowns++;
                    $display("output %s unknown in %0d of %0d samples, first %b at %0.1f ns", names[i],
                             unknown_samples[i], samples, first_unknown_value[i], first_unknown_at[i]);
                end
            $display("reset_tb unknowns %0d", unknowns);
        end
        $display("reset_tb end");
        $finish(0);
    end

endmodule
