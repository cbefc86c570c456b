`timescale 1ns/1ps

// Behavioural slope block for the amita_cal testbench. Levels are integers in nV, so that the
// butterfly cancels the sampler offsets exactly and a zero tail gives an exact tie.
module slope_model #(
    parameter int PERIOD_NS = 20,
    parameter int TAIL_NS = 12 * PERIOD_NS,
    parameter int DISTURB_NS = 15 * PERIOD_NS
) (
    input  logic clk,
    input  logic active,
    input  logic sink,
    input  logic az,
    input  logic integ,
    input  logic flip,
    input  logic clear,
    input  logic strobe,
    input  logic code2,
    input  logic code1,
    input  logic code0,
    output logic cmp
);

    // Tail of each code at y1, positive beyond the final level. The step is 100 mV, and the
    // tail lasts TAIL_NS after each sink edge, so y1 sees it and y2 does not.
    longint tail [0:7];
    longint step = 100_000_000;
    longint ref_level = 600_000_000;

    // Offsets of the two sampling capacitors, added at every transfer. They follow the
    // capacitor, not the integrator, so only a correct butterfly cancels them.
    longint out_offset = 3_000_000;
    longint ref_offset = -2_000_000;

    // OUT moves by this much for DISTURB_NS after power-up or a code change, so
    // integrating during the settling periods upsets the decision.
    longint disturbance = 5_000_000;

    longint stored1, stored2;
    longint out_y1, ref_y1;
    logic sampled, sampled_flip;
    realtime edge_time, change_time;
    int errors = 0;
    int seed = 7;

    wire [2:0] code = {code2, code1, code0};

    function automatic longint out_level();
        longint level;
        level = ref_level + (sink ? step : 0);
        if ($realtime - edge_time < TAIL_NS)
            level += sink ? tail[code] : -tail[code];
        if ($realtime - change_time < DISTURB_NS)
            level += disturbance;
        return level;
    endfunction

    // charge moved since y1, as it stands while integ is high
    function automatic longint out_transfer();
        return out_level() - out_y1 + out_offset;
    endfunction

    function automatic longint ref_transfer();
        return ref_level - ref_y1 + ref_offset;
    endfunction

    // Integrator outputs, gain G = 1 and inverting. A transfer is in progress while
    // integ is high and is committed when integ falls.
    function automatic longint integrator1();
        if (integ && sampled)
            return stored1 - (sampled_flip ? ref_transfer() : out_transfer());
        return stored1;
    endfunction

    function automatic longint integrator2();
        if (integ && sampled)
            return stored2 - (sampled_flip ? out_transfer() : ref_transfer());
        return stored2;
    endfunction

    initial begin
        for (int i = 0; i < 8; i++)
            tail[i] = 0;
        stored1 = 0;
        stored2 = 0;
        sampled = 1'b0;
        sampled_flip = 1'b0;
        edge_time = -1.0e9;
        change_time = -1.0e9;
        cmp = 1'b0;
    end

    always @(sink)
        edge_time = $realtime;

    always @(code or posedge active)
        change_time = $realtime;

    // power-down loses the integrators' charge
    always @(negedge active) begin
        stored1 = 0;
        stored2 = 0;
        sampled = 1'b0;
    end

    // y1
    always @(negedge az) begin
        if (active) begin
            out_y1 = out_level();
            ref_y1 = ref_level;
            sampled = 1'b1;
            sampled_flip = flip;
        end
    end

    always @(posedge az)
        sampled = 1'b0;

    // y2
    always @(negedge integ) begin
        if (active !== 1'b1) begin
            sampled = 1'b0;
        end else if (!sampled) begin
            errors++;
            $display("model: integ fell with no y1 sample at %0t", $realtime);
        end else if (flip !== sampled_flip) begin
            errors++;
            $display("model: flip changed between y1 and y2 at %0t", $realtime);
        end else begin
            if (sampled_flip) begin
                stored1 -= ref_transfer();
                stored2 -= out_transfer();
            end else begin
                stored1 -= out_transfer();
                stored2 -= ref_transfer();
            end
        end
    end

    always @(posedge clear) begin
        stored1 = 0;
        stored2 = 0;
    end

    // comparator, 5 ns to decide, noise while not strobed
    always @(posedge strobe) begin
        #5;
        if (strobe)
            cmp = integrator1() - integrator2() > 0;
    end

    always @(negedge clk)
        if (!strobe)
            cmp = $random(seed);

endmodule
