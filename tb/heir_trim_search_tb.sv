`timescale 1ns / 1ps

// Search logic around the real-number model. Needs `HEIR_BIQUAD_PARAMS from a parameter
// file compiled ahead of this one, and +corner=NAME labels the report.
module heir_trim_search_tb;

  localparam real STEP_NS = 0.25;
  localparam real IN_CM = 0.9;
  localparam real AMPLITUDE = 0.1;
  localparam real PI = 3.14159265358979;
  localparam real LATENCY_NS = 1.0;
  // time resolution of the slicer models: interpolation and the model's step
  localparam real RESOLUTION_NS = 0.01;
  // tones beside a midpoint lie this far outside the slicers' error
  localparam real CLEARANCE = 0.0025;
  localparam real RANGE_OUT = 1.15;
  localparam int MAX_CYCLES = 100;
  localparam int SETTLED_CYCLES = 10;
  localparam int HOLD_CYCLES = 20;

  string corner = "params";
  int failures = 0;
  int checks = 0;
  int tones = 0;
  int worst_cycles = 0;
  real worst_edge_ns = 0.0;
  int pd_runs = 0;
  int pd_restarts = 0;
  int pd_kept = 0;
  int worst_wake_cycles = 0;

  // filter and tone
  real inp = IN_CM;
  real inn = IN_CM;
  // the low-pass outputs are not read here
  // verilator lint_off UNUSEDSIGNAL
  real outp, outn, vcm;
  // verilator lint_on UNUSEDSIGNAL
  real bandp, bandn;
  logic [2:0] trim;
  logic half;

  heir_biquad #(`HEIR_BIQUAD_PARAMS, .NOISE(1'b0), .STEP_NS(STEP_NS)) filter (
    .inp(inp), .inn(inn), .trim(trim), .half(half), .outp(outp), .outn(outn), .bandp(bandp),
    .bandn(bandn), .vcm(vcm));

  bit tone_on = 1'b0;
  real tone_rad = 0.0;
  real phase = 0.0;
  real vin_next = 0.0;

  // slicers, arbiter and logic
  real input_level = 0.0;
  real node_level = 0.0;
  real sample_ns = 0.0;
  real input_offset = 0.0;
  real node_offset = 0.0;
  real input_delay_ns = 0.0;
  real node_delay_ns = 0.0;
  real input_rise_ns, node_rise_ns;
  int input_late, node_late;
  logic clk, node_edge, lead;

  logic rst_n;
  logic pd = 1'b0;
  logic search_en = 1'b1;
  logic [2:0] trim_pins = 3'b000;
  logic slicer_en, done;

  heir_slicer_model #(.LATENCY_NS(LATENCY_NS)) input_slicer (
    .level(input_level), .sample_ns(sample_ns), .offset(input_offset), .delay_ns(input_delay_ns),
    .enable(slicer_en), .out(clk), .rise_ns(input_rise_ns), .late_edges(input_late));

  heir_slicer_model #(.LATENCY_NS(LATENCY_NS)) node_slicer (
    .level(node_level), .sample_ns(sample_ns), .offset(node_offset), .delay_ns(node_delay_ns),
    .enable(slicer_en), .out(node_edge), .rise_ns(node_rise_ns), .late_edges(node_late));

  heir_arbiter_model arbiter (.node(node_edge), .reference(clk), .lead(lead));

  heir_trim_search dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .search_en(search_en), .trim_pins(trim_pins), .lead(lead),
    .trim(trim), .half(half), .slicer_en(slicer_en), .done(done));

  // the model steps at whole STEP_NS, and half a step later its new sample goes to the
  // slicers with the input sample that it took, before the next input is set
  initial begin
    #(0.5 * STEP_NS);
    forever begin
      node_level = bandp - bandn;
      input_level = vin_next;
      sample_ns = $realtime - 0.5 * STEP_NS;
      phase += tone_rad * STEP_NS * 1.0e-9;
      if (phase > 2.0 * PI)
        phase -= 2.0 * PI;
      vin_next = tone_on ? AMPLITUDE * $sin(phase) : 0.0;
      inp = IN_CM + 0.5 * vin_next;
      inn = IN_CM - 0.5 * vin_next;
      #(STEP_NS);
    end
  end

  // clock edges and settling
  int edges = 0;
  int settled = 0;

  initial forever begin
    @(posedge clk);
    edges++;
  end

  initial forever begin
    @(trim or half or rst_n or tone_rad);
    settled = 0;
  end

  // node 1's edge against the input's, once the state has settled
  initial forever begin
    real skew_ns, want_ns;
    @(negedge clk);
    settled++;
    if (settled > SETTLED_CYCLES) begin
      skew_ns = wrap_ns(node_rise_ns - input_rise_ns);
      want_ns = expected_skew_ns(trim, half);
      if (skew_ns - want_ns > worst_edge_ns)
        worst_edge_ns = skew_ns - want_ns;
      if (want_ns - skew_ns > worst_edge_ns)
        worst_edge_ns = want_ns - skew_ns;
      if (skew_ns - want_ns > RESOLUTION_NS || want_ns - skew_ns > RESOLUTION_NS)
        fail($sformatf("node 1 edge %.4f ns from the input's at %s, equations %.4f ns", skew_ns,
                       describe(trim, half), want_ns));
      else
        checks++;
    end
  end

  function automatic string describe(input logic [2:0] code, input logic half_in);
    return $sformatf("code %b%s, %.4f MHz", code, half_in ? " with the half unit" : "",
                     tone_rad / (2.0e6 * PI));
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("fail: %s: %s", corner, message);
  endtask

  task automatic check(input bit ok, input string message);
    if (ok)
      checks++;
    else
      fail(message);
  endtask

  function automatic real wrap_ns(input real skew_ns);
    real period_ns;
    period_ns = 2.0e9 * PI / tone_rad;
    while (skew_ns > 0.5 * period_ns)
      skew_ns -= period_ns;
    while (skew_ns < -0.5 * period_ns)
      skew_ns += period_ns;
    return skew_ns;
  endfunction

  // node 1 over the input at the tone, from the model's equations
  function automatic real node_gain(input logic [2:0] code, input logic half_in);
    real w0, q, w;
    w0 = filter.w0_for(code, half_in);
    q = filter.q_for(code, half_in);
    w = tone_rad;
    return filter.GAIN * w * w0 / q / $sqrt((w0 * w0 - w * w) ** 2 + (w * w0 / q) ** 2);
  endfunction

  function automatic real node_phase(input logic [2:0] code, input logic half_in);
    real w0, q;
    w0 = filter.w0_for(code, half_in);
    q = filter.q_for(code, half_in);
    return 0.5 * PI - $atan2(tone_rad * w0 / q, w0 * w0 - tone_rad * tone_rad);
  endfunction

  function automatic real expected_skew_ns(input logic [2:0] code, input logic half_in);
    real node_ns, input_ns;
    node_ns = ($asin(node_offset / (AMPLITUDE * node_gain(code, half_in))) - node_phase(code, half_in))
              / tone_rad * 1.0e9 + node_delay_ns;
    input_ns = $asin(input_offset / AMPLITUDE) / tone_rad * 1.0e9 + input_delay_ns;
    return wrap_ns(node_ns - input_ns);
  endfunction

  // the slicers' error at trial code c, as a fraction of its w0: offset and delay mismatch
  // and the time resolution in phase, through the phase slope 2 q / w0
  function automatic real trial_error(input logic [2:0] code);
    real q, phase_error, delay_ns;
    q = filter.q_for(code, 1'b1);
    delay_ns = node_delay_ns - input_delay_ns;
    if (delay_ns < 0.0)
      delay_ns = -delay_ns;
    phase_error = tone_rad * (delay_ns + RESOLUTION_NS) * 1.0e-9
                  + $asin((input_offset < 0.0 ? -input_offset : input_offset) / AMPLITUDE)
                  + $asin((node_offset < 0.0 ? -node_offset : node_offset)
                          / (AMPLITUDE * node_gain(code, 1'b1)));
    return phase_error / (2.0 * q);
  endfunction

  // capacitance-midpoint rule: the largest c whose half-state w0 lies below the tone,
  // with the codes that the slicers' error allows on either side
  task automatic expected_codes(output int lowest, output int highest);
    real w0;
    lowest = 0;
    highest = 0;
    for (int code = 1; code < 8; code++) begin
      w0 = filter.w0_for(3'(code), 1'b1);
      if (w0 * (1.0 + trial_error(3'(code))) < tone_rad)
        lowest = code;
      if (w0 * (1.0 - trial_error(3'(code))) < tone_rad)
        highest = code;
    end
  endtask

  task automatic set_tone(input real rad);
    tone_rad = rad;
    tone_on = rad > 0.0;
  endtask

  // verilator lint_off ZERODLY
  task automatic wait_cycles(input int count);
    #(count * 2.0e9 * PI / tone_rad);
  endtask
  // verilator lint_on ZERODLY

  // one search from reset
  task automatic search(output int code, output int cycles, output bit finished);
    int first_edge;
    rst_n = 1'b0;
    wait_cycles(1);
    #17.3;
    check(trim === 3'b100 && half === 1'b0 && done === 1'b0 && slicer_en === 1'b0,
          $sformatf("during reset: trim %b, half %b, done %b, slicer_en %b", trim, half, done,
                    slicer_en));
    rst_n = 1'b1;
    first_edge = edges;
    fork
      wait (done === 1'b1);
      wait_cycles(2 * MAX_CYCLES);
    join_any
    disable fork;
    finished = done === 1'b1;
    cycles = edges - first_edge;
    code = int'(trim);
  endtask

  task automatic run_tone(input real rad, input string where);
    int code, cycles, lowest, highest, edges_at_done;
    bit finished;

    set_tone(rad);
    tones++;
    expected_codes(lowest, highest);
    search(code, cycles, finished);
    if (!finished) begin
      fail($sformatf("%s: done never rose (%0d cycles)", where, cycles));
      return;
    end
    if (cycles > worst_cycles)
      worst_cycles = cycles;
    check(cycles < MAX_CYCLES, $sformatf("%s: %0d cycles to done", where, cycles));
    check(code >= lowest && code <= highest,
          $sformatf("%s: code %03b, expected %03b to %03b", where, code[2:0], lowest[2:0],
                    highest[2:0]));
    check(half === 1'b0 && slicer_en === 1'b0,
          $sformatf("%s: after done half %b, slicer_en %b", where, half, slicer_en));

    edges_at_done = edges;
    wait_cycles(HOLD_CYCLES);
    check(done === 1'b1 && trim === 3'(code) && edges == edges_at_done,
          $sformatf("%s: %0d cycles after done trim %b, done %b, %0d clock edges", where, HOLD_CYCLES,
                    trim, done, edges - edges_at_done));
  endtask

  // every code's centre, both sides of each trial's midpoint, and beyond both ends
  task automatic sweep(input string slicers);
    real w0, margin;
    for (int code = 0; code < 8; code++)
      run_tone(filter.w0_for(3'(code), 1'b0),
               $sformatf("%s, centre of code %03b", slicers, code[2:0]));
    for (int code = 1; code < 8; code++) begin
      w0 = filter.w0_for(3'(code), 1'b1);
      tone_rad = w0;
      margin = trial_error(3'(code)) + CLEARANCE;
      run_tone(w0 * (1.0 - margin), $sformatf("%s, %.2f%% below the midpoint of trial %03b", slicers,
                                               100.0 * margin, code[2:0]));
      run_tone(w0 * (1.0 + margin), $sformatf("%s, %.2f%% above the midpoint of trial %03b", slicers,
                                               100.0 * margin, code[2:0]));
    end
    run_tone(filter.w0_for(3'b000, 1'b1) / RANGE_OUT, $sformatf("%s, below code 000", slicers));
    run_tone(filter.w0_for(3'b111, 1'b0) * RANGE_OUT, $sformatf("%s, above code 111", slicers));
  endtask

  // the rule needs each trial's midpoint between its two codes
  task automatic check_parameters();
    for (int code = 1; code < 8; code++)
      check(filter.w0_for(3'(code - 1), 1'b0) < filter.w0_for(3'(code), 1'b1)
            && filter.w0_for(3'(code), 1'b1) < filter.w0_for(3'(code), 1'b0),
            $sformatf("half-state w0 of code %03b is not between codes %03b and %03b", code[2:0],
                      3'(code - 1), code[2:0]));
  endtask

  // rst_n pulled low during the second trial, then a whole search
  task automatic reset_during_search();
    int code, cycles, lowest, highest, held_edges;
    bit finished;

    set_tone(filter.w0_for(3'b110, 1'b0));
    rst_n = 1'b0;
    wait_cycles(2);
    rst_n = 1'b1;
    held_edges = edges + dut.START_WAIT + dut.TRIAL_WAIT + dut.SAMPLES + 4;
    wait (edges == held_edges);
    #3.1;
    check(half === 1'b1 && done === 1'b0,
          $sformatf("reset during search: no trial under way (half %b, done %b)", half, done));
    rst_n = 1'b0;
    #0.001;
    check(trim === 3'b100 && half === 1'b0 && done === 1'b0 && slicer_en === 1'b0,
          $sformatf("reset during search: trim %b, half %b, done %b, slicer_en %b", trim, half, done,
                    slicer_en));
    held_edges = edges;
    wait_cycles(5);
    check(edges == held_edges && trim === 3'b100,
          $sformatf("reset during search: %0d clock edges and trim %b while held", edges - held_edges,
                    trim));

    expected_codes(lowest, highest);
    search(code, cycles, finished);
    check(finished && cycles < MAX_CYCLES && code >= lowest && code <= highest,
          $sformatf("search after a reset: done %b after %0d cycles, code %03b, expected %03b to %03b",
                    finished, cycles, code[2:0], lowest[2:0], highest[2:0]));
  endtask

  // pd during a search, then the search that it leaves behind; outcome is KEPT, RESTARTED
  // or EITHER, the last for pd on the very edge that raises done
  localparam int KEPT = 0;
  localparam int RESTARTED = 1;
  localparam int EITHER = 2;

  function automatic int search_edges();
    return dut.START_WAIT + 3 * (dut.TRIAL_WAIT + dut.SAMPLES) + 1;
  endfunction

  task automatic wait_edges(input int count, input string label);
    int target;
    target = edges + count;
    fork
      wait (edges >= target);
      wait_cycles(count + 2 * MAX_CYCLES);
    join_any
    disable fork;
    check(edges >= target, $sformatf("%s: %0d of %0d clock edges came", label, edges - target + count, count));
  endtask

  // pd rises offset_ns after the clock edge at_edge of the search, or with at_edge 0 that
  // long after done; with rewake it falls, and rises again during the wake wait
  // verilator lint_off ZERODLY
  task automatic pd_during_search(input logic [2:0] centre, input int at_edge, input real offset_ns,
                                  input bit rewake, input int outcome, input string where);
    int lowest, highest, start_edges, cycles, changed_edge;
    real period_ns, last_edge_ns, high_ns;
    logic [2:0] held_trim, changed_trim;
    logic held_half, changed_half;
    string label;

    set_tone(filter.w0_for(centre, 1'b0));
    period_ns = 2.0e9 * PI / tone_rad;
    label = $sformatf("pd %s, centre of code %03b", where, centre);
    expected_codes(lowest, highest);
    pd_runs++;

    rst_n = 1'b0;
    wait_cycles(1);
    #17.3;
    rst_n = 1'b1;

    if (at_edge == 0) begin
      fork
        wait (done === 1'b1);
        wait_cycles(2 * MAX_CYCLES);
      join_any
      disable fork;
      #(offset_ns);
    end else if (offset_ns < 0.0) begin
      wait_edges(at_edge - 1, label);
      last_edge_ns = $realtime;
      #(last_edge_ns + period_ns + offset_ns - $realtime);
    end else begin
      wait_edges(at_edge, label);
      #(offset_ns);
    end
    pd = 1'b1;

    // pd falls at a different phase of the tone in every run
    high_ns = 1000.0 + 0.37 * period_ns * pd_runs;
    #0.5;
    start_edges = edges;
    #(high_ns - 0.5);
    check(slicer_en === 1'b0 && edges == start_edges,
          $sformatf("%s: slicer_en %b and %0d clock edges while pd is high", label, slicer_en,
                    edges - start_edges));
    pd = 1'b0;
    if (rewake) begin
      wait_edges(dut.WAKE_WAIT / 2, label);
      #(0.3 * period_ns);
      pd = 1'b1;
      #(high_ns);
      pd = 1'b0;
    end

    if (done === 1'b1) begin
      pd_kept++;
      check(outcome != RESTARTED, $sformatf("%s: done high after pd", label));
      start_edges = edges;
      wait_cycles(HOLD_CYCLES);
      check(int'(trim) >= lowest && int'(trim) <= highest && half === 1'b0 && slicer_en === 1'b0
            && edges == start_edges,
            $sformatf("%s: kept code %03b, expected %03b to %03b, half %b, slicer_en %b, %0d clock edges",
                      label, trim, lowest[2:0], highest[2:0], half, slicer_en, edges - start_edges));
      return;
    end

    // restarted: the code and half hold through the wake wait, the search then reloads
    // 100 and runs as from reset; a clock edge on pd's fall may be lost to the reset, so
    // one more edge is allowed
    pd_restarts++;
    check(outcome != KEPT, $sformatf("%s: done low after pd", label));
    held_trim = trim;
    held_half = half;
    start_edges = edges;
    changed_edge = 0;
    fork
      while (done !== 1'b1) begin
        @(posedge clk);
        #1.0;
        if (changed_edge == 0 && (trim !== held_trim || half !== held_half)) begin
          changed_edge = edges - start_edges;
          changed_trim = trim;
          changed_half = half;
        end
      end
      wait_cycles(2 * MAX_CYCLES + dut.WAKE_WAIT);
    join_any
    disable fork;
    cycles = edges - start_edges - dut.WAKE_WAIT;
    if (done !== 1'b1) begin
      fail($sformatf("%s: done never rose after the wake (%0d cycles)", label, cycles));
      return;
    end
    if (cycles > worst_wake_cycles)
      worst_wake_cycles = cycles;
    check(changed_edge > dut.WAKE_WAIT
          && (changed_trim === 3'b100 && changed_half === 1'b0 || held_trim === 3'b100 && held_half === 1'b0),
          $sformatf("%s: trim %03b, half %b held for %0d edges after pd, then trim %03b, half %b",
                    label, held_trim, held_half, changed_edge - 1, changed_trim, changed_half));
    check(cycles >= search_edges() && cycles <= search_edges() + 1 && cycles < MAX_CYCLES,
          $sformatf("%s: done %0d cycles after the wake wait, a search takes %0d", label, cycles,
                    search_edges()));
    check(int'(trim) >= lowest && int'(trim) <= highest && half === 1'b0,
          $sformatf("%s: code %03b after the restart, expected %03b to %03b, half %b", label, trim,
                    lowest[2:0], highest[2:0], half));
  endtask
  // verilator lint_on ZERODLY

  // pd in every state, and about the last two edges of the search: the one that writes the
  // last code bit and the one that raises done
  function automatic real edge_offset_ns(input int k);
    case (k)
      0: return -1.0;
      1: return -0.5;
      2: return -0.1;
      3: return 0.0;
      4: return 0.1;
      5: return 0.5;
      default: return 1.0;
    endcase
  endfunction

  task automatic power_down();
    int done_edge;
    real offset_ns;
    done_edge = search_edges();
    pd_during_search(3'b010, 3, 37.0, 1'b0, RESTARTED, "in the start wait");
    pd_during_search(3'b101, dut.START_WAIT + dut.TRIAL_WAIT + dut.SAMPLES + 2, 41.0, 1'b0, RESTARTED,
                     "while a trial settles");
    pd_during_search(3'b010, dut.START_WAIT + 2 * dut.TRIAL_WAIT + dut.SAMPLES + 3, 53.0, 1'b0,
                     RESTARTED, "while lead is sampled");
    pd_during_search(3'b101, 5, 29.0, 1'b1, RESTARTED, "in the start wait, then in the wake wait");
    pd_during_search(3'b010, 0, 300.0, 1'b0, KEPT, "after done");
    for (int k = 0; k < 7; k += 3) begin
      offset_ns = edge_offset_ns(k);
      pd_during_search(3'b101, done_edge - 1, offset_ns, 1'b0, RESTARTED,
                       $sformatf("%.1f ns from the last code bit's edge", offset_ns));
    end
    for (int k = 0; k < 7; k++) begin
      offset_ns = edge_offset_ns(k);
      pd_during_search(k % 2 == 0 ? 3'b010 : 3'b101, done_edge, offset_ns, 1'b0,
                       offset_ns < 0.0 ? RESTARTED : offset_ns > 0.0 ? KEPT : EITHER,
                       $sformatf("%.1f ns from the edge that raises done", offset_ns));
    end
  endtask

  // static pins with search_en low, tone present
  task automatic pins_pass_through(input logic [2:0] pins);
    int start_edges;
    set_tone(filter.w0_for(3'b100, 1'b0));
    rst_n = 1'b0;
    search_en = 1'b0;
    trim_pins = pins;
    wait_cycles(2);
    rst_n = 1'b1;
    start_edges = edges;
    wait_cycles(MAX_CYCLES + 10);
    check(trim === pins && half === 1'b0 && done === 1'b0 && slicer_en === 1'b0 && edges == start_edges,
          $sformatf("search_en low, pins %b: trim %b, half %b, done %b, slicer_en %b, %0d clock edges",
                    pins, trim, half, done, slicer_en, edges - start_edges));
    search_en = 1'b1;
  endtask

  // no tone, so no clock
  task automatic no_tone();
    int start_edges;
    set_tone(filter.w0_for(3'b100, 1'b0));
    rst_n = 1'b0;
    wait_cycles(2);
    tone_on = 1'b0;
    wait_cycles(5);
    rst_n = 1'b1;
    start_edges = edges;
    wait_cycles(2 * MAX_CYCLES);
    // a quiet input above the input slicer's offset gives one edge when the slicers start
    check(trim === 3'b100 && half === 1'b0 && done === 1'b0 && edges - start_edges <= 1,
          $sformatf("no tone: trim %b, half %b, done %b, %0d clock edges", trim, half, done,
                    edges - start_edges));
  endtask

  initial begin
    void'($value$plusargs("corner=%s", corner));
    rst_n = 1'b0;
    check_parameters();

    // equal slicers
    input_offset = 0.0;
    node_offset = 0.0;
    input_delay_ns = 0.3;
    node_delay_ns = 0.3;
    sweep("equal slicers");

    // offset and delay mismatch
    input_offset = 0.5e-3;
    node_offset = -0.5e-3;
    input_delay_ns = 0.28;
    node_delay_ns = 0.34;
    sweep("mismatched slicers");

    // the same mismatch reversed
    input_offset = -0.5e-3;
    node_offset = 0.5e-3;
    input_delay_ns = 0.34;
    node_delay_ns = 0.28;
    sweep("reversed mismatch");

    reset_during_search();
    power_down();
    pins_pass_through(3'b011);
    pins_pass_through(3'b110);
    no_tone();

    check(input_late == 0 && node_late == 0,
          $sformatf("slicer models met %0d and %0d crossings too late to place", input_late, node_late));

    $display("tones = %0d", tones);
    $display("checks = %0d", checks);
    $display("cycles_to_done = %0d", worst_cycles);
    $display("worst_edge_error_ps = %.3f", 1.0e3 * worst_edge_ns);
    $display("pd_runs = %0d", pd_runs);
    $display("pd_restarts = %0d", pd_restarts);
    $display("pd_kept = %0d", pd_kept);
    $display("cycles_after_wake = %0d", worst_wake_cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
