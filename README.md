# Heir-Biquad

Heir-Biquad is a fully differential 10 MHz second-order Butterworth gm-C low-pass filter on
SKY130, the anti-alias filter ahead of a processor's supply-droop monitor ADC. A
self-biased beta multiplier holds the transconductance of every gm cell to a fixed multiple
of 1/R from one res_high_po resistor, so the corner frequency follows the product of that
resistor and the MIM capacitance instead of mobility and threshold. A 3-bit capacitor trim
on static pins switches about 10% of the node capacitance a step near mid-scale, which
moves the corner by about 11% a step.

```
              node 1 (C1)                      node 2 (C2 = out)
 inp/inn --[G1]--+--------------[G3]---------------+----+-- outp/outn
                 |  [GQ] damping, node 1 to itself  |    |
                 +<-------------[G2]----------------+    +-- next stage
              [CMFB1]  [cap x2]                 [CMFB2] [cap x6]
                 |                                  |
             heir_bias (beta multiplier, R) --vbp/vbn--> every cell
             heir_vcm  (replica of tail and input) --vcm--> CMFBs, driver
```

## Results

Every figure below comes from the schematic (estimated wire loads, no extracted layout
yet) in one `signoff run signoff/heir_biquad.toml`, which simulates the five corners of the
specification and 16 fixed-seed mismatch samples at tt. The bench column names the deck
in benches/ that made the figure. The whole circuit, bias core included, runs as
transistors in every bench.

| Row | Limit | Bench | tt | Worst corner |
|---|---|---|---|---|
| Corner frequency, trim 100 | 7 to 13 MHz | ac | 9.62 MHz | 7.20 MHz at ss_rchigh_hot, 12.68 MHz at ff_rclow_cold |
| Corner frequency over mismatch | 7 to 13 MHz | ac | 9.28 to 9.79 MHz | |
| Drift, 0 to 105 C | at most 10% (stretch 5%) | drift | 8.46% | |
| Output noise, 1 kHz to 20 MHz | at most 200 uV (stretch 150) | noise | 160 uV | 187 uV at ff_rclow_hot |
| HD3, 1 MHz, 200 mVpp | at most -40 dBc | tone | -49.5 dBc | -43.1 dBc at ss_rchigh_cold |
| Gain at 1 MHz from power-up | within 0.5 dB (tt), 1 dB | tone | -0.08 dB | -0.23 dB at ff_rclow_hot |
| Supply power | at most 1.2 mW | tone | 0.71 mW | |
| CMFB phase margin | at least 55 degrees | cmfb | 76 degrees | 75 degrees at ff_rclow_cold |
| Bias core loop gain | below 1 | biasloop | 0.63 | 0.66 at ff_rclow_hot |
| Bias settling after 1.62 V | at most 2 us | startup | 0 us | 0 us at every corner and sample |
| Q, trim 100 (project row) | 0.69 to 0.73 | ac | 0.707 | |
| Reference current (project row) | 14 to 41 uA | startup | 22.9 uA | 17.3 at ss_rchigh_cold, 36.0 at ff_rclow_hot |
| Model corner frequency | within 3% | model | not built | |

The drift and the noise miss their stretch rows. Two planted faults in tests/faults/ (the
core resistor on the narrow device, and the integrator capacitors swapped) each turn a
passing row into a failing one in the same run. The rows that are not met yet, and the
parts not built yet (the real-number model, the drawn core with its layout fault, and the
datasheet), are listed in signoff/pending, which CI prints.

## Design

The transfer function is gm^2 / (C1 C2 s^2 + gm C2 s + gm^2), with C2 about twice C1 in
total so that Q is 0.707. Each cell is one SPICE subcircuit in cells/, and
cells/heir_biquad.sp wires them.

| Cell | Contents |
|---|---|
| heir_bias | 1:4 beta multiplier (W=15 L=4 units, R of 4.1 kOhm), cascoded PMOS mirrors, current-injection start-up, vbp and vbn |
| heir_gm | NMOS input pair (a copy of the narrow bias device), L=4 tail, PMOS loads split into a fixed part on vbp and a controlled part on vcmfb |
| heir_cmfb | 2 MOhm resistive sense with MIM shunts, NMOS error pair with a folded output into the vcmfb diode |
| heir_cap | one side's MIM (5 fixed and 7 trim units of 79 fF) with binary trim switches and their inverters |
| heir_vcm | vcm from a replica of the input device over a triode tail replica |

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, 200 mVpp differential full scale |
| outp, outn | output | node 2, common mode near vcm, drives a buffered ADC input |
| vcm | output | common-mode level for the driving stage, gates only |
| trim2, trim1, trim0 | input | static capacitor trim, 100 is mid-scale, a higher code raises the corner |
| vdd, vss | supply | 1.62 to 1.98 V |

## Use

Set-up and the main job (Python packages, then the configuration check and one bench at
one corner):

    make setup build sim BENCH=tone CORNER=tt

Tests (measurement tests, then `signoff run` on every configuration in signoff/):

    make test

`make trim` prints the corner frequency at all eight trim codes at tt.

## Tools

The project needs ngspice, Python 3 with NumPy and pytest, and `signoff`, the sign-off
command installed on the design machines, which holds every figure to the locked rows in
signoff/heir_biquad.limits.toml. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

Design notes are in doc/design_review.rst (the review of the plan and its runs) and
doc/failures.rst (each design failure met so far, with its cause and fix).
