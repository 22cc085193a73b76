Design review
=============

The plan was reviewed against the requirements before design work started, and a second
set of cases came later from a reading of the plan and the specification. Each entry gives
the failing case, its severity, the fix or the reason for none, and the run that covers
it with its state. Figures come from ``signoff run signoff/heir_biquad.toml`` on the
schematic (no layout is drawn yet) unless the entry names another run.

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
     - Equation corrected and |T(f)| checked with the bench loads.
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
     - The model takes its corner frequency from the transistors at codes 000, 100 and
       111 at every corner, and fc_error_pct is the worst of the three.
     - Not built yet: the rule stands in signoff/pending with the model.
   * - 3
     - A bare output noise density gives an rms that depends on the model's time step.
     - medium
     - The noise parameter is the integrated output rms over 1 kHz to 20 MHz, generated
       band-limited so that the rms does not depend on the step, and compared with the
       noise bench at every corner.
     - Not built yet: the rule stands in signoff/pending with the model.
