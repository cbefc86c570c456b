`timescale 1ns/1ps

// Self-checking testbench of amita_cal around the behavioural slope block
module cal_bench;

    parameter int HALF = 24;
    parameter int Y1 = 2;
    parameter int Y2 = HALF - 2;
    parameter int SETTLE = 1;
    parameter int WARM = 3;
    parameter int N = 2;

    localparam int RUN_CYCLES = (3 * (SETTLE + N) + WARM) * 2 * HALF;
    localparam int CYCLE_LIMIT = 2 * RUN_CYCLES + 100;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic rst = 1'b0;
    logic cal = 1'b0;
    logic cmp;
    logic active, sink, az, integ, flip, clear, strobe, hold, sel, code2, code1, code0, done;
    wire [2:0] code = {code2, code1, code0};
    wire [12:0] outputs = {active, sink, az, integ, flip, clear, strobe, hold, sel, code2, code1, code0, done};

    amita_cal #(.HALF(HALF), .Y1(Y1), .Y2(Y2), .SETTLE(SETTLE), .WARM(WARM), .N(N)) dut (.*);
    slope_model slope (.*);

    always #10 clk = ~clk;

    int failures = 0;
    int cases = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0t: %s", $realtime, message);
    endtask

    // Monitor

    // A mirror of the CAL synchroniser says at which edge a calibration must start.
    logic mirror1 = 1'b0, mirror2 = 1'b0, mirror3 = 1'b0;
    realtime last_edge = -1.0;
    logic running = 1'b0;
    logic finished = 1'b0;
    logic [2:0] held_code = 3'b000;
    logic held_sel = 1'b0, held_done = 1'b0;
    logic cmp_at_edge;

    // the current half, and the trial it belongs to (from its first settling half to its strobe)
    int cycle;
    logic half_rising, counted, clear_first, strobe_seen;
    logic pending = 1'b0;
    int settle_halves, counted_halves, decisions;
    logic [2:0] segment_code;
    logic segment_open;
    logic decision;

    // Every output is registered, so one that moves away from a clock edge is a fault,
    // except while rst clears it.
    always @(outputs)
        if ($realtime != last_edge && !rst && $realtime > 0)
            fail($sformatf("outputs changed between clock edges (%b)", outputs));

    always @(posedge rst) begin
        pending = 1'b0;
        mirror1 = 1'b0;
        mirror2 = 1'b0;
        mirror3 = 1'b0;
        running = 1'b0;
        #1;
        if (outputs !== '0)
            fail($sformatf("outputs %b 1 ns after rst rose", outputs));
    end

    function automatic logic [2:0] trial_code(input int index, input logic [2:0] previous, input logic bit_value);
        logic [2:0] next;
        next = previous;
        next[2 - index] = bit_value;
        if (index < 2)
            next[1 - index] = 1'b1;
        return next;
    endfunction

    task automatic end_half();
        if (cycle != HALF - 1)
            fail($sformatf("half of %0d cycles", cycle + 1));
        if (settle_halves + counted_halves == 0 && !half_rising)
            fail("bit begins with a falling half");
        if (counted) begin
            counted_halves++;
        end else begin
            if (counted_halves > 0)
                fail("settling half after counted halves");
            settle_halves++;
        end
        if (strobe_seen) begin
            if (settle_halves != 2 * (decisions == 0 ? WARM + SETTLE : SETTLE) || counted_halves != 2 * N)
                fail($sformatf("bit of %0d settling and %0d counted halves", settle_halves, counted_halves));
            decisions++;
            settle_halves = 0;
            counted_halves = 0;
            segment_open = 1'b0;
        end
    endtask

    task automatic check_cycle();
        if (!hold || !sel || done)
            fail($sformatf("hold %b sel %b done %b while active", hold, sel, done));
        if (flip !== !sink)
            fail("flip is not the inverse of sink");
        if (cycle >= HALF)
            fail($sformatf("cycle %0d of a half", cycle));

        if (!segment_open) begin
            segment_open = 1'b1;
            if (decisions == 0)
                segment_code = 3'b100;
            else
                segment_code = trial_code(decisions - 1, segment_code, decision);
            if (cycle != 0 || !half_rising)
                fail("bit does not begin at a rising edge");
        end
        if (code !== segment_code)
            fail($sformatf("code %b during trial %b", code, segment_code));

        if (cycle < Y1) begin
            if (!az || integ)
                fail($sformatf("az %b integ %b at cycle %0d", az, integ, cycle));
        end else begin
            if (cycle == Y1)
                counted = !az;
            if (counted) begin
                if (az !== (cycle == HALF - 1) || integ !== (cycle >= Y1 + 1 && cycle < Y2))
                    fail($sformatf("az %b integ %b at cycle %0d of a counted half", az, integ, cycle));
            end else if (!az || integ) begin
                fail($sformatf("az %b integ %b at cycle %0d of a settling half", az, integ, cycle));
            end
        end

        if (cycle == 0)
            clear_first = clear;
        else if (clear)
            fail($sformatf("clear at cycle %0d", cycle));
        if (cycle == Y1 && clear_first !== (counted && half_rising && counted_halves == 0))
            fail($sformatf("clear %b at the start of a half, counted %b", clear_first, counted));

        if (cycle == Y2 - 2 || cycle == Y2 - 1) begin
            if (strobe !== (counted && !half_rising && counted_halves == 2 * N - 1))
                fail($sformatf("strobe %b at cycle %0d", strobe, cycle));
            if (strobe)
                strobe_seen = 1'b1;
            if (strobe && cycle == Y2 - 1)
                decision = cmp_at_edge;
        end else if (strobe) begin
            fail($sformatf("strobe at cycle %0d", cycle));
        end

        if (az && integ)
            fail("az and integ high together");
        if (clear && (!az || integ))
            fail("clear without az high and integ low");
        if (strobe && !integ)
            fail("strobe without integ");
    endtask

    task automatic begin_half();
        cycle = 0;
        half_rising = sink;
        counted = 1'b0;
        strobe_seen = 1'b0;
    endtask

    always @(posedge clk) begin : monitor
        logic starting, beginning;
        last_edge = $realtime;
        cmp_at_edge = cmp;
        if (rst) begin
            starting = 1'b0;
        end else begin
            starting = mirror2 && !mirror3;
            mirror3 = mirror2;
            mirror2 = mirror1;
            mirror1 = cal;
        end
        #1;

        // A CAL edge during a calibration takes effect at the end of the current half.
        beginning = (starting || pending) && (!running || cycle == HALF - 1);
        pending = (starting || pending) && !beginning;

        if (rst) begin
            if (outputs !== '0)
                fail($sformatf("outputs %b in reset", outputs));
            running = 1'b0;
            pending = 1'b0;
            held_code = 3'b000;
            held_sel = 1'b0;
            held_done = 1'b0;
        end else if (beginning) begin
            if (outputs !== {1'b1, 1'b1, 1'b1, 1'b0, 1'b0, WARM + SETTLE == 0, 1'b0, 1'b1, 1'b1, 3'b100, 1'b0})
                fail($sformatf("outputs %b after the synchronised CAL edge", outputs));
            running = 1'b1;
            finished = 1'b0;
            decisions = 0;
            settle_halves = 0;
            counted_halves = 0;
            segment_open = 1'b0;
            begin_half();
            check_cycle();
        end else if (running && !active) begin
            end_half();
            if (!done || !sel || decisions != 3 || segment_open)
                fail($sformatf("end with done %b sel %b after %0d decisions", done, sel, decisions));
            if (decisions == 3 && code !== trial_code(2, segment_code, decision))
                fail($sformatf("final code %b against trial %b and decision %b", code, segment_code, decision));
            if (outputs[12:5] !== '0)
                fail($sformatf("outputs %b at the end", outputs));
            running = 1'b0;
            finished = 1'b1;
            held_code = code;
            held_sel = sel;
            held_done = done;
        end else if (running) begin
            if (sink !== half_rising) begin
                end_half();
                begin_half();
            end else begin
                cycle++;
            end
            check_cycle();
        end else begin
            if (outputs[12:5] !== '0 || code !== held_code || sel !== held_sel || done !== held_done)
                fail($sformatf("outputs %b while idle", outputs));
        end
    end

    // Cases

    longint tails [0:7];

    task automatic load_tails();
        for (int i = 0; i < 8; i++)
            slope.tail[i] = tails[i];
    endtask

    function automatic longint magnitude(input longint value);
        return value < 0 ? -value : value;
    endfunction

    // best code, or either neighbour of a sign change, or the code below an exact zero
    function automatic logic accepted(input logic [2:0] result);
        longint best;
        best = magnitude(tails[0]);
        for (int i = 1; i < 8; i++)
            if (magnitude(tails[i]) < best)
                best = magnitude(tails[i]);
        if (magnitude(tails[result]) == best)
            return 1'b1;
        if (result < 7 && tails[result] > 0 && tails[result + 1] < 0)
            return 1'b1;
        if (result > 0 && tails[result - 1] > 0 && tails[result] < 0)
            return 1'b1;
        if (result < 7 && tails[result] > 0 && tails[result + 1] == 0)
            return 1'b1;
        return 1'b0;
    endfunction

    task automatic raise_cal();
        cal = 1'b0;
        repeat (3) @(posedge clk);
        #7 cal = 1'b1;
    endtask

    task automatic wait_finished(input string name);
        int count;
        count = 0;
        while (!finished && count < CYCLE_LIMIT) begin
            @(posedge clk);
            count++;
        end
        #2;
        if (!finished) begin
            $display("error: case %s did not finish within %0d cycles", name, CYCLE_LIMIT);
            $fatal(1);
        end
    endtask

    task automatic judge(input string name);
        cases++;
        if (!accepted(code))
            fail($sformatf("case %s: code %0d, tails %0d %0d %0d %0d %0d %0d %0d %0d", name, code,
                           tails[0], tails[1], tails[2], tails[3], tails[4], tails[5], tails[6], tails[7]));
    endtask

    task automatic run_case(input string name);
        load_tails();
        finished = 1'b0;
        raise_cal();
        wait_finished(name);
        judge(name);
    endtask

    // Tails fall with the code and cross zero at position / 2, so the position runs over
    // every code, every gap between codes and beyond both ends.
    task automatic linear(input longint slope_nv, input int position);
        for (int i = 0; i < 8; i++)
            tails[i] = slope_nv * (position - 2 * i);
    endtask

    task automatic square(input longint scale_nv, input int position);
        for (int i = 0; i < 8; i++)
            tails[i] = scale_nv * (position - 2 * i) * magnitude(position - 2 * i);
    endtask

    // Random falling steps, shifted so that the zero lies on a code, between two codes,
    // or beyond either end.
    task automatic random_table(inout int seed);
        longint level, shift;
        int zero;
        level = 0;
        for (int i = 7; i >= 0; i--) begin
            level += 1 + $unsigned($random(seed)) % 40_000;
            tails[i] = level;
        end
        zero = $unsigned($random(seed)) % 10;
        if (zero == 8) begin
            shift = tails[0] + 1;
        end else if (zero == 9) begin
            shift = 0;
        end else begin
            shift = tails[zero];
            if (zero < 7 && $unsigned($random(seed)) % 2 == 1)
                shift -= (tails[zero] - tails[zero + 1]) / 2;
        end
        for (int i = 0; i < 8; i++)
            tails[i] -= shift;
    endtask

    initial begin : cases_run
        int seed;
        string name;
        seed = 11;

        rst = 1'b1;
        #25 rst = 1'b0;
        repeat (4) @(posedge clk);

        // zero at every position, in steps of 1 nV, 10 uV and 1 mV a code
        for (int position = -3; position <= 17; position++) begin
            linear(1, position);
            run_case($sformatf("linear 1 nV, zero at %0d/2", position));
            linear(10_000, position);
            run_case($sformatf("linear 10 uV, zero at %0d/2", position));
            square(1_000_000, position);
            run_case($sformatf("square 1 mV, zero at %0d/2", position));
        end

        for (int index = 0; index < 20; index++) begin
            random_table(seed);
            run_case($sformatf("random %0d", index));
        end

        // a CAL edge in the middle of a calibration restarts it with the new tails
        for (int position = -1; position <= 15; position += 4) begin
            linear(10_000, 14 - position);
            load_tails();
            finished = 1'b0;
            raise_cal();
            repeat (RUN_CYCLES / 2 + position) @(posedge clk);
            linear(10_000, position);
            name = $sformatf("restart, zero at %0d/2", position);
            run_case(name);
        end

        // rst in the middle of a calibration, with CAL low or still high at its release
        for (int hold_cal = 0; hold_cal < 2; hold_cal++) begin
            linear(10_000, 7);
            load_tails();
            finished = 1'b0;
            raise_cal();
            repeat (RUN_CYCLES / 3) @(posedge clk);
            #3 rst = 1'b1;
            repeat (3) @(posedge clk);
            if (!hold_cal)
                #4 cal = 1'b0;
            #5 rst = 1'b0;
            if (hold_cal) begin
                linear(10_000, 9);
                load_tails();
                wait_finished("CAL high through rst");
                judge("CAL high through rst");
            end else begin
                repeat (2 * HALF) @(posedge clk);
                #1;
                if (outputs !== '0)
                    fail($sformatf("outputs %b after rst", outputs));
                cases++;
                linear(10_000, 9);
                run_case("after rst");
            end
        end

        // rst with the clock running after a finished calibration
        #3 rst = 1'b1;
        repeat (2) @(posedge clk);
        #5 rst = 1'b0;
        cal = 1'b0;
        repeat (HALF) @(posedge clk);
        #1;
        if (outputs !== '0)
            fail($sformatf("outputs %b after rst at idle", outputs));
        cases++;

        if (slope.errors > 0)
            fail($sformatf("%0d sequencing errors in the slope block", slope.errors));

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
