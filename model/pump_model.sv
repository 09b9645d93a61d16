`timescale 1ns/1ps

// Behavioural charge pump and comparator. VPUMP starts at VDD, each transfer moves it toward
// VPUMP_FINAL by the step of one half clock period of an exponential approach, and the load
// lowers it linearly in between. The comparator decides on both CLK edges, and each low decision
// passes that edge to the pump as one transfer.

// VPUMP_FINAL and TAU_US default to the model bench's tt figures. They are fitted to the
// transistors' approach from VDD to 5.35 V, so they describe the start-up and not the level an
// unregulated pump would reach.
module pump_model #(
    parameter real VDD         = 3.3,
    parameter real VPUMP_FINAL = 7.155,
    parameter real TAU_US      = 4.393,
    parameter real K_DIVIDER   = 0.24,
    parameter real DROOP_V_US  = 0.029
) (
    input  logic clk,
    input  logic pump_stop,
    input  real  vref,
    output logic reg_ok,
    output real  vpump
);

    localparam real HALF_PERIOD_US = 0.05;
    localparam real STEP           = 1.0 - $exp(-HALF_PERIOD_US / TAU_US);

    // The latch output follows the edge by a few ns, so a flip-flop clocked on the same edge
    // still reads the previous decision, as it does in the circuit.
    localparam realtime DECISION_NS = 2.0;

    realtime last_update;

    initial begin
        vpump       = VDD;
        last_update = 0.0;
    end

    // load droop since the last update
    // RUN low turns the precharge switch on, and it restores VDD well within a half period.
    task automatic droop;
        if (pump_stop)
            vpump = VDD;
        else
            vpump = vpump - DROOP_V_US * ($realtime - last_update) * 1.0e-3;
        last_update = $realtime;
    endtask

    // The transfer reads reg_ok back rather than the local decision, so a testbench that forces
    // the comparator's output also steers the pump, as a stuck latch would.
    always @(posedge clk or negedge clk) begin : decide
        logic decision;

        droop();
        decision = vpump * K_DIVIDER > vref;
        #(DECISION_NS);
        reg_ok = decision;

        droop();
        if (!pump_stop && !reg_ok)
            vpump = vpump + (VPUMP_FINAL - vpump) * STEP;
    end

endmodule
