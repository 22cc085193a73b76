// Known answer for the model testbenches, written by hand: gain 0.9, trim codes spaced by
// 10% from 8 MHz with q 0.7071 (codes 000 to 011) and 1.2 (codes 100 to 111), 150 uV rms
// of noise and a 0.8 V common mode. With the half unit in, each code's capacitance lies
// midway to the code below (w0 2 / 2.1 of the code's own), with q 0.75 and 1.1.
`define HEIR_BIQUAD_PARAMS \
  .GAIN(0.9), \
  .W0_C0(5.026548246e+07), \
  .W0_C1(5.529203071e+07), \
  .W0_C2(6.082123378e+07), \
  .W0_C3(6.690335716e+07), \
  .W0_C4(7.359369287e+07), \
  .W0_C5(8.095306216e+07), \
  .W0_C6(8.904836838e+07), \
  .W0_C7(9.795320521e+07), \
  .Q_C0(0.7071067812), \
  .Q_C1(0.7071067812), \
  .Q_C2(0.7071067812), \
  .Q_C3(0.7071067812), \
  .Q_C4(1.2), \
  .Q_C5(1.2), \
  .Q_C6(1.2), \
  .Q_C7(1.2), \
  .W0_H0(4.787188805e+07), \
  .W0_H1(5.265907686e+07), \
  .W0_H2(5.792498455e+07), \
  .W0_H3(6.371748300e+07), \
  .W0_H4(7.008923130e+07), \
  .W0_H5(7.709815443e+07), \
  .W0_H6(8.480796987e+07), \
  .W0_H7(9.328876686e+07), \
  .Q_H0(0.75), \
  .Q_H1(0.75), \
  .Q_H2(0.75), \
  .Q_H3(0.75), \
  .Q_H4(1.1), \
  .Q_H5(1.1), \
  .Q_H6(1.1), \
  .Q_H7(1.1), \
  .NOISE_UVRMS(150.0), \
  .OUT_CM(0.8)
