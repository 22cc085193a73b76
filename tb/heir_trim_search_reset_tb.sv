`timescale 1ns / 1ps

// Outputs of the search logic from unknown inputs through reset and its release
module heir_trim_search_reset_tb;

  localparam real PERIOD_NS = 100.0;
  localparam int RUN_CYCLES = 150;
  localparam int SEEDS = 4;

  logic clk, rst_n, pd, search_en, lead;
  logic [2:0] trim_pins;
  logic [2:0] trim;
  logic half, slicer_en, done;

  int unknown_outputs = 0;
  int checks = 0;

  heir_trim_search dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .search_en(search_en), .trim_pins(trim_pins), .lead(lead),
    .trim(trim), .half(half), .slicer_en(slicer_en), .done(done));

  task automatic check_known(input string when);
    int unknown;
    unknown = int'($isunknown(trim)) + int'($isunknown(half)) + int'($isunknown(slicer_en))
              + int'($isunknown(done));
    checks++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("unknown: %s: trim %b, half %b, slicer_en %b, done %b", when, trim, half, slicer_en,
               done);
    end
  endtask

  function automatic logic maybe_unknown();
    return $urandom_range(1) == 0 ? 1'bx : 1'($urandom_range(1));
  endfunction

  // clock: 0 runs it after release, 1 holds it low, 2 holds it unknown; pd_high keeps pd
  // high at release and for the first third of the run
  task automatic round(input logic enable, input int clock, input logic pd_high, input int seed);
    string label;
    label = $sformatf("search_en %b, %s, pd %b at release, seed %0d", enable,
                      clock == 0 ? "clocked" : clock == 1 ? "clock held low" : "clock unknown", pd_high,
                      seed);

    // every input unknown, then reset with the static pins set
    clk = 1'bx;
    rst_n = 1'bx;
    pd = 1'bx;
    search_en = 1'bx;
    trim_pins = 3'bxxx;
    lead = 1'bx;
    #(0.3 * PERIOD_NS);
    rst_n = 1'b0;
    #(0.2 * PERIOD_NS);
    search_en = enable;
    // the pins reach the outputs only with search_en low
    trim_pins = enable ? {maybe_unknown(), maybe_unknown(), maybe_unknown()} : 3'($urandom_range(7));

    for (int k = 0; k < 8; k++) begin
      clk = k % 2 == 0 ? maybe_unknown() : 1'($urandom_range(1));
      lead = maybe_unknown();
      pd = maybe_unknown();
      #(0.5 * PERIOD_NS);
      check_known($sformatf("%s, in reset", label));
    end

    case (clock)
      0: clk = 1'b0;
      1: clk = 1'b0;
      default: clk = 1'bx;
    endcase
    lead = 1'($urandom_range(1));
    pd = pd_high;
    repeat ($urandom_range(100, 1)) #1;
    rst_n = 1'b1;
    #1;
    check_known($sformatf("%s, at release", label));

    if (clock == 0) begin
      for (int k = 0; k < 2 * RUN_CYCLES; k++) begin
        if (k == 2 * RUN_CYCLES / 3)
          pd = 1'b0;
        clk = ~clk;
        if (clk == 1'b0)
          lead = 1'($urandom_range(1));
        #(0.5 * PERIOD_NS);
        check_known($sformatf("%s, cycle %0d after release", label, k / 2));
      end
    end else begin
      #(RUN_CYCLES * PERIOD_NS);
      check_known($sformatf("%s, after release", label));
      pd = 1'b0;
      #(PERIOD_NS);
      check_known($sformatf("%s, after pd fell", label));
    end
  endtask

  initial begin
    static int seed_value = 7;
    void'($urandom(seed_value));
    for (int seed = 0; seed < SEEDS; seed++)
      for (int clock = 0; clock < 3; clock++)
        for (int pd_high = 0; pd_high < 2; pd_high++) begin
          round(1'b1, clock, 1'(pd_high), seed);
          round(1'b0, clock, 1'(pd_high), seed);
        end
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
