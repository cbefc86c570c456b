`timescale 1ns/1ps

// Dipole calibration of the AMITA trim code. A rising CAL edge, synchronised to clk, starts a binary
// search over code2..0, MSB first, with the trial code driving the trim leg (sel high). For every trial
// the sink toggles in half-periods of HALF cycles: SETTLE periods with the integrators held in auto-zero,
// then N periods in which the slope block integrates y2 - y1 in butterfly order, and the comparator's
// sign keeps or clears the bit. The first trial settles WARM periods longer, while the slope block's
// bias and reference lines come up from power-down. Every output is registered and idles low.

module amita_cal #(
    parameter int HALF = 24,
    parameter int Y1 = 2,
    parameter int Y2 = HALF - 2,
    parameter int SETTLE = 1,
    parameter int WARM = 3,
    parameter int N = 9600
) (
    input  logic clk,
    input  logic rst,
    input  logic cal,
    input  logic cmp,
    output logic active,
    output logic sink,
    output logic az,
    output logic integ,
    output logic flip,
    output logic clear,
    output logic strobe,
    output logic hold,
    output logic sel,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic done
);

    localparam int PERIODS = WARM + SETTLE + N;
    localparam int CYCLE_WIDTH = HALF > 1 ? $clog2(HALF) : 1;
    localparam int PERIOD_WIDTH = PERIODS > 1 ? $clog2(PERIODS) : 1;

    localparam logic [CYCLE_WIDTH-1:0] LAST_CYCLE = CYCLE_WIDTH'(HALF - 1);
    localparam logic [CYCLE_WIDTH-1:0] Y1_CYCLE = CYCLE_WIDTH'(Y1);
    localparam logic [CYCLE_WIDTH-1:0] Y2_CYCLE = CYCLE_WIDTH'(Y2);
    localparam logic [CYCLE_WIDTH-1:0] STROBE_CYCLE = CYCLE_WIDTH'(Y2 - 2);
    // the first counted and the last period of a trial, the first trial's (trial 2) and the others'
    localparam logic [PERIOD_WIDTH-1:0] FIRST_COUNTED = PERIOD_WIDTH'(SETTLE);
    localparam logic [PERIOD_WIDTH-1:0] LAST_PERIOD = PERIOD_WIDTH'(SETTLE + N - 1);
    localparam logic [PERIOD_WIDTH-1:0] WARM_COUNTED = PERIOD_WIDTH'(WARM + SETTLE);
    localparam logic [PERIOD_WIDTH-1:0] WARM_LAST = PERIOD_WIDTH'(PERIODS - 1);

    logic cal_meta, cal_sync, cal_last;
    logic start, pending, begin_run;

    logic running;
    logic falling;
    logic [CYCLE_WIDTH-1:0] cycle;
    logic [PERIOD_WIDTH-1:0] period;
    logic [1:0] trial;
    logic [2:0] code;
    logic decision;

    logic running_next, falling_next, done_next, pending_next;
    logic [CYCLE_WIDTH-1:0] cycle_next;
    logic [PERIOD_WIDTH-1:0] period_next;
    logic [1:0] trial_next;
    logic [2:0] code_next;
    logic counting_next, sample;
    logic [PERIOD_WIDTH-1:0] last_period, counted_from_next, last_period_next;

    assign last_period = trial == 2'd2 ? WARM_LAST : LAST_PERIOD;
    assign counted_from_next = trial_next == 2'd2 ? WARM_COUNTED : FIRST_COUNTED;
    assign last_period_next = trial_next == 2'd2 ? WARM_LAST : LAST_PERIOD;

    // CAL synchroniser and edge
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
            cal_last <= 1'b0;
        end else begin
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_last <= cal_sync;
        end
    end

    assign start = cal_sync & ~cal_last;

    // A CAL edge during a calibration restarts it at the end of the current half, where az is
    // high and integ low, so that the restart breaks no phase of the slope block.
    assign begin_run = (start | pending) & (~running | cycle == LAST_CYCLE);

    // sequencer and search
    always_comb begin
        running_next = running;
        falling_next = falling;
        cycle_next = cycle;
        period_next = period;
        trial_next = trial;
        code_next = code;
        done_next = done;
        pending_next = (start | pending) & ~begin_run;

        if (begin_run) begin
            running_next = 1'b1;
            falling_next = 1'b0;
            cycle_next = '0;
            period_next = '0;
            trial_next = 2'd2;
            code_next = 3'b100;
            done_next = 1'b0;
        end else if (running) begin
            if (cycle == LAST_CYCLE) begin
                cycle_next = '0;
                falling_next = ~falling;
                if (falling) begin
                    if (period == last_period) begin
                        period_next = '0;
                        code_next[trial] = decision;
                        if (trial == 2'd0) begin
                            running_next = 1'b0;
                            falling_next = 1'b0;
                            done_next = 1'b1;
                        end else begin
                            trial_next = trial - 2'd1;
                            code_next[trial - 2'd1] = 1'b1;
                        end
                    end else begin
                        period_next = period + 1'b1;
                    end
                end
            end else begin
                cycle_next = cycle + 1'b1;
            end
        end

        counting_next = period_next >= counted_from_next;
        sample = running && falling && period == last_period && cycle == STROBE_CYCLE;
    end

    // state
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            running <= 1'b0;
            pending <= 1'b0;
            falling <= 1'b0;
            cycle <= '0;
            period <= '0;
            trial <= '0;
            code <= '0;
            decision <= 1'b0;
        end else begin
            running <= running_next;
            pending <= pending_next;
            falling <= falling_next;
            cycle <= cycle_next;
            period <= period_next;
            trial <= trial_next;
            code <= code_next;
            if (sample)
                decision <= cmp;
        end
    end

    // Outputs are decoded from the next state and registered, so that no decoding glitch reaches
    // the analog switches.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            active <= 1'b0;
            sink <= 1'b0;
            az <= 1'b0;
            integ <= 1'b0;
            flip <= 1'b0;
            clear <= 1'b0;
            strobe <= 1'b0;
            hold <= 1'b0;
            sel <= 1'b0;
            code2 <= 1'b0;
            code1 <= 1'b0;
            code0 <= 1'b0;
            done <= 1'b0;
        end else begin
            active <= running_next;
            hold <= running_next;
            sink <= running_next & ~falling_next;
            flip <= running_next & falling_next;
            az <= running_next & (~counting_next | cycle_next < Y1_CYCLE | cycle_next == LAST_CYCLE);
            integ <= running_next & counting_next & cycle_next > Y1_CYCLE & cycle_next < Y2_CYCLE;
            clear <= running_next & ~falling_next & period_next == counted_from_next & cycle_next == '0;
            strobe <= running_next & falling_next & period_next == last_period_next
                      & (cycle_next == STROBE_CYCLE | cycle_next == STROBE_CYCLE + 1'b1);
            sel <= sel | begin_run;
            {code2, code1, code0} <= code_next;
            done <= done_next;
        end
    end

endmodule
