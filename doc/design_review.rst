Design review
=============

The plan was reviewed against the requirements before design work started, a second set of
cases came from a reading of the plan and the specification, and a third from the first
circuit's sweep over 60 combinations of process, passives, temperature and supply. Each
entry gives the failing case, its severity, the fix or the reason for none, and the run
that covers it with its state.

The first two sets were run on the schematic of the first circuit, at the corners of the
time, which are named here by process, passives and temperature (ss_rchigh_hot,
ff_rclow_cold, ss_rchigh_cold and ff_rclow_hot; the last is the old noise and headroom
corner). Their figures are those of that circuit. The third set's figures come from
``signoff run signoff/heir_biquad.toml`` with heir_bias, heir_gm and heir_cmfb simulated
from the netlists extracted from their layouts and heir_vcm and heir_cap from their
schematics, unless the entry names another run.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 1
     - Input devices of L = 1 um have a flicker corner near 70 MHz, and flicker alone
       integrates to 280 to 420 uV against the 200 uV row.
     - high
     - Input pair and narrow bias device at L = 4 um; gate capacitance counted in the
       node capacitance.
     - noise bench at every corner prints the flicker share beside the total: 11 to 14%
       of the noise power, total 144 to 187 uV (worst ff_rclow_hot). Met.
   * - 2
     - gm R of the narrow device is 0.75 to 0.84, not 1, because of the wide device's
       body effect, so R chosen for gm R = 1 puts ss_rchigh_hot under 7 MHz.
     - high
     - R set from the simulated gm R.
     - ac bench prints gm_r at every corner: 0.82 to 0.84, and 0.78 at ff_rclow_hot. Met.
   * - 3
     - No margin in the corner-frequency window once node conductance, threshold
       temperature term and supply sensitivity are counted.
     - high
     - Spread rebuilt from the simulated corners, fc at tt placed at 9.62 MHz.
     - ac bench at every corner: 7.20 MHz at ss_rchigh_hot and 12.68 MHz at ff_rclow_cold, inside 7 to
       13 MHz with about 3% at each end. fc over supply at tt (``signoff sim ... ac
       --corner tt --at vdd=1.62,1.98``): 9.52 to 9.69 MHz, 1.7%, against a 0.5% budget for
       the bias current alone. The supply term is larger than planned and stays open.
   * - 4
     - A signed settle time is negative for a healthy core, and a core latched at a wrong
       current passes because it is settled.
     - high
     - settle_us counts from the instant the supply reaches 1.62 V and is 0 when the
       current is already inside its band; a project row holds the settled current
       against its design value.
     - startup bench: 0 us at every corner and over 16 mismatch samples (the current is
       inside its band 0.3 to 1.1 us before 1.62 V). iref row: 17.3 to 36.0 uA against
       14 to 41 uA. Met. The planted fault that moves R to the narrow device
       (tests/faults/resistor_on_narrow_device.patch) latches the core near 200 uA at tt
       and fails the iref row in ``signoff run``.
   * - 5
     - Headroom budgeted at ss_rchigh_cold instead of 1.62 V and 105 C, where the overdrive is
       largest and the PMOS loads run out of Vds.
     - high
     - ff_rclow_hot added to the corners; vcm built from a replica of the tail and input device.
     - ac and tone benches at ff_rclow_hot: Q 0.70 and gain -0.21 dB at DC; PMOS loads 0.12 V
       above Vdsat, wide bias device 0.09 V. Met, with the changes listed in
       doc/failures.rst.
   * - 6
     - Worst noise corner misnamed; kT/C is largest hot with low MIM.
     - medium
     - ff_rclow_hot covers it.
     - noise bench: ff_rclow_hot is the worst corner at 187 uV. Met.
   * - 7
     - Trim steps of 9% of the MIM alone cannot span the untrimmed spread.
     - medium
     - LSB sized against the whole node at mid-scale.
     - trim bench (``make trim`` and ``signoff sim ... trim``) at ss_rchigh_hot: code 111 gives
       10.34 MHz; at ff_rclow_cold code 000 gives 9.08 MHz. Steps near mid-scale are 10.7 to
       10.9%, the largest 14% at the top code. No project row holds the reach yet.
   * - 8
     - The bias core's loop gain is about 0.67, not 0.33, with only 4 dB of margin to one.
     - medium
     - Equation corrected, and the magnitude of T(f) checked with the bench loads.
     - biasloop bench, DC to 5 GHz: 0.60 to 0.66 at the corners (largest at DC), 0.62 to
       0.63 over 16 mismatch samples. Met.
   * - 9
     - Node conductance lowers Q, fc and the DC gain and differs between corners.
     - medium
     - Long PMOS loads, L = 4 tails and 2 MOhm sense resistors; a project Q row.
     - ac bench: Q 0.707 at tt (row 0.69 to 0.73), 0.688 to 0.723 over the corners; DC
       gain -0.05 to -0.21 dB. Met.
   * - 10
     - Node 1's CMFB loop carries three controlled loads and crosses higher than node 2's.
     - low
     - heir_cmfb sized for node 1.
     - cmfb bench, one figure a loop: node 1 crosses at 1.3 to 2.3 MHz with 75 to 95
       degrees, node 2 at 0.3 to 0.5 MHz with 78 to 95 degrees. Met. The DC loop gain
       (dc_gain_node1 and dc_gain_node2) is 7 to 87 at four corners but only 2.9 (node 1) and 3.8 (node 2) at ff_rclow_hot, where the
       PMOS loads sit 0.12 V above Vdsat and the nodes settle 110 mV under vcm.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 1
     - settle_us taken at the last exit from the 5% band passes a current that leaves
       the band and returns late, and returns 0 for a current that is inside at the
       1.62 V instant and then overshoots.
     - high
     - settle_us is the last entry into the band after which the current stays inside to
       the end of the record, and 0 only when it is never outside after the 1.62 V
       instant.
     - tests/test_measure.py holds the late-return case (4.000 us) and the slow-rise
       case. Fixed.
   * - 2
     - The model's trim law is undefined, so a model with 1.09 per code is 5.5% off the
       circuit at code 111 while model_fc passes at code 100.
     - medium
     - The model takes w0 and Q from the transistors at all eight codes at every corner,
       and fc_error_pct is the worst of codes 000, 100 and 111.
     - model_fc row (model bench): 0.10 to 0.22% at the seven corners, and 0.01 to 0.22%
       at every code. Met.
   * - 3
     - A bare output noise density gives an rms that depends on the model's time step.
     - medium
     - The noise parameter is the integrated output rms over 1 kHz to 20 MHz, generated
       band-limited so that the rms does not depend on the step, and compared with the
       noise bench at every corner.
     - model_noise row: -1.7 to -2.0% at the seven corners at a 1 ns step; the 0.25 ns
       record of the same run is 2.3 to 3.1% above it, and other seeds at tt give 158.9 to
       162.3 uV against 161.1 uV. Met.

