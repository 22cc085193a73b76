`timescale 1ns / 1ps

module heir_trim_search #(
    parameter int START_WAIT = 8,
    // reference cycles after pd, no shorter than the slowest wake (3 us at 10 MHz)
    parameter int WAKE_WAIT = 30,
    parameter int TRIAL_WAIT = 6,
    parameter int SAMPLES = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       search_en,
    input  logic [2:0] trim_pins,
    input  logic       lead,
    output logic [2:0] trim,
    output logic       half,
    output logic       slicer_en,
    output logic       done
);

    localparam int LONGER_WAIT = (START_WAIT > WAKE_WAIT) ? START_WAIT : WAKE_WAIT;
    localparam int LONGER_TRIAL = (TRIAL_WAIT > SAMPLES) ? TRIAL_WAIT : SAMPLES;
    localparam int LONGEST = (LONGER_WAIT > LONGER_TRIAL) ? LONGER_WAIT : LONGER_TRIAL;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);
    localparam int VOTE_BITS = $clog2(SAMPLES + 1);
    localparam logic [COUNT_BITS-1:0] START_LAST = COUNT_BITS'(START_WAIT - 1);
    localparam logic [COUNT_BITS-1:0] WAKE_LAST = COUNT_BITS'(WAKE_WAIT - 1);
    localparam logic [COUNT_BITS-1:0] TRIAL_LAST = COUNT_BITS'(TRIAL_WAIT - 1);
    localparam logic [COUNT_BITS-1:0] SAMPLE_LAST = COUNT_BITS'(SAMPLES - 1);
    localparam logic [VOTE_BITS-1:0] MAJORITY = VOTE_BITS'(SAMPLES / 2 + 1);

    // pd sends every state to WAKE. Only FINISHED has bit 0 set, so no state passes
    // through FINISHED while that reset lands, and FINISHED and WAKE share the bits that
    // START and SAMPLE decode.
    typedef enum logic [2:0] {
        START = 3'b000,
        SETTLE = 3'b010,
        SAMPLE = 3'b110,
        WAKE = 3'b100,
        FINISHED = 3'b101
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [VOTE_BITS-1:0] votes;
    logic [VOTE_BITS-1:0] votes_next;
    logic [1:0] trial_bit;
    logic lead_sampled;
    logic [2:0] code;
    logic half_in;
    logic finished;
    logic restart;
    logic control_reset;

    // pd restarts an unfinished search and leaves a finished one alone. It resets the
    // control flops only, never the code, half or done.
    assign restart = pd && !finished && rst_n;
    assign control_reset = restart || !rst_n;

    // the arbiter settles within a fraction of a period, so lead is taken half a
    // reference period after the edges it compares
    always_ff @(negedge clk or posedge control_reset) begin
        if (control_reset) lead_sampled <= 1'b0;
        else lead_sampled <= lead;
    end

    assign votes_next = votes + VOTE_BITS'(lead_sampled);

    // pd releases these in WAKE with count 0, where the next edge changes count[0] alone,
    // so an edge that meets pd's fall is either counted or lost and the wait never shortens
    always_ff @(posedge clk or negedge rst_n or posedge restart) begin
        if (!rst_n) begin
            state <= START;
            count <= '0;
            votes <= '0;
            trial_bit <= 2'd2;
        end else if (restart) begin
            state <= WAKE;
            count <= '0;
            votes <= '0;
            trial_bit <= 2'd2;
        end else begin
            case (state)
                WAKE: begin
                    if (count == WAKE_LAST) begin
                        state <= START;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                START: begin
                    if (count == START_LAST) begin
                        state <= SETTLE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == TRIAL_LAST) begin
                        state <= SAMPLE;
                        count <= '0;
                        votes <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SAMPLE: begin
                    votes <= votes_next;
                    if (count == SAMPLE_LAST) begin
                        count <= '0;
                        if (trial_bit == 2'd0) state <= FINISHED;
                        else begin
                            state <= SETTLE;
                            trial_bit <= trial_bit - 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                FINISHED: ;

                default: state <= START;
            endcase
        end
    end

    // successive approximation, msb first; lead high means w0 is above the tone, so
    // the trial bit is cleared to add capacitance
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 3'b100;
            half_in <= 1'b0;
            finished <= 1'b0;
        end else begin
            case (state)
                START: begin
                    code <= 3'b100;
                    half_in <= (count == START_LAST);
                end

                SAMPLE: begin
                    if (count == SAMPLE_LAST) begin
                        code[trial_bit] <= (votes_next < MAJORITY);
                        if (trial_bit == 2'd0) half_in <= 1'b0;
                        else code[trial_bit - 1'b1] <= 1'b1;
                    end
                end

                // done rises an edge after the last code bit. pd at the code's edge stops
                // the clock before done's edge, and the restart reloads the code. pd at
                // done's edge meets a code and half that hold in FINISHED and WAKE alike.
                FINISHED: finished <= 1'b1;

                default: ;
            endcase
        end
    end

    // static pins pass through when the search is off
    always_comb begin
        if (search_en) begin
            trim = code;
            half = half_in;
            done = finished;
            slicer_en = rst_n && !pd && !finished;
        end else begin
            trim = trim_pins;
            half = 1'b0;
            done = 1'b0;
            slicer_en = 1'b0;
        end
    end

endmodule
