`timescale 1ns / 1ps

// Slicer on a sampled differential level. Each crossing of the offset is placed between
// the two samples that straddle it by linear interpolation, and the output switches at
// that time plus delay_ns plus LATENCY_NS. A crossing is only seen a sample after it
// happens, so every slicer model carries the same LATENCY_NS, which cancels at the
// arbiter and only shifts the clock.
module heir_slicer_model #(
  parameter real LATENCY_NS = 1.0
) (
  input  real  level,
  input  real  sample_ns,
  input  real  offset,
  input  real  delay_ns,
  input  logic enable,
  output logic out,
  output real  rise_ns,
  output int   late_edges
);

  real last_level, last_ns;
  bit started;
  logic raw;


  assign out = raw & enable;

  // verilator lint_off ZERODLY
  task automatic switch_at(input logic value, input real at_ns);
    #(at_ns + LATENCY_NS - $realtime);
    raw = value;
    if (value)
      rise_ns = at_ns;
  endtask
  // verilator lint_on ZERODLY

  initial begin
    last_level = 0.0;
    last_ns = 0.0;
    started = 1'b0;
    raw = 1'b0;
    rise_ns = 0.0;
    late_edges = 0;
  end

  initial forever begin
    real cross_ns;
    @(sample_ns);
    if (started && ((last_level < offset) != (level < offset))) begin
      cross_ns = last_ns + (offset - last_level) / (level - last_level) * (sample_ns - last_ns)
                 + delay_ns;
      if (cross_ns + LATENCY_NS < $realtime)
        late_edges++;
      else
        fork
          switch_at(level >= offset, cross_ns);
        join_none
    end
    last_level = level;
    last_ns = sample_ns;
    started = 1'b1;
  end

endmodule
