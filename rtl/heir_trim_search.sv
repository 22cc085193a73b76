`timescale 1ns / 1ps

module heir_trim_search #(
    parameter int START_WAIT = 8,
    parameter int TRIAL_WAIT = 6,
    parameter int SAMPLES = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       search_en,
    input  logic [2:0] trim_pins,
    input  logic       lead,
    output logic [2:0] trim,
    output logic       half,
    output logic       slicer_en,
    output logic       done
);

    localparam int LONGEST = (START_WAIT > TRIAL_WAIT)
        ? ((START_WAIT > SAMPLES) ? START_WAIT : SAMPLES)
        : ((TRIAL_WAIT > SAMPLES) ? TRIAL_WAIT : SAMPLES);
    localparam int COUNT_BITS = $clog2(LONGEST + 1);
    localparam logic [COUNT_BITS-1:0] START_LAST = COUNT_BITS'(START_WAIT - 1);
    localparam logic [COUNT_BITS-1:0] TRIAL_LAST = COUNT_BITS'(TRIAL_WAIT - 1);
    localparam logic [COUNT_BITS-1:0] SAMPLE_LAST = COUNT_BITS'(SAMPLES - 1);
    localparam logic [COUNT_BITS:0] MAJORITY = (COUNT_BITS + 1)'(SAMPLES / 2 + 1);

    typedef enum logic [1:0] {
        START,
        SETTLE,
        SAMPLE,
        FINISHED
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS:0] votes;
    logic [COUNT_BITS:0] votes_next;
    logic [1:0] trial_bit;
    logic [2:0] code;
    logic half_in;
    logic lead_sampled;

    // the arbiter settles within a fraction of a period, so lead is taken half a
    // reference period after the edges it compares
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) lead_sampled <= 1'b0;
        else lead_sampled <= lead;
    end

    assign votes_next = votes + {{COUNT_BITS{1'b0}}, lead_sampled};

    // successive approximation, msb first; lead high means w0 is above the tone, so
    // the trial bit is cleared to add capacitance
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            count <= '0;
            votes <= '0;
            trial_bit <= 2'd2;
            code <= 3'b100;
            half_in <= 1'b0;
        end else begin
            case (state)
                START: begin
                    if (count == START_LAST) begin
                        state <= SETTLE;
                        count <= '0;
                        half_in <= 1'b1;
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
                        code[trial_bit] <= (votes_next < MAJORITY);
                        if (trial_bit == 2'd0) begin
                            state <= FINISHED;
                            half_in <= 1'b0;
                        end else begin
                            state <= SETTLE;
                            code[trial_bit - 1'b1] <= 1'b1;
                            trial_bit <= trial_bit - 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // static pins pass through when the search is off
    always_comb begin
        if (search_en) begin
            trim = code;
            half = half_in;
            done = (state == FINISHED);
            slicer_en = rst_n && (state != FINISHED);
        end else begin
            trim = trim_pins;
            half = 1'b0;
            done = 1'b0;
            slicer_en = 1'b0;
        end
    end

endmodule
