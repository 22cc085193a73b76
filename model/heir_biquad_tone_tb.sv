`timescale 1ns / 1ps

// Response at every trim code from tones of a whole number of steps a period. Needs
// `HEIR_BIQUAD_PARAMS from a parameter file compiled ahead of this one.
module heir_biquad_tone_tb;

  localparam real STEP_NS = 1.0;
  localparam real IN_CM = 0.9;
  localparam real AMPLITUDE = 0.1;
  localparam int SETTLE_STEPS = 400;
  localparam int WINDOW_STEPS = 500;
  localparam real TOLERANCE = 0.02;
  localparam real PI = 3.14159265358979;

  // a reference tone for the gain, then 40 a decade from 1 MHz to 30 MHz
  localparam real REFERENCE_HZ = 100.0e3;
  localparam real GRID_START_HZ = 1.0e6;
  localparam int GRID_POINTS = 60;

  real inp = IN_CM;
  real inn = IN_CM;
  logic [2:0] trim = 3'b100;
  logic half = 1'b0;
  real outp, outn, bandp, bandn, vcm;

  int errors = 0;
  int tones = 0;

  heir_biquad #(`HEIR_BIQUAD_PARAMS, .NOISE(1'b0), .STEP_NS(STEP_NS)) dut (
    .inp(inp), .inn(inn), .trim(trim), .half(half), .outp(outp), .outn(outn), .bandp(bandp),
    .bandn(bandn), .vcm(vcm));

  // relative distance of a measured response, at the output or at node 1, from the one
  // the equations give
  function automatic real response_error(input logic [2:0] code, input real freq, input bit band,
                                         input real h_re, input real h_im);
    real w0, q, w, den_re, den_im, den, want_re, want_im;
    w0 = dut.w0_for(code);
    q = dut.q_for(code);
    w = 2.0 * PI * freq;
    den_re = w0 * w0 - w * w;
    den_im = w * w0 / q;
    den = den_re * den_re + den_im * den_im;
    if (band) begin
      want_re = dut.GAIN * w * w0 / q * den_im / den;
      want_im = dut.GAIN * w * w0 / q * den_re / den;
    end else begin
      want_re = dut.GAIN * w0 * w0 * den_re / den;
      want_im = -dut.GAIN * w0 * w0 * den_im / den;
    end
    return $sqrt(((h_re - want_re) ** 2 + (h_im - want_im) ** 2)
                 / (want_re * want_re + want_im * want_im));
  endfunction

  // the input is set half a step ahead of the model's update and both are read half a
  // step after it, so each output sample pairs with the input sample it took
  task automatic measure_tone(input int fd, input logic [2:0] code, input int period_steps);
    real sine[], cosine[];
    real freq, vin, vout, in_re, in_im, out_re, out_im, h_re, h_im, magnitude;
    real band_re, band_im, node_re, node_im;
    int window_steps, index;

    sine = new[period_steps];
    cosine = new[period_steps];
    for (int k = 0; k < period_steps; k++) begin
      sine[k] = $sin(2.0 * PI * k / period_steps);
      cosine[k] = $cos(2.0 * PI * k / period_steps);
    end
    freq = 1.0e9 / (period_steps * STEP_NS);
    window_steps = period_steps * ((WINDOW_STEPS + period_steps - 1) / period_steps);
    in_re = 0.0;
    in_im = 0.0;
    out_re = 0.0;
    out_im = 0.0;
    band_re = 0.0;
    band_im = 0.0;

    for (int k = 0; k < SETTLE_STEPS + window_steps; k++) begin
      index = (k + 1) % period_steps;
      vin = AMPLITUDE * sine[index];
      inp = IN_CM + 0.5 * vin;
      inn = IN_CM - 0.5 * vin;
      #(STEP_NS);
      // the two outputs are rounded apart, so their sum is compared within a nanovolt
      if (vcm != dut.OUT_CM || outp + outn > 2.0 * dut.OUT_CM + 1.0e-9
          || outp + outn < 2.0 * dut.OUT_CM - 1.0e-9) begin
        errors++;
        $display("error: common mode %.6g, outputs %.6g and %.6g, against %.6g", vcm, outp, outn,
                 dut.OUT_CM);
      end
      if (bandp + bandn > 2.0 * dut.OUT_CM + 1.0e-9 || bandp + bandn < 2.0 * dut.OUT_CM - 1.0e-9) begin
        errors++;
        $display("error: node 1 outputs %.6g and %.6g about %.6g", bandp, bandn, dut.OUT_CM);
      end
      if (k >= SETTLE_STEPS) begin
        vout = outp - outn;
        in_re += vin * cosine[index];
        in_im -= vin * sine[index];
        out_re += vout * cosine[index];
        out_im -= vout * sine[index];
        band_re += (bandp - bandn) * cosine[index];
        band_im -= (bandp - bandn) * sine[index];
      end
    end

    magnitude = in_re * in_re + in_im * in_im;
    h_re = (out_re * in_re + out_im * in_im) / magnitude;
    h_im = (out_im * in_re - out_re * in_im) / magnitude;
    $fdisplay(fd, "%0d %.9e %.9e %.9e", code, freq, h_re, h_im);

    if (response_error(code, freq, 1'b0, h_re, h_im) > TOLERANCE) begin
      errors++;
      $display("error: code %b at %.4g Hz: response %.5g, %.5g is %.3g from the equations",
               code, freq, h_re, h_im, response_error(code, freq, 1'b0, h_re, h_im));
    end

    node_re = (band_re * in_re + band_im * in_im) / magnitude;
    node_im = (band_im * in_re - band_re * in_im) / magnitude;
    if (response_error(code, freq, 1'b1, node_re, node_im) > TOLERANCE) begin
      errors++;
      $display("error: code %b at %.4g Hz: node 1 response %.5g, %.5g is %.3g from the equations",
               code, freq, node_re, node_im, response_error(code, freq, 1'b1, node_re, node_im));
    end
    tones++;
  endtask

  initial begin
    int fd;
    fd = $fopen("tones.txt", "w");
    if (fd == 0)
      $fatal(1, "cannot write tones.txt");
    $fdisplay(fd, "code frequency re im");

    #(0.5 * STEP_NS);
    for (int code = 0; code < 8; code++) begin
      trim = 3'(code);
      measure_tone(fd, trim, $rtoi(1.0e9 / (REFERENCE_HZ * STEP_NS) + 0.5));
      for (int k = 0; k < GRID_POINTS; k++)
        measure_tone(fd, trim, $rtoi(1.0e9 / (GRID_START_HZ * 10.0 ** (k / 40.0) * STEP_NS) + 0.5));
    end
    $fclose(fd);

    $display("tones_checked = %0d", tones);
    $display("model_step_ns = %g", STEP_NS);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
