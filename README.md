# Heir-Biquad

Heir-Biquad is a fully differential 10 MHz second-order Butterworth gm-C low-pass filter on
SKY130, the anti-alias filter ahead of a processor's supply-droop monitor ADC. A
self-biased beta multiplier holds the transconductance of every gm cell to a fixed multiple
of 1/R from one res_high_po resistor, so the corner frequency follows the product of that
resistor and the MIM capacitance instead of mobility and threshold. A 3-bit capacitor trim
switches about 10% of each node's capacitance a step near mid-scale, set from static pins or
by a power-on search against a 9.94 MHz reference tone at the input.

```
              node 1 (C1)                      node 2 (C2 = out)
 inp/inn --[G1]--+--------------[G3]---------------+----+-- outp/outn
    |            |  [GQ] damping, node 1 to itself  |    |
    |            +<-------------[G2]----------------+    +-- next stage
    |         [CMFB1]  [cap x3]                 [CMFB2] [cap x6] [gatecap]
    |            |
 [slicer]    [slicer]        power-on search: ref_clk, lead --> heir_trim_search (RTL)
    +--> ref_clk ---> [arbiter] --> lead          trim2..0, th, slicer_en <--+
                 node1_clk --^
             heir_bias (beta multiplier, R) --vbp/vbn--> every cell
             heir_vcm  (replica of tail and input) --vcm--> CMFBs, driver
```

## Results

The figures come from `signoff run signoff/heir_biquad.toml`, as `.ci/run` runs it on a fresh
clone (SIGNOFF PASS, 22 minutes for the whole of CI on 8 cores). The drawn core (heir_bias,
heir_gm and heir_cmfb) is simulated from the netlists that Magic extracts from its layouts,
and heir_cap, heir_vcm, heir_slicer, heir_arbiter and heir_gatecap from their schematics.
The run covers the five locked corners, fc and noise at both 1.62 and 1.98 V, and 16
fixed-seed mismatch samples where a row asks for them. The margin is taken at the worst
figure.

