`timescale 1ns / 1ps

// Output noise of one model instance at code 100, inputs shorted. Needs
// `HEIR_BIQUAD_PARAMS from a parameter file compiled ahead of this one.
module heir_biquad_noise_record #(
  parameter real STEP_NS = 1.0,
  parameter int unsigned SEED = 1,
  parameter string FILE_NAME = "noise.txt"
);

  localparam real IN_CM = 0.9;
  localparam real SETTLE_NS = 1000.0;
  localparam real RECORD_NS = 200000.0;
  localparam real TOLERANCE = 0.10;

  real quiet = IN_CM;
  logic [2:0] trim = 3'b100;
  logic half = 1'b0;
  real outp, outn, bandp, bandn, vcm;

  int errors = 0;
  bit done = 1'b0;

  heir_biquad #(`HEIR_BIQUAD_PARAMS, .STEP_NS(STEP_NS), .SEED(SEED)) dut (
    .inp(quiet), .inn(quiet), .trim(trim), .half(half), .outp(outp), .outn(outn), .bandp(bandp),
    .bandn(bandn), .vcm(vcm));

  initial begin
    int fd, count;
    real sample, sum_squares, rms;

    fd = $fopen(FILE_NAME, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", FILE_NAME);
    $fdisplay(fd, "step_s = %.9e", STEP_NS * 1.0e-9);
    #(SETTLE_NS + 0.5 * STEP_NS);

    count = $rtoi(RECORD_NS / STEP_NS);
    sum_squares = 0.0;
    for (int k = 0; k < count; k++) begin
      sample = outp - outn;
      $fdisplay(fd, "%.9e", sample);
      sum_squares += sample * sample;
      if (vcm != dut.OUT_CM || bandp + bandn > 2.0 * dut.OUT_CM + 1.0e-9
          || bandp + bandn < 2.0 * dut.OUT_CM - 1.0e-9)
        errors++;
      #(STEP_NS);
    end
    $fclose(fd);

    // the whole band holds about 2% more than 1 kHz to 20 MHz, well inside the tolerance
    rms = $sqrt(sum_squares / count) * 1.0e6;
    if (dut.NOISE_UVRMS > 0.0
        && (rms > (1.0 + TOLERANCE) * dut.NOISE_UVRMS || rms < (1.0 - TOLERANCE) * dut.NOISE_UVRMS)) begin
      errors++;
      $display("error: %s holds %.4g uV rms against %.4g uV", FILE_NAME, rms, dut.NOISE_UVRMS);
    end
    done = 1'b1;
  end

endmodule
