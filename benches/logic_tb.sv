`timescale 1ns/1ps

// Self-checking testbench of tr_control around the behavioural model of the whole switch.

module logic_tb;

    localparam realtime PERIOD          = 100.0;
    localparam realtime SETUP           = 20.0;
    localparam realtime SAMPLE          = 5.0;
    localparam int      WATCHDOG_CYCLES = 6000;
    localparam real     VREF_NOMINAL    = 1.2;

    localparam int START_CYCLES  = 16;
    localparam int MAKE_CYCLES   = 6;
    localparam int SETTLE_CYCLES = 10;
    localparam int LOSS_SAMPLES  = 16;
    localparam int LOCKOUT       = 64;

    logic clk     = 1'b0;
    logic en      = 1'b0;
    logic mode_tx = 1'b1;
    real  vref    = VREF_NOMINAL;
    real  freq    = 2.45e9;

    logic ready;
    logic reg_ok;
    real  vpump;
    real  loss_tx_db, loss_rx_db, isolation_db, return_loss_db;

    tr_switch_model dut (
        .clk, .en, .mode_tx, .trim_tx(3'd3), .trim_rx(3'd3), .vref, .freq,
        .ready, .reg_ok, .vpump, .loss_tx_db, .loss_rx_db, .isolation_db, .return_loss_db
    );

    wire tx_on     = dut.control.tx_on;
    wire rx_on     = dut.control.rx_on;
    wire pump_stop = dut.control.pump_stop;
    wire regulated = dut.control.regulated;

    always #(PERIOD / 2) clk = ~clk;

    // Check bookkeeping
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (ok) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic real cycles(input realtime from, input realtime to);
        return (to - from) / PERIOD;
    endfunction

    function automatic bit exactly(input realtime from, input realtime to, input int count);
        return to - from > count * PERIOD - 1.0 && to - from < count * PERIOD + 1.0;
    endfunction

    function automatic string describe(input realtime from, input realtime to, input int events);
        if (events == 0) return "no edge seen";
        if (events == 1) return $sformatf("one edge, %0.2f cycles after the reference", cycles(from, to));
        return $sformatf("%0d edges, the last %0.2f cycles after the reference", events, cycles(from, to));
    endfunction

    // Watchdog
    int edges = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > WATCHDOG_CYCLES) begin
            $display("watchdog: no end after %0d cycles", WATCHDOG_CYCLES);
            $fatal(1);
        end
    end

    // Edge records, cleared at the start of each case
    int      tx_rises, tx_falls, rx_rises, rx_falls, ready_rises, ready_falls;
    int      stop_rises, stop_falls, flag_rises, flag_falls;
    realtime tx_rise_at, tx_fall_at, rx_rise_at, rx_fall_at, ready_rise_at, ready_fall_at;
    realtime stop_rise_at, stop_fall_at, flag_rise_at, flag_fall_at, ready_first_rise_at;

    always @(posedge tx_on)     begin tx_rises++;    tx_rise_at    = $realtime; end
    always @(negedge tx_on)     begin tx_falls++;    tx_fall_at    = $realtime; end
    always @(posedge rx_on)     begin rx_rises++;    rx_rise_at    = $realtime; end
    always @(negedge rx_on)     begin rx_falls++;    rx_fall_at    = $realtime; end
    always @(posedge ready) begin
        if (ready_rises == 0) ready_first_rise_at = $realtime;
        ready_rises++;
        ready_rise_at = $realtime;
    end
    always @(negedge ready)     begin ready_falls++; ready_fall_at = $realtime; end
    always @(posedge pump_stop) begin stop_rises++;  stop_rise_at  = $realtime; end
    always @(negedge pump_stop) begin stop_falls++;  stop_fall_at  = $realtime; end
    always @(posedge regulated) begin flag_rises++;  flag_rise_at  = $realtime; end
    always @(negedge regulated) begin flag_falls++;  flag_fall_at  = $realtime; end

    task automatic clear_records;
        {tx_rises, tx_falls, rx_rises, rx_falls, ready_rises, ready_falls} = '0;
        {stop_rises, stop_falls, flag_rises, flag_falls} = '0;
    endtask

    // Switch commands over the whole run
    // Both edges are sampled, and 1 ps after any change of either command so that a state
    // between edges is seen too; a same-time-step order of two updates is not a state.
    int      both_off_samples = 0;
    int      unknown_samples  = 0;
    int      command_samples  = 0;
    realtime both_off_first;

    // Icarus 13 reads $isunknown of a concatenation as 1, so each command is tested alone.
    task automatic sample_commands;
        command_samples++;
        if ($isunknown(tx_on) || $isunknown(rx_on)) unknown_samples++;
        if (tx_on === 1'b0 && rx_on === 1'b0) begin
            if (both_off_samples == 0) both_off_first = $realtime;
            both_off_samples++;
        end
    endtask

    always @(posedge clk or negedge clk) sample_commands();
    always @(tx_on or rx_on) #0.001 sample_commands();

    // A burst may start at the READY edge, so the switches must not move at the clock edge
    // that follows a high READY.
    int      moved_under_ready = 0;
    realtime moved_under_ready_first;

    always @(posedge clk) begin : ready_watch
        logic ready_before, tx_before, rx_before;
        ready_before = ready;
        tx_before    = tx_on;
        rx_before    = rx_on;
        #0.001;
        if (ready_before === 1'b1 && (tx_on !== tx_before || rx_on !== rx_before)) begin
            if (moved_under_ready == 0) moved_under_ready_first = $realtime;
            moved_under_ready++;
        end
    end

    // Start monitor
    // Armed at EN; until the first high decision every edge with the pump running must be a
    // transfer, and VPUMP is followed into its 2 % band.
    bit      start_armed = 1'b0;
    bit      settle_armed = 1'b0;
    int      pumped_edges, missed_transfers;
    realtime first_high_at, last_outside_at;
    real     vpump_before = 0.0;

    always @(posedge clk or negedge clk) begin
        #(SAMPLE);
        if (start_armed && pump_stop === 1'b0) begin
            if (reg_ok === 1'b1) begin
                first_high_at = $realtime - SAMPLE;
                start_armed   = 1'b0;
            end else begin
                pumped_edges++;
                if (!(vpump > vpump_before)) missed_transfers++;
            end
        end
        if (settle_armed && (vpump > 1.02 * regulated_level() || vpump < 0.98 * regulated_level()))
            last_outside_at = $realtime;
        vpump_before = vpump;
    end

    function automatic real regulated_level;
        return VREF_NOMINAL / dut.K_DIVIDER;
    endfunction

    // Decision monitor
    bit  watch_decisions = 1'b0;
    int  decisions, low_decisions, long_lows, since_low, gap_min, gap_max;
    bit  last_low;
    real vpump_min, vpump_max;

    task automatic arm_decisions;
        decisions       = 0;
        low_decisions   = 0;
        long_lows       = 0;
        since_low       = -1;
        gap_min         = 1 << 30;
        gap_max         = 0;
        last_low        = 1'b0;
        vpump_min       = 1.0e9;
        vpump_max       = -1.0e9;
        watch_decisions = 1'b1;
    endtask

    always @(posedge clk or negedge clk) begin
        #(SAMPLE);
        if (watch_decisions) begin
            decisions++;
            if (since_low >= 0) since_low++;
            if (vpump < vpump_min) vpump_min = vpump;
            if (vpump > vpump_max) vpump_max = vpump;
            if (reg_ok !== 1'b1) begin
                low_decisions++;
                if (last_low) long_lows++;
                if (since_low > 0 && since_low < gap_min) gap_min = since_low;
                if (since_low > gap_max) gap_max = since_low;
                since_low = 0;
            end
            last_low = reg_ok !== 1'b1;
        end
    end

    // Stimulus steps
    // Ends 1 ns after the last edge, once the flip-flops have taken their new values.
    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Pins change SETUP after a rising edge, well clear of both clock edges.
    task automatic to_pin_time;
        @(posedge clk);
        #(SETUP);
    endtask

    task automatic set_mode(input logic mode, output realtime at);
        to_pin_time();
        mode_tx = mode;
        at      = $realtime;
    endtask

    task automatic enable(input logic mode, output realtime at);
        to_pin_time();
        clear_records();
        mode_tx          = mode;
        en               = 1'b1;
        at               = $realtime;
        pumped_edges     = 0;
        missed_transfers = 0;
        first_high_at    = 0.0;
        last_outside_at  = at;
        start_armed      = 1'b1;
        settle_armed     = 1'b1;
    endtask

    task automatic disable_for(input int count);
        to_pin_time();
        en           = 1'b0;
        start_armed  = 1'b0;
        settle_armed = 1'b0;
        run_cycles(count);
    endtask

    // Expected states
    // Operation: transmit has the TX switch off and the RX switch on, receive the reverse.
    task automatic check_settled(input string label, input logic mode);
        string name;
        if (mode) name = $sformatf("%s: transmit state, TX switch off, RX switch on, READY high (Operation)", label);
        else      name = $sformatf("%s: receive state, RX switch off, TX switch on, READY high (Operation)", label);
        check(tx_on === !mode && rx_on === mode && ready === 1'b1 && pump_stop === 1'b0, name,
              $sformatf("tx_on %b, rx_on %b, ready %b, pump_stop %b", tx_on, rx_on, ready, pump_stop));
    endtask

    task automatic check_off_state(input string label);
        check(tx_on === 1'b1 && rx_on === 1'b1 && ready === 1'b0 && pump_stop === 1'b1,
              $sformatf("%s: both switches on, pump stopped, READY low with EN low (Operation, off)", label),
              $sformatf("tx_on %b, rx_on %b, ready %b, pump_stop %b", tx_on, rx_on, ready, pump_stop));
    endtask

    // The break, with the records cleared at the first pin change: exactly the switch that
    // the final mode turns off falls, once, MAKE_CYCLES after the request has passed the
    // synchroniser (2 to 3 cycles after the pin), and READY rises once, SETTLE_CYCLES later.
    task automatic check_break(input string label, input realtime pin_at, input logic mode);
        int      falls, other_falls;
        realtime fall_at;
        falls       = mode ? tx_falls : rx_falls;
        other_falls = mode ? rx_falls : tx_falls;
        fall_at     = mode ? tx_fall_at : rx_fall_at;

        check(falls == 1 && other_falls == 0
              && cycles(pin_at, fall_at) > 2 + MAKE_CYCLES && cycles(pin_at, fall_at) <= 3 + MAKE_CYCLES,
              $sformatf("%s: %s switch off MAKE_CYCLES after the synchronised request, other switch held (Operation)",
                        label, mode ? "TX" : "RX"),
              $sformatf("%s, other switch %0d falls", describe(pin_at, fall_at, falls), other_falls));
        check(ready_rises == 1 && exactly(fall_at, ready_rise_at, SETTLE_CYCLES),
              $sformatf("%s: READY rises once, SETTLE_CYCLES after the break (Operation)", label),
              describe(fall_at, ready_rise_at, ready_rises));
    endtask

    // The make: the switch that the final mode keeps on rises once, 2 to 3 cycles after the
    // pin, and the break follows exactly MAKE_CYCLES later.
    task automatic check_make(input string label, input realtime pin_at, input logic mode);
        int      rises;
        realtime rise_at, fall_at;
        rises   = mode ? rx_rises : tx_rises;
        rise_at = mode ? rx_rise_at : tx_rise_at;
        fall_at = mode ? tx_fall_at : rx_fall_at;

        check(rises == 1 && cycles(pin_at, rise_at) > 2 && cycles(pin_at, rise_at) <= 3,
              $sformatf("%s: %s switch on 2 to 3 cycles after MODE_TX (two-flop synchroniser)",
                        label, mode ? "RX" : "TX"),
              describe(pin_at, rise_at, rises));
        check(rises == 1 && exactly(rise_at, fall_at, MAKE_CYCLES),
              $sformatf("%s: make before break, old switch off exactly MAKE_CYCLES after the new one is on (Operation)",
                        label),
              $sformatf("break %0.2f cycles after the make", cycles(rise_at, fall_at)));
    endtask

    task automatic check_start(input string label, input realtime en_at, input logic mode);
        int      falls, other_falls;
        realtime fall_at;
        falls       = mode ? tx_falls : rx_falls;
        other_falls = mode ? rx_falls : tx_falls;
        fall_at     = mode ? tx_fall_at : rx_fall_at;

        check(stop_falls == 1 && cycles(en_at, stop_fall_at) > 1 && cycles(en_at, stop_fall_at) <= 2,
              $sformatf("%s: pump started at the second CLK edge after EN (two-flop reset release)", label),
              describe(en_at, stop_fall_at, stop_falls));
        check(pumped_edges > 0 && missed_transfers == 0 && first_high_at > en_at,
              $sformatf("%s: every edge pumps until the first high decision (Operation)", label),
              $sformatf("%0d pumping edges, %0d without a transfer", pumped_edges, missed_transfers));
        check(flag_rises == 1 && flag_falls == 0 && cycles(en_at, flag_rise_at) < LOCKOUT,
              $sformatf("%s: regulated flag set within 64 cycles of EN (Operation)", label),
              describe(en_at, flag_rise_at, flag_rises));
        check(flag_rises == 1 && flag_rise_at > first_high_at
              && cycles(first_high_at, flag_rise_at) <= 2,
              $sformatf("%s: flag set by the first high REG_OK after a low decision (Operation)", label),
              $sformatf("flag %0.2f cycles after the first high decision", cycles(first_high_at, flag_rise_at)));
        check(falls == 1 && other_falls == 0 && fall_at >= flag_rise_at
              && cycles(en_at, fall_at) >= START_CYCLES,
              $sformatf("%s: both switches on until the flag and 16 cycles, then the %s switch off (tr_control header)",
                        label, mode ? "TX" : "RX"),
              $sformatf("%s, other switch %0d falls, flag at %0.2f cycles", describe(en_at, fall_at, falls),
                        other_falls, cycles(en_at, flag_rise_at)));
        check(ready_rises == 1 && exactly(fall_at, ready_rise_at, SETTLE_CYCLES),
              $sformatf("%s: READY rises once, SETTLE_CYCLES after the switch turns off (Operation)", label),
              describe(fall_at, ready_rise_at, ready_rises));
        check(stop_rises == 0 && pump_stop === 1'b0,
              $sformatf("%s: pump keeps running once regulated", label),
              $sformatf("%0d stops", stop_rises));
        check(cycles(en_at, last_outside_at) < 50.0,
              $sformatf("%s: VPUMP within 2 %% of VREF / k within 5 us of EN (model, gate settling)", label),
              $sformatf("last outside the band %0.2f us after EN", (last_outside_at - en_at) * 1.0e-3));
        check_settled(label, mode);
    endtask

    // Cases
    realtime en_at, pin_at, first_pin_at, force_at;

    initial begin
        // off
        $display("scenario off");
        run_cycles(10);
        check_off_state("off");
        check(vpump == dut.VDD, "off: VPUMP held at VDD with the pump stopped (Operation, off)",
              $sformatf("VPUMP %0.4f V", vpump));

        // start in transmit, then regulation
        $display("scenario start");
        enable(1'b1, en_at);
        run_cycles(100);
        check_start("start", en_at, 1'b1);
        settle_armed = 1'b0;

        $display("scenario regulation");
        clear_records();
        arm_decisions();
        run_cycles(200);
        watch_decisions = 1'b0;
        check(low_decisions > 0 && long_lows == 0 && gap_min >= 10 && gap_max <= 40,
              "regulation: REG_OK drops for one decision in every 10 to 40 (Operation)",
              $sformatf("%0d decisions, %0d low, %0d lows longer than one, gaps %0d to %0d",
                        decisions, low_decisions, long_lows, gap_min, gap_max));
        check(flag_falls == 0 && ready_falls == 0 && tx_rises + tx_falls + rx_rises + rx_falls + stop_rises == 0,
              "regulation: flag, READY, switches and pump held while regulating",
              $sformatf("%0d flag falls, %0d READY falls", flag_falls, ready_falls));
        check(vpump_min >= 4.80 && vpump_max <= 5.25,
              "regulation: VPUMP inside the 4.80 to 5.25 V window (model)",
              $sformatf("VPUMP %0.4f to %0.4f V", vpump_min, vpump_max));
        check_settled("regulation", 1'b1);

        // change in DONE, both directions
        $display("scenario change_done");
        clear_records();
        set_mode(1'b0, pin_at);
        #1;
        check(ready === 1'b0, "change from done: READY low within a gate delay of MODE_TX (tr_control, READY gating)",
              $sformatf("ready %b 1 ns after the pin", ready));
        run_cycles(MAKE_CYCLES + SETTLE_CYCLES + 10);
        check(ready_falls == 1 && ready_fall_at == pin_at,
              "change from done: READY falls at the pin and stays low until the sequence ends (Operation, change)",
              describe(pin_at, ready_fall_at, ready_falls));
        check_make("change from done, to receive", pin_at, 1'b0);
        check_break("change from done, to receive", pin_at, 1'b0);
        check_settled("change from done, to receive", 1'b0);

        clear_records();
        set_mode(1'b1, pin_at);
        run_cycles(MAKE_CYCLES + SETTLE_CYCLES + 10);
        check_make("change from done, to transmit", pin_at, 1'b1);
        check_break("change from done, to transmit", pin_at, 1'b1);
        check_settled("change from done, to transmit", 1'b1);

        // change back while the new switch is being made
        $display("scenario change_make");
        clear_records();
        set_mode(1'b0, first_pin_at);
        // one cycle into MAKE, so that the pin back passes the synchroniser before the break
        run_cycles(4);
        check(dut.control.phase == 2'd1 && tx_on === 1'b1 && rx_on === 1'b1,
              "change in make: both switches on in MAKE (Operation, change)",
              $sformatf("phase %0d, tx_on %b, rx_on %b", dut.control.phase, tx_on, rx_on));
        set_mode(1'b1, pin_at);
        run_cycles(MAKE_CYCLES + SETTLE_CYCLES + 10);
        check(rx_rises + rx_falls == 0 && tx_rises == 1,
              "change in make: RX switch untouched, TX switch on once for the aborted change",
              $sformatf("RX %0d rises %0d falls, TX %0d rises", rx_rises, rx_falls, tx_rises));
        check_break("change in make", pin_at, 1'b1);
        check_settled("change in make", 1'b1);

        // change back after the old switch is off, before READY
        $display("scenario change_settle");
        clear_records();
        set_mode(1'b0, first_pin_at);
        run_cycles(3 + MAKE_CYCLES + 4);
        check(dut.control.phase == 2'd2 && tx_on === 1'b1 && rx_on === 1'b0 && ready === 1'b0,
              "change in settle: RX switch off and READY low in SETTLE (Operation)",
              $sformatf("phase %0d, tx_on %b, rx_on %b, ready %b", dut.control.phase, tx_on, rx_on, ready));
        clear_records();
        set_mode(1'b1, pin_at);
        run_cycles(MAKE_CYCLES + SETTLE_CYCLES + 10);
        check_make("change in settle", pin_at, 1'b1);
        check_break("change in settle", pin_at, 1'b1);
        check_settled("change in settle", 1'b1);

        // MODE_TX toggled twice within the synchroniser
        $display("scenario double_toggle");
        clear_records();
        set_mode(1'b0, first_pin_at);
        #(PERIOD - 1.0);
        mode_tx = 1'b1;
        pin_at  = $realtime;
        run_cycles(MAKE_CYCLES + SETTLE_CYCLES + 10);
        check(ready_rises == 1,
              "double toggle across an edge: READY stays low from the first pin change until the switches have settled (Operation, change)",
              $sformatf("%0d READY rises, the first %0.2f cycles after the first pin change", ready_rises,
                        cycles(first_pin_at, ready_first_rise_at)));
        check(rx_rises + rx_falls == 0 && tx_rises == 1,
              "double toggle across an edge: RX switch untouched, TX switch made once and broken again",
              $sformatf("RX %0d rises %0d falls, TX %0d rises", rx_rises, rx_falls, tx_rises));
        check_break("double toggle across an edge", pin_at, 1'b1);
        check_settled("double toggle across an edge", 1'b1);

        clear_records();
        to_pin_time();
        #(10.0);
        mode_tx = 1'b0;
        #(30.0);
        mode_tx = 1'b1;
        run_cycles(20);
        check(tx_rises + tx_falls + rx_rises + rx_falls == 0 && ready_rises == 1 && ready_falls == 1,
              "double toggle between edges: switches untouched, READY low only while the pin differs",
              $sformatf("%0d switch edges, READY %0d rises %0d falls", tx_rises + tx_falls + rx_rises + rx_falls,
                        ready_rises, ready_falls));
        check_settled("double toggle between edges", 1'b1);

        // EN dropped in MAKE and in SETTLE, then a fresh start
        $display("scenario en_drop");
        set_mode(1'b0, pin_at);
        run_cycles(3 + MAKE_CYCLES / 2);
        check(dut.control.phase == 2'd1, "EN drop in make: sequencer in MAKE before EN falls",
              $sformatf("phase %0d", dut.control.phase));
        to_pin_time();
        en = 1'b0;
        #1;
        check_off_state("EN drop in make");
        check(regulated === 1'b0, "EN drop in make: EN low clears the regulated flag (Operation)",
              $sformatf("regulated %b", regulated));
        run_cycles(10);
        check_off_state("EN drop in make, held");
        check(vpump == dut.VDD, "EN drop in make: stopped pump returns VPUMP to VDD (model)",
              $sformatf("VPUMP %0.4f V", vpump));
        enable(1'b0, en_at);
        run_cycles(100);
        check_start("restart after EN drop in make", en_at, 1'b0);

        set_mode(1'b1, pin_at);
        run_cycles(3 + MAKE_CYCLES + 4);
        check(dut.control.phase == 2'd2, "EN drop in settle: sequencer in SETTLE before EN falls",
              $sformatf("phase %0d", dut.control.phase));
        to_pin_time();
        en = 1'b0;
        #1;
        check_off_state("EN drop in settle");
        check(regulated === 1'b0, "EN drop in settle: EN low clears the regulated flag (Operation)",
              $sformatf("regulated %b", regulated));
        run_cycles(10);
        check_off_state("EN drop in settle, held");
        enable(1'b1, en_at);
        run_cycles(100);
        check_start("restart after EN drop in settle", en_at, 1'b1);

        // mode change before the flag
        $display("scenario change_start");
        disable_for(10);
        enable(1'b1, en_at);
        run_cycles(5);
        set_mode(1'b0, pin_at);
        run_cycles(100);
        check(tx_falls == 0 && rx_falls == 1 && rx_fall_at >= flag_rise_at && cycles(en_at, rx_fall_at) >= START_CYCLES,
              "change in start: only the RX switch turns off, after the flag and 16 cycles (Operation)",
              $sformatf("TX %0d falls, RX %0d falls at %0.2f cycles", tx_falls, rx_falls, cycles(en_at, rx_fall_at)));
        check(ready_rises == 1 && exactly(rx_fall_at, ready_rise_at, SETTLE_CYCLES),
              "change in start: READY rises once, SETTLE_CYCLES after the switch turns off (Operation)",
              describe(rx_fall_at, ready_rise_at, ready_rises));
        check_settled("change in start", 1'b0);

        // comparator stuck low in receive
        $display("scenario stuck_low");
        clear_records();
        to_pin_time();
        force dut.pump.reg_ok = 1'b0;
        force_at = $realtime;
        run_cycles(40);
        check(flag_falls == 1 && cycles(force_at, flag_fall_at) >= LOSS_SAMPLES / 2
              && cycles(force_at, flag_fall_at) <= LOSS_SAMPLES + 2,
              "stuck-low comparator: flag cleared after 16 consecutive low decisions (Operation)",
              describe(force_at, flag_fall_at, flag_falls));
        check(ready_falls == 1 && ready_fall_at == flag_fall_at && ready_rises == 0 && ready === 1'b0,
              "stuck-low comparator: READY falls with the flag and stays low (Operation)",
              $sformatf("READY %0d falls %0d rises, %0.2f cycles after the flag", ready_falls, ready_rises,
                        cycles(flag_fall_at, ready_fall_at)));
        check(tx_rises + tx_falls + rx_rises + rx_falls == 0 && tx_on === 1'b1 && rx_on === 1'b0,
              "stuck-low comparator: switches keep the receive mode when the flag clears (Operation)",
              $sformatf("%0d switch edges, tx_on %b, rx_on %b", tx_rises + tx_falls + rx_rises + rx_falls, tx_on, rx_on));
        clear_records();
        release dut.pump.reg_ok;
        run_cycles(10);
        check(flag_rises == 1 && ready === 1'b1 && tx_on === 1'b1 && rx_on === 1'b0,
              "stuck-low comparator released: first high REG_OK sets the flag again and READY returns (Operation)",
              $sformatf("%0d flag rises, ready %b", flag_rises, ready));

        // VREF missing at EN, then restored while stalled
        $display("scenario missing_vref");
        disable_for(10);
        vref = 0.0;
        enable(1'b1, en_at);
        arm_decisions();
        run_cycles(100);
        watch_decisions = 1'b0;
        check(low_decisions == 0, "missing VREF: comparator reads high at every decision (model)",
              $sformatf("%0d low of %0d", low_decisions, decisions));
        check(flag_rises == 0 && regulated === 1'b0, "missing VREF: regulated flag never set (Operation)",
              $sformatf("%0d flag rises", flag_rises));
        check(stop_rises == 1 && cycles(en_at, stop_rise_at) >= LOCKOUT && cycles(en_at, stop_rise_at) < LOCKOUT + 4,
              "missing VREF: pump stopped 64 cycles after reset release (Operation, no regulation)",
              describe(en_at, stop_rise_at, stop_rises));
        check(tx_falls + rx_falls == 0 && tx_on === 1'b1 && rx_on === 1'b1 && ready_rises == 0 && ready === 1'b0,
              "missing VREF: both switches on and READY low (Operation, no regulation)",
              $sformatf("%0d switch falls, %0d READY rises", tx_falls + rx_falls, ready_rises));
        check(vpump_max <= dut.VDD, "missing VREF: VPUMP never pumped above VDD (model)",
              $sformatf("VPUMP up to %0.4f V", vpump_max));

        clear_records();
        vref = VREF_NOMINAL;
        run_cycles(100);
        check(stop_falls == 0 && pump_stop === 1'b1 && flag_rises == 0 && ready_rises == 0
              && tx_on === 1'b1 && rx_on === 1'b1,
              "missing VREF restored: pump stays stopped, no flag, both on until EN falls (Operation, no regulation)",
              $sformatf("%0d pump restarts, %0d flag rises, %0d READY rises", stop_falls, flag_rises, ready_rises));

        disable_for(10);
        enable(1'b1, en_at);
        run_cycles(100);
        check_start("restart after missing VREF", en_at, 1'b1);

        // whole run
        $display("scenario whole_run");
        check(both_off_samples == 0,
              "whole run: both switches never commanded off, every CLK edge (Operation)",
              $sformatf("%0d of %0d samples, the first at %0.1f ns", both_off_samples, command_samples, both_off_first));
        check(unknown_samples == 0, "whole run: switch commands never unknown",
              $sformatf("%0d of %0d samples", unknown_samples, command_samples));
        check(moved_under_ready == 0,
              "whole run: switches never move at the edge after a high READY (a burst starts at the READY edge)",
              $sformatf("%0d edge(s), the first at %0.1f ns", moved_under_ready, moved_under_ready_first));

        $display("logic_tb checks %0d failures %0d", checks, failures);
        $display("logic_tb end");
        $finish(0);
    end

endmodule
