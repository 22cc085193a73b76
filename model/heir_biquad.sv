`timescale 1ns / 1ps

// Real-number model of the Heir-Biquad low-pass filter. The differential path is the
// filter's own two-integrator loop,
//
//   dv1/dt   = w0 * (gain * (vin + e) - vout) - w0 / q * v1
//   dvout/dt = w0 * v1
//
// integrated with the trapezoidal rule every STEP_NS. w0 and q follow the trim code and
// the half-LSB unit (half), which the power-on search switches in for its trial codes.
// v1 is q times node 1, the band-pass node, so bandp and bandn carry v1 / q.
// e is the input-referred noise, seeded white samples whose density is chosen so that
// vout carries NOISE_UVRMS rms between 1 kHz and 20 MHz at code 100. Its density
// is held at the other codes, so the output noise moves with the band as it does in
// the transistors. The per-corner values come from model/params/CORNER.svh; without
// them the model is an ideal 10 MHz Butterworth filter with no trim and no noise.
// Supplies are not modelled.
module heir_biquad #(
  parameter real GAIN = 1.0,
  parameter real W0_C0 = 6.283185307e7,
  parameter real W0_C1 = 6.283185307e7,
  parameter real W0_C2 = 6.283185307e7,
  parameter real W0_C3 = 6.283185307e7,
  parameter real W0_C4 = 6.283185307e7,
  parameter real W0_C5 = 6.283185307e7,
  parameter real W0_C6 = 6.283185307e7,
  parameter real W0_C7 = 6.283185307e7,
  parameter real Q_C0 = 0.7071067812,
  parameter real Q_C1 = 0.7071067812,
  parameter real Q_C2 = 0.7071067812,
  parameter real Q_C3 = 0.7071067812,
  parameter real Q_C4 = 0.7071067812,
  parameter real Q_C5 = 0.7071067812,
  parameter real Q_C6 = 0.7071067812,
  parameter real Q_C7 = 0.7071067812,
  parameter real W0_H0 = 6.283185307e7,
  parameter real W0_H1 = 6.283185307e7,
  parameter real W0_H2 = 6.283185307e7,
  parameter real W0_H3 = 6.283185307e7,
  parameter real W0_H4 = 6.283185307e7,
  parameter real W0_H5 = 6.283185307e7,
  parameter real W0_H6 = 6.283185307e7,
  parameter real W0_H7 = 6.283185307e7,
  parameter real Q_H0 = 0.7071067812,
  parameter real Q_H1 = 0.7071067812,
  parameter real Q_H2 = 0.7071067812,
  parameter real Q_H3 = 0.7071067812,
  parameter real Q_H4 = 0.7071067812,
  parameter real Q_H5 = 0.7071067812,
  parameter real Q_H6 = 0.7071067812,
  parameter real Q_H7 = 0.7071067812,
  parameter real NOISE_UVRMS = 0.0,
  parameter real OUT_CM = 0.9,
  parameter bit NOISE = 1'b1,
  parameter real STEP_NS = 1.0,
  parameter int unsigned SEED = 1
) (
  input  real        inp,
  input  real        inn,
  input  logic [2:0] trim,
  input  logic       half,
  output real        outp,
  output real        outn,
  output real        bandp,
  output real        bandn,
  output real        vcm
);

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_NS * 1.0e-9;
  localparam real BAND_LOW = 1.0e3;
  localparam real BAND_HIGH = 20.0e6;
  localparam int BAND_POINTS = 4000;

  // integrator states, differential volts
  real v1, vout;

  real u_last, noise_sigma, w0, q;
  bit [63:0] random_state;
  bit bad_code_seen;
  bit bad_half_seen;

  function automatic real w0_for(input logic [2:0] code, input logic half_in = 1'b0);
    case ({half_in, code})
      4'b0000: return W0_C0;
      4'b0001: return W0_C1;
      4'b0010: return W0_C2;
      4'b0011: return W0_C3;
      4'b0100: return W0_C4;
      4'b0101: return W0_C5;
      4'b0110: return W0_C6;
      4'b0111: return W0_C7;
      4'b1000: return W0_H0;
      4'b1001: return W0_H1;
      4'b1010: return W0_H2;
      4'b1011: return W0_H3;
      4'b1100: return W0_H4;
      4'b1101: return W0_H5;
      4'b1110: return W0_H6;
      default: return W0_H7;
    endcase
  endfunction

  function automatic real q_for(input logic [2:0] code, input logic half_in = 1'b0);
    case ({half_in, code})
      4'b0000: return Q_C0;
      4'b0001: return Q_C1;
      4'b0010: return Q_C2;
      4'b0011: return Q_C3;
      4'b0100: return Q_C4;
      4'b0101: return Q_C5;
      4'b0110: return Q_C6;
      4'b0111: return Q_C7;
      4'b1000: return Q_H0;
      4'b1001: return Q_H1;
      4'b1010: return Q_H2;
      4'b1011: return Q_H3;
      4'b1100: return Q_H4;
      4'b1101: return Q_H5;
      4'b1110: return Q_H6;
      default: return Q_H7;
    endcase
  endfunction

  // integral of |h|^2 over the noise band for a unity-gain biquad, Hz
  function automatic real band_power(input real w0_rad, input real q_value);
    real f0, log_step, f, x, total;
    f0 = w0_rad / (2.0 * PI);
    log_step = $ln(BAND_HIGH / BAND_LOW) / BAND_POINTS;
    total = 0.0;
    for (int k = 0; k < BAND_POINTS; k++) begin
      f = BAND_LOW * $exp((k + 0.5) * log_step);
      x = f / f0;
      total += f * log_step / ((1.0 - x * x) ** 2 + (x / q_value) ** 2);
    end
    return total;
  endfunction

  // xorshift64, so that a seed gives the same draw in every simulator
  function real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  initial begin
    if (STEP_NS <= 0.0)
      $fatal(1, "heir_biquad: STEP_NS must be positive");
    for (int state = 0; state < 16; state++)
      if (w0_for(3'(state), state >= 8) * STEP > 0.2)
        $warning("heir_biquad: a %0.3g ns step is too coarse for w0 = %0.4g rad/s at code %0d, half %0d",
                 STEP_NS, w0_for(3'(state), state >= 8), state % 8, state / 8);

    v1 = 0.0;
    vout = 0.0;
    u_last = 0.0;
    w0 = W0_C4;
    q = Q_C4;
    random_state = 64'h9e3779b97f4a7c15 ^ 64'(SEED);
    bad_code_seen = 1'b0;
    bad_half_seen = 1'b0;

    // a white sequence of variance sigma^2 a step has a two-sided density sigma^2 * STEP
    noise_sigma = 0.0;
    if (NOISE && NOISE_UVRMS > 0.0)
      noise_sigma = NOISE_UVRMS * 1.0e-6
                    / (GAIN * $sqrt(2.0 * STEP * band_power(W0_C4, Q_C4)));

    outp = OUT_CM;
    outn = OUT_CM;
    bandp = OUT_CM;
    bandn = OUT_CM;
    vcm = OUT_CM;
  end

  // trapezoidal step: (I - STEP A / 2) x' = (I + STEP A / 2) x + STEP B (u + u') / 2
  always #(STEP_NS) begin
    real u, a, b, r1, r2;

    if ($isunknown(trim)) begin
      if (!bad_code_seen)
        $error("heir_biquad: trim code %b is unknown; the last code is kept", trim);
      bad_code_seen = 1'b1;
    end else if ($isunknown(half)) begin
      if (!bad_half_seen)
        $error("heir_biquad: half is %b; the last code is kept", half);
      bad_half_seen = 1'b1;
    end else begin
      w0 = w0_for(trim, half);
      q = q_for(trim, half);
    end

    u = inp - inn;
    if (noise_sigma > 0.0)
      u += noise_sigma * gaussian();

    a = 0.5 * STEP * w0;
    b = a / q;
    r1 = (1.0 - b) * v1 - a * vout + a * GAIN * (u_last + u);
    r2 = a * v1 + vout;
    v1 = (r1 - a * r2) / (1.0 + b + a * a);
    vout = r2 + a * v1;
    u_last = u;

    outp = OUT_CM + 0.5 * vout;
    outn = OUT_CM - 0.5 * vout;
    bandp = OUT_CM + 0.5 * v1 / q;
    bandn = OUT_CM - 0.5 * v1 / q;
  end

endmodule