| Row | Limit | Bench | tt | Worst, where | Margin |
|---|---|---|---|---|---|
| Corner frequency, trim 100 | 7 to 13 MHz | ac | 9.53 (1.62 V), 9.57 (1.98 V) MHz | 7.58 MHz, ss_rchigh_hot 1.62 V; 11.95 MHz, sf_rclow_cold 1.98 V | 8.3%, 8.1% |
| Corner frequency over mismatch | 7 to 13 MHz | ac | 9.47 to 9.66 MHz | 7.54 MHz, ss_rchigh_hot; 12.05 MHz, sf_rclow_cold | 7.7%, 7.3% |
| Drift, 0 to 105 C | at most 10% (stretch 5%) | drift | 6.77% | | 3.2 points |
| Output noise, 1 kHz to 20 MHz | at most 200 uV (stretch 150) | noise | 161 uV | 189.0 uV, fs_rclow_hot 1.98 V | 5.5% |
| HD3, 1 MHz, 200 mVpp | at most -40 dBc | tone | -49.1 dBc | -42.4 dBc, ff_rchigh_cold | 2.4 dB |
| Gain at 1 MHz from power-up | within 0.5 dB (tt), 1 dB | tone | -0.09 dB | -0.25 dB, fs_rclow_hot | 0.41 dB, 0.75 dB |
| Supply power, slicers off | at most 1.2 mW | tone | 1.01 mW | | 16% |
| CMFB phase margin | at least 55 degrees | cmfb | 80.9 degrees | 75.8 degrees, sf_rclow_cold | 20.8 degrees |
| Bias core loop gain | below 1 | biasloop | 0.637 | 0.648, sf_rclow_cold; 0.639 over mismatch | 35% |
| Bias settling after 1.62 V | at most 2 us | startup | 0 us | 0 us at every corner and sample | 2 us |
| Trimmed corner frequency | 9 to 11 MHz | trimsearch | 10.54 MHz (code 101) | 9.48 MHz, fs_rclow_hot | 5.3% |
| Trimmed corner frequency over mismatch | 9 to 11 MHz | trimsearch | 9.50 to 10.63 MHz | 9.50 MHz, ss_rchigh_hot; 10.89 MHz, ss_rchigh_hot sample 5 | 5.6%, 1.0% |
| Logic bench failures | 0 | logic | 0 of 7380 checks | | |
| Unknown outputs after reset | 0 | logic | 0 of 2632 checks | | |
| Setup slack, slow and fast library | at least 0 ns | flow | | 19.21 ns slow, 19.66 ns fast | 19.2 ns |
| Hold slack, slow and fast library | at least 0 ns | flow | | 0.88 ns slow, 0.20 ns fast | 0.20 ns |
| Routing and antenna violations | 0 | flow | 0 and 0 | | |
| Model corner frequency against the transistors, codes 000, 100, 111 | at most 3% | model | 0.11% | 0.13%, sf_rclow_cold | 2.9 points |
| Q, trim 100 (project) | 0.69 to 0.73 | ac | 0.718 | | 0.012 |
| Q at every trim code (project) | 0.69 to 0.73 | trim | 0.7176 to 0.7187 | | 0.011 |
| Q at every code and corner (project) | 0.69 to 0.725 | trim | | 0.6930, fs_rclow_hot 000; 0.7203, sf_rclow_cold 000 | 0.0030, 0.0047 |
| Search code against the code nearest 10 MHz (project) | within 1 | trimsearch | +1 | +1 tt, -1 fs_rclow_hot | 0 |
| Search with the tone at 100 mVpp (project) | 9 to 11 MHz | trimsearch | 9.57 MHz (code 100) | | 5.9% |
| CMFB DC loop gain (project) | at least 10 | cmfb | 44 and 219 | 11.6, fs_rclow_hot node 1 | 16% |
| Reference current (project) | 14 to 41 uA | startup | 22.3 uA | 16.4 uA, ff_rchigh_cold; 37.1 uA, fs_rclow_hot | 17%, 10% |
| Reference current over mismatch (project) | 14 to 41 uA | startup | 22.0 to 22.9 uA | | 44% |
| Trim reach, code 111 (project) | at least 10 MHz at ss_rchigh_hot | trim | | 10.92 MHz | 9.2% |
| Trim reach, code 000 (project) | at most 10 MHz at sf_rclow_cold | trim | | 8.82 MHz | 12% |
| Largest trim step (project) | at most 15% | trim | 12.9% | | 2.1 points |
| Supply term (project, stretch) | at most 0.5% | supply | 0.47% | 5.1%, fs_rclow_hot | missed at four corners |
| Model Q, trim 100 (project) | 0.69 to 0.73 | model | 0.718 | | 0.012 |
| Model noise against the transistors' (project) | within 10% | model | -1.9% | -2.0%, ss_rchigh_hot | 8.0 points |
| Model parameters against the committed files (project) | at most 1% | model | 1e-8% | 3e-8%, sf_rclow_cold | 1 point |

The drift, the noise and the supply term miss their stretch rows, which gate nothing. The
supply term's attempts are in doc/failures.rst. signoff/pending is empty. Every planted fault
is caught: the resistor on the narrow device (spec:iref, 110 to 249 uA), the swapped
integrator capacitors (spec:fc, 14.02 MHz at sf_rclow_cold, and spec:model_q, 0.970), the
search logic keeping a trial bit against lead (spec:logic_bench, 180 failures) and one
input-pair finger on the wrong output (lvs of heir_core).

The search at each corner, with the tone at 9.94 MHz:

| Corner | Code found | Code nearest 10 MHz | fc at the code found | Search time |
|---|---|---|---|---|
| tt | 101 | 100 | 10.54 MHz | 5.05 us |
| ss_rchigh_hot | 110 | 110 | 9.56 MHz | 5.25 us |
| sf_rclow_cold | 010 | 010 | 10.13 MHz | 4.95 us |
| ff_rchigh_cold | 110 | 110 | 10.27 MHz | 5.25 us |
| fs_rclow_hot | 011 | 100 | 9.48 MHz | 5.05 us |

