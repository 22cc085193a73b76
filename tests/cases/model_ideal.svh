// Known answer for the model testbenches, written by hand: gain 0.9, trim codes spaced by
// 10% from 8 MHz with q 0.7071 (codes 000 to 011) and 1.2 (codes 100 to 111), 150 uV rms
// of noise and a 0.8 V common mode.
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
  .NOISE_UVRMS(150.0), \
  .OUT_CM(0.8)
