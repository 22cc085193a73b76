# Heir-Biquad

Heir-Biquad is a fully differential 10 MHz second-order Butterworth gm-C low-pass filter on
SKY130, the anti-alias filter ahead of a processor's supply-droop monitor ADC. A
self-biased beta multiplier holds the transconductance of every gm cell to a fixed multiple
of 1/R from one res_high_po resistor, so the corner frequency follows the product of that
resistor and the MIM capacitance instead of mobility and threshold. A 3-bit capacitor trim
moves the corner frequency by 7.4 to 9.4% a step between codes 011 and 101 over the five
locked corners (the datasheet's trim table, extracted core), set from static pins or by a
power-on search against a 9.94 MHz reference tone at the input.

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

The figures come from `signoff run signoff/heir_biquad.toml`, as `.ci/run` runs it, in a
local run of commit 5028697, whose circuit and benches for this configuration are those of
this revision (its spec rows took 1,348 s on 8 cores, and its only failure was a pending entry
for noise_trim, since removed). The fresh-clone CI run of commit 555d5db gave the same
datasheet tables. The drawn core (heir_bias, heir_gm and heir_cmfb) is simulated from the
netlists that Magic extracts from its layouts, and heir_cap, heir_vcm, heir_slicer,
heir_arbiter and heir_gatecap from their schematics. The run covers the five
locked corners, the rows that ask for both supplies at 1.62 and 1.98 V, and 16 fixed-seed
mismatch samples where a row asks for them. The margin is taken at the worst figure.

| Row | Limit | Bench | tt | Worst, where | Margin |
|---|---|---|---|---|---|
| Corner frequency, trim 100 | 7 to 13 MHz | ac | 9.54 MHz (1.62 V) | 7.62 MHz, ss_rchigh_hot 1.62 V; 11.92 MHz, sf_rclow_cold 1.98 V | 8.9%, 8.3% |
| Corner frequency over mismatch | 7 to 13 MHz | ac | from 9.40 MHz | 7.54 MHz, ss_rchigh_hot sample 10; 12.01 MHz, sf_rclow_cold sample 2 | 7.7%, 7.6% |
| Drift, 0 to 105 C | at most 10% (stretch 5%) | drift | 6.24% | | 3.8 points |
| Output noise, 1 kHz to 20 MHz, code 100 | at most 200 uV (stretch 150) | noise | 154 uV | 180.5 uV, fs_rclow_hot 1.98 V | 9.7% |
| Output noise at every code in the trimmed window | at most 200 uV | noise_trim | 154 and 159 uV (codes 100, 101) | 194.3 uV, ss_rchigh_hot 1.98 V, code 111 | 2.8% |
| HD3, 1 MHz, 200 mVpp | at most -40 dBc | tone | -47.5 dBc | -41.2 dBc, ff_rchigh_cold | 1.2 dB |
| Gain at 1 MHz from power-up | within 0.5 dB (tt), 1 dB | tone | -0.09 dB | -0.20 dB, fs_rclow_hot | 0.41 dB, 0.80 dB |
| Supply power, slicers off | at most 1.2 mW | tone | 1.02 mW | | 15% |
| CMFB phase margin | at least 55 degrees | cmfb | 82.7 degrees | 77.1 degrees, sf_rclow_cold | 22.1 degrees |
| Bias core loop gain | below 1 | biasloop | 0.627 | 0.642, fs_rclow_hot; 0.629 over mismatch | 36% |
| Bias settling after 1.62 V | at most 2 us | startup | 0 us | 0 us at every corner and sample | 2 us |
| Model corner frequency against the transistors | at most 3% | model | 0.11% | 0.15%, sf_rclow_cold | 2.85 points |
| Trimmed corner frequency | 9 to 11 MHz | trimsearch | 10.37 MHz (code 101) | 9.76 MHz, fs_rclow_hot; 10.37 MHz, tt | 8.5%, 5.7% |
| Trimmed corner frequency over mismatch | 9 to 11 MHz | trimsearch | from 9.55 MHz | 9.24 MHz, ss_rchigh_hot sample 7; 10.85 MHz, sf_rclow_cold sample 10 | 2.7%, 1.3% |
| Logic bench failures, unknown outputs after reset | 0 | logic | 0 of 7880 checks, 0 of 5296 | | |
| Setup slack, slow and fast library | at least 0 ns | flow | | 18.50 ns slow, 19.42 ns fast | 18.5 ns |
| Hold slack, slow and fast library | at least 0 ns | flow | | 0.89 ns slow, 0.20 ns fast | 0.20 ns |
| Routing and antenna violations | 0 | flow | 0 and 0 | | |

The project's own rows are all met: the noise at every code in the trimmed window, Q over the
codes and corners, the trim's reach and steps,
the CMFB loops' gain, the reference current, power-down and wake, supply rejection, the slicer,
the search's variants and the model's agreement. The datasheet's characteristics table lists
every row with its least, typical and greatest figure.

The drift, the noise and the supply term miss their stretch rows, which gate nothing. The
supply term's attempts are in doc/failures.rst. signoff/pending is empty. Every planted fault
is caught: the resistor on the narrow device (spec:iref), the swapped integrator capacitors
(spec:fc and spec:model_q), the search logic keeping a trial bit against lead
(spec:logic_bench), the injector's source switch held on in power-down (spec:pd_current_tt)
and one input-pair finger on the wrong output (lvs of heir_core).

The search at each corner, with the tone at 9.94 MHz:

| Corner | Code found | Code nearest 10 MHz | fc at the code found | Search time |
|---|---|---|---|---|
| tt | 101 | 101 | 10.37 MHz | 5.15 us |
| ss_rchigh_hot | 111 | 111 | 10.28 MHz | 5.45 us |
| sf_rclow_cold | 010 | 001 | 10.35 MHz | 5.05 us |
| ff_rchigh_cold | 110 | 110 | 9.86 MHz | 5.35 us |
| fs_rclow_hot | 011 | 011 | 9.76 MHz | 5.25 us |

The search time counts from the release of rst_n and includes the slicers' start. Over 16
mismatch samples at ss_rchigh_hot, fifteen select code 111 (10.16 to 10.35 MHz) and one 110
(9.24 MHz). At sf_rclow_cold ten select 010, five 001 and one 011, at 10.85 MHz, 1.3% inside
the window.

In power-down the transistors draw 0.45 to 9.3 nA, and the search logic, which stays powered to
hold its code, leaks the rest: 0.3 nA by the kit's tt_025C_1v80 library, and 0.78 and
1.22 uA by ss_100C_1v60 and ff_100C_1v95 carried to 105 C, which the rows take at every other
corner. The supply current in the ac bench's operating point now equals the tone transient's
mean at every corner (565 uA at tt), since the arbiter's latch is cleared while idle.

doc/datasheet.rst is the filter's reference manual, with every row's minimum, typical and
maximum, the trim table, the power-on search, the supply term, the model and the curves.

The drawn core is judged on its own in `signoff run signoff/heir_core.toml`, which passes
DRC in KLayout's deck and Magic's full rules, LVS, and one row on each cell (figures from a
local run of this revision, whose cmfb bench loads the cell with node 2's capacitor and
gate-capacitance cells):

| Cell | Row | Worst, where | Area | Wiring capacitance |
|---|---|---|---|---|
| heir_bias | reference current 14 to 41 uA | 16.7 uA, ff_rchigh_cold; 36.9 uA, fs_rclow_hot | 8750 um2 | 1223 fF |
| heir_gm | gm of the cell times the core resistor, 0.72 to 0.90 | 0.767, fs_rclow_hot | 1751 um2 | 179 fF |
| heir_cmfb | phase margin round one heir_gm, at least 55 degrees | 83.0 degrees, sf_rclow_cold | 6741 um2 | 338 fF |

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
| heir_bias | 1:4 beta multiplier of four narrow and sixteen wide units (W=17 L=4, each a copy of one input device), R of four 5.73 um res_high_po segments (about 1 kOhm), an NMOS cascode on the wide device biased from a res_high_po level, cascoded PMOS mirrors, current-injection start-up with a switch in the injector's source, vbp and vbn, and the power-down pull-ups and pull-downs |
| heir_gm | NMOS input pair split in halves for an A B B A row, L=4 tail, PMOS loads split into a fixed part on vbp and a controlled part on vcmfb |
| heir_cmfb | 2 MOhm resistive sense with MIM shunts, NMOS error pair into a folded NMOS diode, a mirror of seven units into the vcmfb diode; pbias and vcmfb pulled to vdd in power-down |
| heir_cap | one side's MIM (fixed units, seven binary trim units and a half unit for the search) with their switches and inverters on the kit's high-threshold pfet; each node's cells take their own fixed size |
| heir_gatecap | six NMOS gate fingers on each side of node 2, which give node 2 node 1's share of gate capacitance so that Q holds over the MIM's spread, and the switch that holds that output at vss in power-down |
| heir_slicer | always-biased preamplifier of 36 um2 a side, a resistor-loaded gain stage, followers, a comparator with about 25 mV of hysteresis and an inverter to full swing; everything after the preamplifier is enabled by en |
| heir_arbiter | mutual-exclusion element on the two slicers' rising edges through equal inverters, a metastability filter and a latch that holds lead, cleared while en is low so that lead rests at vss |
| heir_vcm | vcm from a replica of the input device over a saturated tail replica and a res_high_po level; vcm held at vss in power-down |

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, 200 mVpp differential full scale |
| outp, outn | output | node 2, common mode near vcm, drives the ADC buffer's input pair named in the datasheet's operating conditions, a load that is part of node 2's capacitance |
| vcm | output | common-mode level for the driving stage, gates only |
| trim2, trim1, trim0 | input | capacitor trim, 100 is mid-scale, a higher code raises the corner; from the search logic |
| th | input | half-LSB unit of both nodes, in while high; from the search logic |
| slicer_en | input | turns the slicers' comparators on and releases the arbiter's latch; from the search logic |
| pd | input | power-down, high is off; static, from the chip, shared with the search logic |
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
majority of 7 readings of lead; done rises one cycle after the last decision, 48 cycles
(4.8 us) in all. The code is then applied with the half unit out, and the slicers turn off.
With search_en low the static pins pass through. pd acts on the logic without a clock: it
never touches the code, the half state or done, so a finished code is kept, and an
unfinished search restarts after pd falls, once WAKE_WAIT (30) reference cycles have covered
the filter's wake. The chip must hold search_en low whenever the tone is absent.

The logic is hardened by the stock OpenROAD flow for sky130hd from flow/run.sh (`make
flow`), timed at the slow and fast libraries with a 5% derate. In ngspice the trimsearch
bench runs the whole filter from its supply ramp with the RTL in Icarus through d_cosim,
under the trapezoidal rule with every device evaluated at every iteration (doc/failures.rst,
"Arbiter decisions lost to the search run's numerics"), until 20 ns after done rises, then the ac circuit at every static code and at each trial
state; a mismatch sample runs the ac circuit at the code found alone, since its row reads only
that code's corner.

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
