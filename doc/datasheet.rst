=====================
Heir-Biquad datasheet
=====================

Heir-Biquad is a fully differential second-order Butterworth gm-C low-pass filter with a
10 MHz corner, built on SKY130 from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. It
is the anti-alias filter ahead of a processor's supply-droop monitor ADC. A self-biased
beta multiplier holds the transconductance of every gm cell to a fixed multiple of 1/R of
one res_high_po resistor, so the corner frequency follows the product of that resistor and
the MIM capacitors and not the transistors' mobility or threshold. A 3-bit capacitor trim on
static pins moves the corner by 5.6 to 11.4% a step, the largest between codes 110 and 111.

A real-number SystemVerilog model, with parameter files for every sign-off corner, carries
the filter's gain, corner frequency, Q and noise into chip simulations.

Block diagram
=============

::

                 node 1 (C1)                       node 2 (C2, the output)
    inp, inn --[G1]--+---------------[G3]---------------+------+-- outp, outn
                     |   [GQ] damping, node 1 to itself  |      |
                     +<--------------[G2]----------------+      +-- ADC buffer
                  [CMFB1] [3 heir_cap a side]        [CMFB2] [6 heir_cap a side]
                     |                                   |
        heir_bias (beta multiplier, R) --vbp, vbn--> every gm cell and CMFB
        heir_vcm  (tail and input replica) --vcm--> CMFB references, input driver

The four gm cells (heir_gm) have equal transconductance gm. With C1 and C2 the total
capacitance of each node, the transfer function is

.. math::

   H(s) = \frac{g_m^2}{C_1 C_2 s^2 + g_m C_2 s + g_m^2},
   \qquad \omega_0 = \frac{g_m}{\sqrt{C_1 C_2}}, \qquad Q = \sqrt{\frac{C_1}{C_2}}

and C2 is close to twice C1, so Q is close to 0.707. Because gm is a fixed multiple of 1/R,
the corner frequency is proportional to 1/(R C).

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - Differential input, common mode at vcm, 200 mVpp differential full scale
   * - outp, outn
     - output
     - Differential output (node 2), common mode near vcm, drives the ADC buffer's input pair
       given as the load in the operating conditions
   * - vcm
     - output
     - Common-mode level for the driving stage, gate loads only
   * - trim2, trim1, trim0
     - input
     - Capacitor trim, 100 is mid-scale, a higher code raises the corner; driven by the
       search logic
   * - th
     - input
     - Half-LSB unit on both nodes, in while high; driven by the search logic
   * - slicer_en
     - input
     - Turns the slicers' comparators on; driven by the search logic
   * - pd
     - input
     - Power-down, high is off; static, from the chip
   * - ref_clk
     - output
     - The input slicer's output, the reference tone squared, clock of the search logic
   * - lead
     - output
     - The arbiter's decision, high when node 1's rising edge came first
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - Ground

The search logic heir_trim_search sits between the chip's pins and the filter:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - ref_clk of the filter
   * - rst_n
     - input
     - Power-on reset, active low, released while the clock is stopped
   * - search_en
     - input
     - Static, 1 runs the search after reset, 0 passes trim_pins through
   * - pd
     - input
     - Power-down, high is off, acting without a clock; shared with the filter's pd
   * - trim_pins[2:0]
     - input
     - Static trim pins of the chip
   * - lead
     - input
     - lead of the filter, taken on clk's falling edge
   * - trim[2:0], half
     - output
     - To trim2 to trim0 and th of the filter
   * - slicer_en
     - output
     - To slicer_en of the filter
   * - done
     - output
     - The search has finished and the code is held

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 105 C
   * - Input common mode
     - vcm, as the filter supplies it
   * - Input signal
     - 200 mVpp differential at most
   * - Source impedance used in characterisation
     - 2 kOhm on each input
   * - Load (part of node 2's capacitance, so the corner frequency and Q hold with this load
       only)
     - the ADC buffer's NMOS input pair (W=15 um, L=4 um, 42 uA tail) and 100 fF on each
       output; a lighter load raises the corner frequency
   * - Trim pins
     - static, tied to vdd or vss (1 kOhm in characterisation)

Electrical characteristics
==========================

