`timescale 1ns/1ps

// Reset test of amita_cal: no output is unknown after rst, with the clock stopped or running
module reset_bench;

    parameter int SETTLE = 1;
    parameter int WARM = 3;
    parameter int N = 2;

    localparam int RUN_CYCLES = (3 * (SETTLE + N) + WARM) * 2 * 24;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic running_clock = 1'b0;
    logic rst = 1'b0;
    logic cal = 1'b0;
    logic cmp = 1'b0;
    logic active, sink, az, integ, flip, clear, strobe, hold, sel, code2, code1, code0, done;
    wire [12:0] outputs = {active, sink, az, integ, flip, clear, strobe, hold, sel, code2, code1, code0, done};

    amita_cal #(.SETTLE(SETTLE), .WARM(WARM), .N(N)) dut (.*);

    always #10 if (running_clock) clk = ~clk;

    int unknown = 0;
    int high = 0;
    int samples = 0;
    int seed = 5;

    // Every output must be known. Where the logic must be idle, every output but those
    // that hold a finished result must also be low.
    task automatic check(input string phase, input logic idle, input logic [12:0] kept);
        samples++;
        for (int i = 0; i < 13; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                if (unknown + high <= SHOWN)
                    $display("UNKNOWN at %0t (%s): output %0d is %b", $realtime, phase, 12 - i, outputs[i]);
            end else if (idle && outputs[i] === 1'b1 && !kept[i]) begin
                high++;
                if (unknown + high <= SHOWN)
                    $display("HIGH at %0t (%s): output %0d", $realtime, phase, 12 - i);
            end
        end
    endtask

    task automatic sweep(input string phase, input int steps, input int step_ns,
                         input logic idle, input logic [12:0] kept);
        for (int i = 0; i < steps; i++) begin
            #(step_ns);
            check(phase, idle, kept);
        end
    endtask

    task automatic toggle_cmp(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            @(negedge clk);
            cmp = $random(seed);
        end
    endtask

    localparam logic [12:0] NONE = 13'b0;
    localparam logic [12:0] RESULT = 13'b0_0000_0001_1111;

    initial begin
        // clock stopped low from power-up
        #5 rst = 1'b1;
        sweep("rst, clock stopped low", 10, 3, 1'b1, NONE);
        #2 rst = 1'b0;
        sweep("after rst, clock stopped low", 10, 3, 1'b1, NONE);
        cal = 1'b1;
        sweep("CAL with the clock stopped", 10, 3, 1'b1, NONE);
        cal = 1'b0;

        // clock stopped high
        clk = 1'b1;
        #3 rst = 1'b1;
        sweep("rst, clock stopped high", 10, 3, 1'b1, NONE);
        #2 rst = 1'b0;
        sweep("after rst, clock stopped high", 10, 3, 1'b1, NONE);
        clk = 1'b0;

        // clock running, rst in the middle of a calibration
        running_clock = 1'b1;
        repeat (5) @(posedge clk);
        check("idle, clock running", 1'b1, NONE);
        #3 cal = 1'b1;
        fork
            toggle_cmp(RUN_CYCLES / 2);
            repeat (RUN_CYCLES / 2) @(posedge clk) #1 check("calibrating", 1'b0, NONE);
        join
        #4 rst = 1'b1;
        sweep("rst, clock running", 20, 3, 1'b1, NONE);
        cal = 1'b0;
        #1 rst = 1'b0;
        repeat (2 * 24) @(posedge clk) #1 check("after rst, clock running", 1'b1, NONE);

        // a whole calibration, then rst with the clock running
        #3 cal = 1'b1;
        fork
            toggle_cmp(RUN_CYCLES + 20);
            repeat (RUN_CYCLES + 20) @(posedge clk) #1 check("whole calibration", 1'b0, NONE);
        join
        if (done !== 1'b1) begin
            $display("error: the calibration did not finish within %0d cycles", RUN_CYCLES + 20);
            $fatal(1);
        end
        check("finished", 1'b1, RESULT);
        #3 rst = 1'b1;
        sweep("rst after a calibration", 10, 3, 1'b1, NONE);

        // the clock stops while rst is high and rst releases with it stopped
        @(negedge clk);
        running_clock = 1'b0;
        #7 rst = 1'b0;
        sweep("rst released, clock stopped", 10, 5, 1'b1, NONE);

        $display("samples = %0d", samples);
        $display("high = %0d", high);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