Third set: the first circuit on the sweep's corners
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 11
     - The extremes of fc lie off the planned corners: 7.115 MHz with fast transistors,
       high passives, 105 C and 1.62 V, and 12.925 MHz with slow transistors, low passives,
       0 C and 1.98 V.
     - high
     - The locked corners are the sweep's worst cases, and fc, fc_mismatch and noise run at
       both supplies.
     - fc row: 7.30 MHz at ff_rchigh_hot and 1.62 V to 12.53 MHz at ss_rclow_cold and
       1.98 V on the five locked corners, a ratio of 1.717. The crossing runs
       (doc/crossings.rst) found this design's extremes at ss_rchigh_hot (7.21 MHz) and
       sf_rclow_cold (12.67 MHz), a ratio of 1.757 with its geometric middle at
       9.56 MHz; both corners were added to the filter configuration. Met, with 3.0% and
       2.6% to the edges.
   * - 12
     - fc leaves the window over mismatch, with sigma(fc) of 1.2%.
     - high
     - Core resistor in four 5.73 um segments; narrow and wide devices of four and
       sixteen copies of the input unit; mirrors grown with them.
     - fc_mismatch row, 16 samples: 7.24 to 12.69 MHz, met with 3.4% and 2.4% to the
       edges. sigma(fc) is 0.60 and 0.62% at tt (1.62 and 1.98 V), 0.53 and 0.55% at
       ff_rchigh_hot and 0.61 and 0.64% at ss_rclow_cold (``signoff sim ... ac --samples
       16``). With 64 samples the narrow unit's gm has a sigma of 0.49% (headroom bench,
       schematic), so the 16-sample figures sit near the 0.5% target and a few of them
       above it.
   * - 13
     - fc moves 1.9 to 2.6% from 1.62 to 1.98 V, because the wide bias device's drain is
       vbp.
     - high
     - The wide device is cascoded, its cascode's gate held i r above vgn.
     - supply bench (supply_term_pct, printed by the stretch row supply_term): 0.57% at
       tt, 0.62% at ff_rchigh_hot, 0.45% at ff_rchigh_cold, 1.23% at ss_rclow_cold,
       4.81% at ss_rclow_hot, 0.72% at ss_rchigh_hot and 1.56% at sf_rclow_cold. The 0.5%
       target is missed at six of the seven corners. The attempts and
       their causes are in doc/failures.rst.
   * - 14
     - Both common-mode loops keep a DC gain of 1.5 at ss_rclow_hot, where heir_vcm's
       triode tail replica puts vcm 0.12 V too high.
     - high
     - Saturated tail replica at the tail's density with a res_high_po level; wider error
       pair, fold diode at a quarter unit current and a mirror of seven units.
     - cmfb_gain row: 13.6 (node 1) and 19.1 (node 2) at ss_rclow_hot, 32 to 292
       elsewhere. Met. Phase margin 78.7 degrees or more.
   * - 15
     - Freeing the loads' headroom spends the noise margin (190.5 uV at ss_rclow_hot and
       1.98 V).
     - high
     - The tails were widened (half the density), not the loads; each change was run on
       the noise row.
     - noise row: 193.0 uV at ss_rclow_hot and 1.98 V, met with 3.5% to spare. HD3 at
       ff_rchigh_cold is -42.09 dBc against -42.0 before.
   * - 16
     - The trim moves Q from 0.669 at code 000 to 0.760 at code 111.
     - medium
     - Node 1 has three capacitor cells and node 2 six, node 1's with a smaller fixed part
       and 5% larger trim units, so both switch the same fraction of their totals.
     - q_trim row: 0.7067 at 000 to 0.7055 at 111 at tt. Met. At ff_rchigh_hot Q runs
       from 0.693 at 000 to 0.681 at 111 (trim bench). The model stores Q for each code,
       and model_q is 0.7054 at tt.
   * - 17
     - A schematic patch does not reach a drawn cell.
     - high
     - The resistor fault patches cells/heir_bias.sp and layout/heir_bias.tcl and rebuilds
       the GDS; the layout fault patches layout/heir_gm.tcl and rebuilds it.
     - faults check of both configurations: the resistor fault gives 112 to 265 uA and
       fails iref; the layout fault fails lvs of heir_core. Met.
   * - 18
     - A core that never starts passes the start-up rows, and iref has no mismatch samples.
     - medium
     - The start-up bench holds its final current against the same sample's operating point
       with the core forced on and fails beyond 5%; iref_mismatch draws 16 samples.
     - startup and iref rows: final currents within 0.02% of the forced-on point at every
       corner, 22.0 to 22.9 uA over 16 samples. Met.
   * - 19
     - The start-up meter conducts backwards while the supply ramps.
     - low
     - The meter's drain follows the supply at 0.6 vdd.
     - startup bench record: the meter reads under 0.2 uA of reverse current at any
       instant of the ramp. Met.