Every figure below comes from one ``signoff run`` of each configuration (signoff/heir_biquad.toml
and signoff/heir_core.toml). In the filter's runs, heir_bias, heir_gm and heir_cmfb are the
netlists that Magic extracts from their layouts (extracted core), while heir_cap, heir_vcm,
heir_slicer, heir_arbiter and heir_gatecap are simulated from their schematics, because they
are not drawn yet. The corners are the
five locked ones: tt, ss_rchigh_hot (ss, high passives, 105 C, 1.62 V, the lowest corner
frequency), sf_rclow_cold (sf, low passives, 0 C, 1.98 V, the highest), ff_rchigh_cold (ff,
high passives, 0 C, 1.62 V, linearity) and fs_rclow_hot (fs, low passives, 105 C, 1.62 V,
headroom and noise). Rows marked with samples add fixed-seed mismatch draws. Min and Max
are taken over every corner, supply and sample that the row runs, and Typ over the tt runs.
The model's rows compare the model, simulated in Icarus, with the transistors of the same
corner.

.. include:: datasheet/characteristics.rst

The drift, the noise and the supply term miss their stretch targets, which gate nothing.

Corner frequency and trim
=========================

.. figure:: datasheet_response.png

   Response at the five locked corners, trim code 100.

The trim switches binary-weighted MIM units on both integrating nodes, each node the same
share of its own capacitance, so Q stays within 0.69 to 0.725 at every code and corner.
heir_gatecap gives node 2 the same share of gate capacitance as node 1, so the MIM's own
spread moves both nodes alike and does not move Q. The table gives
the corner frequency in MHz at each code, from the model bench's transistor runs at each
corner's own supply, with the spread of Q over the eight codes.

.. include:: datasheet/trim.rst

.. figure:: datasheet_trim.png

   Response at the eight trim codes at tt.

Code 111 brings the lowest corners back above 10 MHz and code 000 the highest below it, so a
part can be trimmed to within half a step (at most 5.7%) of 10 MHz at every corner. Each node
switches the same fraction of its own capacitance, so the step grows as the capacitance
falls, and code 111 at ss_rchigh_hot sits at 10.27 MHz, 2.7% above 10 MHz. The
characteristics row for the largest step between adjacent codes runs at tt only (10.17%);
the table above gives 11.4% at ss_rchigh_hot, from code 110 to 111.

Power-on trim search
====================

At power-on the filter can set its own trim code against a reference tone at its input. The
tone is 9.94 MHz, 200 mVpp differential, with its common mode at vcm, and must be applied
through the same source as the signal. The chip must hold search_en low whenever the tone
is absent, because the slicers would otherwise run on noise or a droop signal.

Two identical slicers (heir_slicer) square the input pins and node 1, and an arbiter
(heir_arbiter) beside them decides which rising edge came first. Node 1 is the band-pass
output of the loop and is in phase with the input near w0, so lead = 1 means that w0 lies
above the tone and the capacitance must grow. The search logic (rtl/heir_trim_search.sv,
hardened by the stock OpenROAD flow) is clocked by the input slicer.

The sequence is:

1. rst_n low holds the code at 100, the half unit out, the slicers' comparators off and done
   low.
2. With search_en high, the release of rst_n turns the comparators on. After START_WAIT
   reference cycles the half unit is switched in.
3. Bits 2, 1 and 0 are tried in turn. Each trial sets its bit, waits TRIAL_WAIT cycles and
   takes a majority of SAMPLES readings of lead, each taken half a reference period after
   the edges. lead = 1 clears the bit.
4. One reference cycle after the last trial's decision, done rises, the code is applied
   with the half unit out, and the comparators turn off, which stops the clock.

With the half unit in, trial code c sits at the capacitance midpoint between codes c - 1
and c, so the search returns the code nearest in capacitance to the one whose balance lies at
the tone. With search_en low, trim_pins pass to the capacitors unchanged. With no clock the
code stays at 100 and done low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Product value
   * - START_WAIT
     - 8 reference cycles
   * - TRIAL_WAIT
     - 6 reference cycles
   * - SAMPLES
     - 7
   * - WAKE_WAIT
     - 30 reference cycles, 3.0 us, before a search that pd restarted
   * - Whole search
     - 48 reference cycles, 4.8 us, from the first reference edge after rst_n rises