Over 16 mismatch samples the trimmed corner spans 9.50 to 10.63 MHz at tt (codes 100 and
101), 9.50 to 10.89 MHz at ss_rchigh_hot (110 in 15 samples, 111 in one) and 10.06 to
10.21 MHz at sf_rclow_cold (010 in all). The search time counts from the release of rst_n,
and includes the slicers' start, up to 0.7 us at ss_rchigh_hot.

doc/datasheet.rst is the filter's reference manual, with every row's minimum, typical and
maximum, the trim table, the power-on search, the supply term, the model and the curves.

The drawn core is judged on its own in `signoff run signoff/heir_core.toml`, which passes
DRC in KLayout's deck and Magic's full rules, LVS, and one row on each cell:

| Cell | Row | Worst, where | Area | Wiring capacitance |
|---|---|---|---|---|
| heir_bias | reference current 14 to 41 uA | 16.4 uA, ff_rchigh_cold | 8191 um2 | 1176 fF |
| heir_gm | gm of the cell times the core resistor, 0.72 to 0.90 | 0.756, fs_rclow_hot | 1713 um2 | 178 fF |
| heir_cmfb | phase margin round one heir_gm, at least 55 degrees | 83.3 degrees, sf_rclow_cold | 6741 um2 | 325 fF |

The crossings of the specification's ranges (process tt, ss, ff, sf and fs against low,
typical and high passives, at 0 and 105 C and both supplies) are run outside CI with
`make crossings` and recorded in doc/crossings.rst.

![heir_bias](doc/heir_bias_layout.png)
![heir_gm](doc/heir_gm_layout.png)
![heir_cmfb](doc/heir_cmfb_layout.png)

## Design

The transfer function is gm^2 / (C1 C2 s^2 + gm C2 s + gm^2), with C2 about twice C1 in
total so that Q is 0.707. Each cell is one SPICE subcircuit in cells/, and
cells/heir_biquad.sp wires them.

| Cell | Contents |
|---|---|
| heir_bias | 1:4 beta multiplier of four narrow and sixteen wide units (W=15 L=4, each a copy of one input device), R of four 5.73 um res_high_po segments (about 1 kOhm), an NMOS cascode on the wide device biased from a res_high_po level, cascoded PMOS mirrors, current-injection start-up, vbp and vbn |
| heir_gm | NMOS input pair split in halves for an A B B A row, L=4 tail, PMOS loads split into a fixed part on vbp and a controlled part on vcmfb |
| heir_cmfb | 2 MOhm resistive sense with MIM shunts, NMOS error pair into a folded NMOS diode, a mirror of seven units into the vcmfb diode |
| heir_cap | one side's MIM (fixed units, seven binary trim units and a half unit for the search) with their switches and inverters; each node's cells take their own fixed size |
| heir_gatecap | six NMOS gate fingers on each side of node 2, which give node 2 node 1's share of gate capacitance so that Q holds over the MIM's spread |
| heir_slicer | always-biased preamplifier of 36 um2 a side, a resistor-loaded gain stage, followers, a comparator with about 25 mV of hysteresis and an inverter to full swing; everything after the preamplifier is enabled by en |
| heir_arbiter | mutual-exclusion element on the two slicers' rising edges through equal inverters, a metastability filter and a latch that holds lead |
| heir_vcm | vcm from a replica of the input device over a saturated tail replica and a res_high_po level |

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, 200 mVpp differential full scale |
| outp, outn | output | node 2, common mode near vcm, drives a buffered ADC input |
| vcm | output | common-mode level for the driving stage, gates only |
| trim2, trim1, trim0 | input | capacitor trim, 100 is mid-scale, a higher code raises the corner; from the search logic |
| th | input | half-LSB unit of both nodes, in while high; from the search logic |
| slicer_en | input | turns the slicers' comparators on; from the search logic |
| ref_clk | output | the input slicer's output, the clock of the search logic |
| lead | output | the arbiter's decision, high when node 1's rising edge came first |
| vdd, vss | supply | 1.62 to 1.98 V |

The layouts are Magic Tcl scripts in layout/, which place the kit's device generators and
wire them by hand, with every size a variable at the top. `make gds` builds them into
build/gds/. doc/plot_layout.py draws the pictures above with KLayout's Python module.