Fourth set: the drawn core measured, and the power-on trim search
-----------------------------------------------------------------

These cases come from a run of the landed filter on a fresh clone and from a reading of the
plan's section on the power-on trim search. Figures are from ``signoff run
signoff/heir_biquad.toml`` on the circuit of this revision (heir_bias, heir_gm and heir_cmfb
extracted, the other cells from their schematics) unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 20
     - The configuration held seven corners, two of them added by the project, and the
       crossings' worst corner for noise, passband gain and common-mode gain
       (fs_rclow_hot) was in none.
     - medium
     - The five locked corners are tt, ss_rchigh_hot, sf_rclow_cold, ff_rchigh_cold and
       fs_rclow_hot, and signoff/heir_biquad.toml adds none. Rows that named old corners
       moved to the new ones, and the model's parameter files were written for the five.
     - Every row at the five corners (see the README's results). Met.
   * - 21
     - The datasheet gave Q as sqrt(C2/C1).
     - low
     - With node 1 damped, Q = sqrt(C1/C2).
     - doc/datasheet.rst. Met.
   * - 22
     - The model had no half-unit state and no node-1 output, so the logic bench could not
       reproduce the search's rounding or the detector.
     - high
     - The model gained the half input with w0 and Q at the eight half states, fitted from
       the trim bench's runs with the half unit in, and node-1 outputs scaled so that node 1
       equals the input at w0. The logic bench's slicer models resolve crossings by
       interpolation and carry an offset and a delay.
     - logic bench: 360 tones over the five corners' parameters, 7380 checks, 0 failures,
       worst edge error 0.83 ps. Met.
   * - 23
     - The detector's budget does not close within 5% of C1 with 18 um2 devices, and a
       slicer whose enable cuts its input stage changes C1 between search and use.
     - high
     - The preamplifier is always biased and only the stages after it are enabled. Its
       input pair is 36 um2 a side, about 196 fF, since node 1 has too little removable MIM
       for the 90 um2 that 0.5 mV needs; node 1's MIM was re-centred with it, and node 2's
       gate capacitance balances it (case 27's Q).
     - slicer bench of this revision: sigma(Vos) 0.98 mV over 16 samples at tt (-2.15 to
       +1.60 mV), above the 0.5 mV aimed at. Input capacitance 191 to 204 fF, on and off
       within 0.06% of C1 (slicer_cin). trim_search_mismatch holds the result. Partly met.
   * - 24
     - At ss_rchigh_hot code 110 gave 8.95 MHz, so a one-code miss left the window.
     - high
     - With Q held and node 2's gate share equal to node 1's, the MIM corners narrow the
       spread of fc at code 100 to 7.61 to 11.98 MHz; at ss_rchigh_hot code 110 gives
       9.48 MHz and 111 10.83 MHz. trim_search_mismatch draws at tt, ss_rchigh_hot and
       sf_rclow_cold.
     - trim bench and trim_search_mismatch. Met.
   * - 25
     - A flop of the hardened logic sees clk after the clock tree and node 1's edge after an
       input buffer, which skews the decision by 1 to 4% of w0.
     - high
     - heir_arbiter orders the two slicers' rising edges in transistors beside them and
       holds its decision; the logic takes lead half a period later on clk's falling edge,
       as an input with a 5 ns delay in the SDC.
     - trimsearch bench with the arbiter in every run, and the flow's slack rows. Met.
   * - 26
     - With no tone, slicers without hysteresis clock the logic on noise or a droop signal.
     - medium
     - About 25 mV of hysteresis in both slicers (23.8 to 30.2 mV over the corners); the
       chip holds search_en low with no tone.
     - slicer bench; the logic bench's no-tone case. Met.
   * - 27
     - The detector balances the frequency where node 1 is in phase with the input, not fc,
       and the ratio of the two ranged from 0.955 to 1.006 with Q from 0.683 to 0.72.
     - high
     - Q is held within 0.69 to 0.725 at every code and corner (the q_corners row) by the
       gate capacitance on node 2, and the tone is placed at the middle of the measured spread
       of fc against the balance.
     - trimsearch bench: fc over the small-signal in-phase frequency at the code found 0.975
       to 1.006; fc over the measured balance 0.986 to 1.027 over the trials; tone at
       9.94 MHz. Met.


Fifth set: power-down, the landed search read again, and the drawn-leaf plan
----------------------------------------------------------------------------

These cases come from a reading of the plan's section on power-down (28 to 31), from a run
and reading of the landed search on a fresh clone (32 to 36), and from a reading of the
power-down and drawn-leaf plans (37 to 41). Figures are from ``signoff run
signoff/heir_biquad.toml`` on the circuit of this revision (heir_bias, heir_gm and heir_cmfb
extracted, the other cells from their schematics) unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 28
     - With the injector and the start-up's load both switched off in power-down, a fault
       that leaves either on raises no current, so the planted fault cannot fail its row.
     - high
     - One switch, in the injector's source; the load and sense device stay, so sense rests
       at vdd. The planted fault ties that switch's gate to vdd in the schematic and the
       layout script.
     - injector_switch_held_on fails pd_current_tt. Met.
   * - 29
     - The logic stays powered in power-down and runs as RTL in the benches, drawing
       nothing, while its cells leak several times the transistors' current.
     - medium
     - The logic's leakage is read from the routed netlist with OpenSTA at the kit's hot
       libraries and added to the transistors' current; both parts are printed.
     - pd bench (pd_analog_ua and pd_logic_*_ua) and the datasheet's power-down table. Met.
   * - 30
     - Right after pd rises, the CMFB bias diodes discharge their gates for microseconds, so
       an early reading counts current that is still dying away.
     - medium
     - pbias, vcmfb and heir_vcm's mirror node are pulled to vdd in power-down, and the
       current is the mean over the last 2 us of a 10 us stay.
     - pd bench. Met.
   * - 31
     - pd during a search has no defined path into the logic, because the clock stops with
       the slicers, and a trial finished before the bias settles picks a wrong code.
     - high
     - pd acts on the logic without a clock; an unfinished search returns to a wake wait of
       WAKE_WAIT cycles and restarts, a finished code is held.
     - trimsearch_pd (pulse inside the last trial at ss_rchigh_hot, same code 110 as at
       power-on); the logic bench's pd cases and the reset test with pd. Met.
   * - 32
     - The arbiter's latch sits at its balance point in the operating point with the slicers
       off, with 68 uA of crowbar current and a state that is not repeatable.
     - medium
     - The latch is cleared while slicer_en is low, so lead rests low.
     - lead_rest row at every corner; the ac bench's supply current no longer carries the
       crowbar. Met.
   * - 33
     - Code 111 at ss_rchigh_hot sits 0.7% inside the search window, and the trim's span is
       larger than the untrimmed spread needs.
     - medium
     - Smaller trim units against a larger fixed part, placed when heir_cap is re-centred on
       its extracted nodes.
     - Not built here: it belongs with the drawn capacitor cells. Open.
   * - 34
     - The search bench falls back to the current folder and to 200 mVpp when its settings
       are missing.
     - low
     - Every signoff setting is required, and the tone's amplitude is a required argument of
       each search bench's command.
     - tests/test_settings.py: each bench entry with each setting removed fails and names it.
       Met.
   * - 35
     - The slicer and arbiter are never checked in CI.
     - medium
     - A slicer bench of about 10 s a run with rows at every corner; the arbiter's rows come
       with its drawn cell.
     - slicer_hysteresis, slicer_hysteresis_mismatch, slicer_delay and slicer_cin. Met for the
       slicer; the arbiter's row is open with its drawn cell.
   * - 36
     - The slicer edges ring in the search transient under trapezoidal integration.
     - low
     - Gear at the CI step damps the arbiter's regeneration and gives wrong codes, and gear at
       ngspice's own truncation tolerance costs 2.7 times as much, so CI keeps the
       trapezoidal run and the figure comes from the gear bench (doc/failures.rst).
     - trimsearch against trimsearch_gear at the five corners: same codes and fc, trial skews
       within 0.3 ns, and within 0.31 ns once the trapezoidal run took device bypass. Met for
       the figure; CI's runs still ring.
   * - 37
     - The flow's fast library is cold, so the power-down row cannot see the logic's worst
       leakage.
     - high
     - The logic's leakage is read at ss_100C_1v60 and ff_100C_1v95 and carried to 105 C by
       the tt libraries' factor; the rows run at 1.62 and 1.98 V.
     - pd_current and pd_current_tt. Met.
   * - 38
     - One drawn heir_cap cannot serve both nodes with their present trim ratio.
     - high
     - Two cells from one unit, or counts that set the ratio.
     - Not built here: it belongs with the drawn capacitor cells. Open.
   * - 39
     - A wake wait inside START_WAIT would push the power-on search past the transient.
     - medium
     - A separate wake count, used only after pd; START_WAIT is unchanged.
     - trim_search at every corner (search time 5.0 to 5.5 us) and trimsearch_pd. Met.
   * - 40
     - The added benches do not fit in 25 minutes as planned.
     - medium
     - One transient a corner for both power-down figures, a slicer bench of about 10 s a
       run, CI measured after the power-down work.
     - Fresh-clone CI took 29 and 31.6 minutes after the power-down work, then 23.9 minutes
       once the search bench took device bypass, a shorter record and ac at the code found
       alone in its mismatch samples, and 22.4 minutes (commit 204a0f9) with the tone bench at
       a 4 ns step (doc/failures.rst, "CI past its 25 minutes"). The new benches'
       core-seconds in that run, summed wall time of their runs under its 8-way load: pd 372
       (budget 600), trimsearch_pd 248 (budget 120, over: its record runs to 14.8 us), slicer 207
       (400), psrr 116 (150). Met.
   * - 41
     - pd at the search's last edge can leave done high over a partly reset code.
     - medium
     - pd never resets the code, the half state or done; done is its own flop, set one
       cycle after the last decision, and START reloads 100 on a clock edge.
     - logic bench: pd at -1, 0 and +1 ns of the last decision's edge and at seven offsets
       about done's edge, 0 failures. Met.
   * - 42
     - Noise at trim code 111, ss_rchigh_hot: 207.4 and 208.1 uV against 200.
     - medium
     - Units W=17, resistor 2.95 um: gm at tt up 7.0%; capacitance re-centred, code 111
       at 10.27 MHz.
     - noise_trim, worst 194.3 uV (ss_rchigh_hot, 1.98 V). Met.
   * - 43
     - The datasheet gave the output load only as the characterisation's, yet it is part of
       node 2; a lighter load raises the corner.
     - low
     - The load is an operating condition; the README's output ports name it.
     - Documents only, no run. Met.