The tone's frequency is placed at the middle of the spread of the corner frequency against
the balance frequency. The trimsearch bench measures each trial's edge skew during its votes
and, with the trial state's small-signal phase, the frequency at which node 1 would balance
at the tone's amplitude. Over the trials of the five corners, the corner frequency at the
half state lies between 0.983 and 1.021 of that balance (trimsearch bench in ``signoff run
signoff/heir_biquad.toml``, extracted core). The tone was placed at 9.94 MHz from the middle
of the spread on the circuit before its units were resized, 0.986 to 1.027, and stays there.

The table gives the search at each corner from ``signoff run signoff/heir_biquad.toml``
(trimsearch bench, extracted core, the logic as RTL in Icarus through d_cosim).

.. include:: datasheet/search.rst

.. figure:: datasheet_search.png

   One search at tt: the trim code, the half unit and done, and both slicer outputs over
   the last trial's votes. The figure comes from the trimsearch_gear bench, whose gear
   integration shows the edges without the trapezoidal rule's ripple; the CI runs use the
   trapezoidal rule and find the same code (doc/failures.rst).

The slicers' preamplifiers stay biased when the comparators are off, so node 1's
capacitance barely changes between the search and normal use. The slicer bench drives one
heir_slicer through 2 kOhm a side from the real bias core, loaded by an arbiter input. It
takes the delay from a 0.3 us run of the 200 mVpp tone at 10 MHz, the trip points from a
slow ramp up and down, and the input capacitance a side from ac runs at 10 MHz with the
comparator on and off, against node 1's three capacitor cells at code 100 in the same deck.
The rows slicer_hysteresis (15 to 40 mV), slicer_delay (at most 20 ns) and slicer_cin (at
most 1% of C1) hold it at every corner, and slicer_hysteresis_mismatch over 16 samples at
tt, in the same ``signoff run`` as the rest of this datasheet (schematic).

.. include:: datasheet/slicer.rst

The delay runs from the input's zero crossing to the output's rising edge. Both slicers see
the same signal at balance, so their delays cancel and only their mismatch counts. The
current excludes the preamplifier, which is counted in the filter's power. The offset is
above the 0.5 mV that would leave the detector's whole budget to the other terms. The input
pair is 36 um2 a side, about 196 fF, and 0.5 mV needs about 90 um2 and 450 fF, more than
node 1 has MIM to give up. The trimmed spread over mismatch is held by the
trim_search_mismatch row. The logic pfets of the slicers and the arbiter are the kit's
high-threshold device, because the standard pfet at 0.15 um leaks about 50 nA when off at
fast PMOS and 105 C, which power-down could not afford.

The arbiter's decision latch is cleared while slicer_en is low, so lead rests at vss
whenever the search is idle and in every operating point (the lead_rest row holds it within
0.1 V of vss at every corner and both supplies). The arbiter bench drives both inputs through real inverters from one ramp, with a swept time
difference, after a first cycle won by either side. The decision changes at 0 ps within the
bench's 1 ps resolution at the five corners (``signoff sim signoff/heir_biquad.toml
arbiter``, schematic, outside CI), and lead never moves when the mutual-exclusion element
releases.

Supply sensitivity
==================

The supply term is the change of the corner frequency at code 100 from 1.62 to 1.98 V, in
percent of the 1.62 V figure (supply bench).

.. include:: datasheet/supply.rst

The term is largest at fs_rclow_hot (3.5%), the corner with the least headroom. At the old
corner ss_rclow_hot (slow transistors, low passives, 105 C), most of it was found to be the
filter's own and not the bias core's: a diagnostic run with an ideal cascode on the core's
wide device still gave 3.4% there, and at 1.62 V the gm cells' loads sat only 0.13 V above
Vdsat (doc/failures.rst).

Noise
=====

.. figure:: datasheet_noise.png

   Differential output noise density at code 100 (noise bench).