## Model

model/heir_biquad.sv is a real-number SystemVerilog model of the filter for chip
simulations. It integrates the two-integrator loop with the trapezoidal rule at a 1 ns step,
with the DC gain, w0 and Q of each trim code, the output noise and the output common mode of
one corner. model/params/CORNER.svh holds these for each corner of the run as the macro
HEIR_BIQUAD_PARAMS, so a simulation includes one file and instantiates
``heir_biquad #(`HEIR_BIQUAD_PARAMS) filter (...)``. The files are written by the model bench
(benches/model.py) in `signoff run` and copied by `make model-params`; the params_drift row
fails when the circuit moves a parameter by more than 1% from its committed file. The model
and its testbenches in model/ compile without warnings in Icarus and in Verilator.

The power-on search logic, rtl/heir_trim_search.sv, is checked by the logic bench
(benches/logic.py) in Icarus. Its testbench in tb/ applies the reference tone to the model,
squares the input and node 1 with slicer models that place each crossing within 10 ps, and
lets an arbiter model decide lead. At the parameters of every corner of the run it sweeps the
tone over the trim range with equal and mismatched slicers and checks each code against the
capacitance-midpoint rule. It also covers a reset during a search, the static pins and a
missing tone. A second testbench starts the logic from unknown inputs and counts unknown
outputs.

## Power-on trim search

Two identical slicers square the input pins and node 1, the band-pass output of the loop,
and an arbiter in transistors decides which rising edge came first. The search logic,
rtl/heir_trim_search.sv, is clocked by the input slicer and tries the three bits MSB first
with the half unit in, so each trial sits at the capacitance midpoint between two codes. It
waits 8 reference cycles after reset, then 6 cycles after each trial code and takes a
majority of 7 readings of lead; the whole search takes 47 cycles, 4.7 us. done then rises,
the code is applied with the half unit out, and the slicers turn off. With search_en low
the static pins pass through. The chip must hold search_en low whenever the tone is absent.

The logic is hardened by the stock OpenROAD flow for sky130hd from flow/run.sh (`make
flow`), timed at the slow and fast libraries with a 5% derate. In ngspice the trimsearch
bench runs the whole filter from its supply ramp with the RTL in Icarus through d_cosim,
then the ac circuit at every static code and at each trial state.

![heir_trim_search](doc/heir_trim_search_layout.png)

## Use

Set-up and the main job (Python packages, then the layouts, the configuration check and one
bench at one corner):

    make setup build sim BENCH=tone CORNER=tt

Tests (measurement tests, then `signoff run` on every configuration in signoff/):

    make test

`make model-params` runs the spec rows and writes model/params/ from the model bench's
parameters. `make datasheet` redraws the datasheet's curves and tables (doc/datasheet_*.png
and doc/datasheet/) from the last `make signoff`.

`make trim` prints the corner frequency and Q at all eight trim codes at tt, `make headroom`
prints gm R of the core and the headroom of its tightest devices from the schematic, and
`make crossings NETLIST=extracted` (or `schematic`) runs the crossing corners and writes
doc/crossings/.

## Tools

The project needs ngspice, Magic, Icarus Verilog and Verilator (the model and the search
logic), OpenROAD-flow-scripts at $FLOW_HOME with OpenROAD, OpenSTA and Yosys (the search
logic's flow), Python 3 with
NumPy, pytest and Matplotlib (the datasheet's curves), the SKY130 kit under $PDK_ROOT, and
`signoff`, the sign-off command installed on the design machines, which holds every figure to the locked rows in signoff/heir_biquad.limits.toml and
signoff/heir_core.limits.toml and runs DRC, LVS and extraction with KLayout, Magic and
Netgen. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending. KLayout's Python module draws the
layout pictures and is not needed by the tests.

The datasheet is doc/datasheet.rst. Design notes are in doc/design_review.rst (the review of the plan and its runs),
doc/failures.rst (each design failure met so far, with its cause and fix) and
doc/crossings.rst (the crossing corners).