The noise row holds the output noise at code 100 and the noise_trim row at every code whose
corner frequency lies within 9 to 11 MHz at that corner and supply, the codes that the
power-on search or a static trim can settle on (noise_trim bench, .noise at all eight codes).
A lower code adds capacitance and lowers the noise, so the worst of these is the highest
code inside the window: 194.3 uV at ss_rchigh_hot, 1.98 V and code 111 (10.32 MHz), against
180.5 uV at code 100 (fs_rclow_hot, 1.98 V). At tt the flicker noise of the devices carries
about 11% of the noise power from 1 kHz to 20 MHz (the noise bench's flicker_share_pct), and
thermal noise the rest, most of it between 1 and 10 MHz.

Start-up and power
==================

The current-injection start-up pulls the beta multiplier out of its zero-current state
while the supply ramps and shuts itself off once the core conducts. On a 10 us ramp the
reference current is within 5% of its final value by the time the supply reaches 1.62 V at
every corner and mismatch sample.

.. figure:: datasheet_startup.png

   Supply and reference current on a 10 us supply ramp (startup bench, heir_bias with its
   loads).

Supply power at tt while filtering the 1 MHz, 200 mVpp tone is listed in the table above.

Power-down
==========

pd high parks the filter while the droop monitor is idle. heir_bias pulls vbp to vdd and the
core's gate node and vbn to vss, which stops the core, every mirror and every tail, and the
start-up injector's source switch opens, so that the injector, whose gate rests at vdd, cannot
fight the vbp pull-up. Each heir_cmfb pulls its pbias and vcmfb to vdd and heir_vcm its mirror
node, so the folded branches and the controlled loads stop at once. NMOS switches in the two
heir_gatecap cells and in heir_vcm hold outp, outn and vcm at vss. The search logic holds
slicer_en low, so the slicers are off, and the arbiter's latch is cleared. Node 1 and the
common-mode sense nodes float. The search logic stays powered and keeps its code, the half
state and done.

The power-down current is the mean supply current over the last 2 us of a 10 us stay that
starts from the operating point with pd high (pd bench), plus the search logic's leakage.
The logic's part is read by OpenSTA's power report from the routed netlist of the flow
(flow/leakage.txt, written by ``make flow`` and held to the routed netlist by the flow bench's
logic_leakage_drift row): 0.0003 uA at tt_025C_1v80 for the typical corner, and at every
other corner the worse of ss_100C_1v60 (0.78 uA) and ff_100C_1v95 (1.22 uA), each carried
from 100 to 105 C by the factor 1.465 from the kit's tt libraries at 25 and 100 C. That
overstates the cold corners, whose logic leaks far less. The rows hold the total at 1 uA at
tt and 2 uA at every corner, at 1.62 and 1.98 V.

.. include:: datasheet/powerdown.rst

When pd falls, the start-up brings the core up as it does from a supply ramp. The wake time
runs from pd falling until the reference current (a mirror unit on vbp) is within 5% and the
output common mode within 10 mV of their final values, and is held at 5 us at every corner
and supply and over 16 samples at tt. The outputs overshoot while node 2's loads come up
ahead of its common-mode loop, and node 2's sense node recovering from 0 V sets the worst
case, at ss_rchigh_hot and 1.62 V.

pd reaches the search logic without a clock, since the clock stops with the slicers. pd
never resets the code, the half state or done. With done high, pd leaves the code as it is
and the search stays finished. With done low, pd resets the control flops, and when pd falls
the logic waits WAKE_WAIT (30) reference cycles, longer than the worst wake time, then runs
the search from the start, loading code 100 on a clock edge. A pd runt at the search's last
edge therefore either leaves done low and restarts a search, or lets done rise with its
finished code. The trimsearch_pd row runs a 0.5 us pd pulse inside the last trial at
ss_rchigh_hot; the restarted search lands on the same code as the power-on search.

Supply rejection
================

The psrr bench applies a 1 V ac signal to the supply source ahead of its 1 Ohm source
impedance and reads the differential output and its common mode against the signal at the
vdd pin. The psrr row holds the differential rejection at 100 kHz, 1 MHz and 10 MHz at 50 dB
or more at every corner and over 16 samples at tt.

.. include:: datasheet/psrr.rst

The drawn cells' small asymmetries set the differential rejection at the corners, and
mismatch sets it over the samples at tt. It is lowest at 10 MHz in every run: 70.8 dB at
sf_rclow_cold and 65.4 dB over the samples, against the row's 50 dB. The common mode follows
the supply far more: 19.2 dB of rejection at 1 MHz at tt, so about an eighth of a supply
signal appears on the output common mode, and 7.8 dB at fs_rclow_hot, where the
common-mode loop gain is lowest. A differential ADC input rejects it, and the ADC's own
common-mode range must allow for it.

Real-number model
=================

model/heir_biquad.sv is a real-number model with the filter's pins (supplies aside):

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - inp, inn
     - input real
     - Input voltages
   * - trim
     - input logic [2:0]
     - Trim code, trim[2] is trim2
   * - half
     - input logic
     - Half-LSB unit in, as the power-on search sets it during its trials
   * - outp, outn
     - output real
     - Output voltages, OUT_CM plus and minus half the differential output
   * - bandp, bandn
     - output real
     - Node 1 (the band-pass node), OUT_CM plus and minus half of v1 / Q
   * - vcm
     - output real
     - OUT_CM

It integrates the filter's two-integrator loop,

.. math::

   \frac{dv_1}{dt} = \omega_0 \left( K (v_{in} + e) - v_{out} \right) - \frac{\omega_0}{Q} v_1,
   \qquad \frac{dv_{out}}{dt} = \omega_0 v_1

with the trapezoidal rule every STEP_NS (1 ns by default), taking w0 and Q of the present
trim code and half unit. v1 is Q times node 1's voltage, so node 1 equals K v_in in phase at w0. e is seeded white noise whose density is set so that the output carries
NOISE_UVRMS rms from 1 kHz to 20 MHz at code 100, whatever the step. NOISE = 0 turns it
off and SEED selects the draw.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Description
   * - GAIN
     - DC gain K (V/V), from the transistors at 100 kHz
   * - W0_C0 to W0_C7
     - w0 (rad/s) at each trim code, placed so that the -3 dB frequency equals the transistors'
   * - Q_C0 to Q_C7
     - Q at each trim code, from the transistors' gain where their phase crosses -90 degrees
   * - W0_H0 to W0_H7, Q_H0 to Q_H7
     - w0 and Q at each trim code with the half unit in, fitted in the same way
   * - NOISE_UVRMS
     - Differential output noise (uV rms, 1 kHz to 20 MHz) at code 100, from .noise
   * - OUT_CM
     - Output common mode (V)
   * - NOISE, SEED, STEP_NS
     - Noise on or off, noise seed, time step (ns)

model/params/CORNER.svh defines the macro HEIR_BIQUAD_PARAMS for one corner. A chip
simulation includes one of these files and instantiates the model as
``heir_biquad #(`HEIR_BIQUAD_PARAMS) filter (...)``. The files are generated by the model
bench in ``signoff run`` and copied by ``make model-params``, and the model bench fails its
params_drift row when the circuit has moved more than 1% from a committed file.

The model bench runs the trim and noise testbenches on the corner's netlist, writes the
parameters, and runs the model in Icarus around two self-checking testbenches. One applies
61 tones at each code, from 100 kHz and then 40 a decade from 1 to 30 MHz, and checks the
response at the output and at node 1 against the equations within 2%. The other records the noise at steps of 1 and
0.25 ns. The model's corner frequency, Q and gain are then measured from its tones with the
same code that measures the transistors. The table gives the model's corner frequency
against the transistors' at each code, and its noise.

.. include:: datasheet/model.rst

The model's -3 dB frequency sits 0.04 to 0.15% below the transistors'. The trapezoidal
rule's frequency warping at a 1 ns step accounts for 0.03% at 10 MHz and 0.1% at 17 MHz
(worked out from tan(pi f T) / (pi f T), not simulated), and the rest comes from
interpolating the two responses between points about 6% apart. The noise figures are one
fixed-seed draw of 200 us. On the circuit before its units were resized, the noise
testbench run at tt with seeds 3 to 10 gave 158.9 to 162.3 uV against the 161.1 uV of the
transistors, so the error of about -2% at every corner is that draw's and not a bias. At the 60 crossings of ``make crossings`` (extracted core,
doc/crossings.rst) the model's corner frequency is within 0.15% of the transistors' at codes
000, 100 and 111, the codes that the model bench runs, and its noise within -1.7 to -2.0%.

The model is a second-order fit. Beyond the corner the transistors' response falls faster,
because of the integrators' parasitic poles, and the model differs from it by up to the
shape error in the table above, the largest difference up to twice the corner frequency
over the eight codes.

Layout
======

The drawn core is the bias core with its start-up, one gm cell and one CMFB, drawn in Magic
Tcl from the kit's device generators (layout/). The beta multiplier's 1:4 pair and the gm
cell's input pair are common-centroid, and the core resistor has a dummy segment at each
end. Each cell passes DRC in KLayout's deck and Magic's full rules, and LVS.

.. include:: datasheet/core.rst

.. figure:: heir_bias_layout.png

   heir_bias.

.. figure:: heir_gm_layout.png

   heir_gm.

.. figure:: heir_cmfb_layout.png

   heir_cmfb.
