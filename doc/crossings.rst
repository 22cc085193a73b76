=========
Crossings
=========

The specification's ranges allow more combinations than the five locked corners. The short
benches of each block (ac, tone, cmfb, noise, noise_trim and startup), the model bench, and the
power-down and supply-rejection benches (pd and psrr, in a run of their own) are run outside CI at every
crossing of process (tt, ss, ff, sf, fs), passives (typical, low, high), temperature (0 and
105 C) and supply (1.62 and 1.98 V), 60 corners, by ``make crossings``. Two runs are
recorded below. The extracted run simulates heir_bias, heir_gm and heir_cmfb from the
netlists extracted from their layouts and the other cells from their schematics. The
schematic run simulates every cell from its schematic, with no wiring of the drawn cells,
and was made before the model bench joined the crossings, so it has no model figures.
The extracted run is of the circuit as it stands in this revision.

Each crossing bench runs every row that applies at every corner. ``signoff sim`` also prints
the rows that the specification holds at typical alone (power, Q at trim code 100), and
those print as missed at some crossings; they are not failures. params_drift prints as not
measured, because the crossings have no committed parameter files. No row that applies at every corner was missed at any crossing in
either run.

Worst cases
-----------

From the extracted run of this revision, each with its crossing:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Worst
     - Crossing
     - Limit
   * - ac
     - fc
     - 7.621 MHz and 11.92 MHz
     - fs, high passives, 105 C, 1.62 V (ss_rchigh_hot gives 7.624); sf, low passives, 0 C, 1.98 V
     - 7 to 13 MHz
   * - ac
     - Q (printed)
     - 0.700 and 0.718
     - fs, low passives, 105 C, 1.62 V; ss, low passives, 0 C, 1.98 V
     - 0.69 to 0.73 at tt only
   * - tone
     - HD3
     - -41.19 dBc
     - ff, high passives, 0 C, 1.62 V
     - at most -40 dBc
   * - tone
     - gain at 1 MHz
     - -0.20 dB
     - fs, low passives, 105 C, 1.62 V
     - within 1 dB
   * - noise
     - output noise
     - 180.5 uV
     - fs, low passives, 105 C, 1.98 V
     - at most 200 uV
   * - noise_trim
     - output noise at every code within 9 to 11 MHz
     - 194.4 uV
     - fs, high passives, 105 C, 1.98 V, code 111 (ss_rchigh_hot gives 194.3)
     - at most 200 uV
   * - cmfb
     - phase margin
     - 73.8 degrees
     - ff, low passives, 105 C, 1.98 V
     - at least 55 degrees
   * - cmfb
     - DC loop gain
     - 14.3
     - fs, low passives, 105 C, 1.62 V
     - at least 10
   * - startup
     - reference current
     - 16.6 and 37.7 uA
     - ff, high passives, 0 C, 1.98 V; ss, low passives, 105 C, 1.98 V
     - 14 to 41 uA
   * - startup
     - settling after 1.62 V
     - 0 us
     - every crossing
     - at most 2 us
   * - model
     - model fc against the transistors, worst of codes 000, 100, 111
     - 0.15%
     - sf, low passives, 0 C, 1.98 V
     - at most 3%
   * - model
     - model noise against the transistors
     - -2.0%
     - fs, high passives, 105 C, 1.62 V
     - within 10%
   * - pd
     - supply current in power-down, transistors and logic
     - 1.233 uA
     - ff, high passives, 105 C, 1.98 V
     - at most 2 uA
   * - pd
     - wake time
     - 2.52 us
     - fs, high passives, 105 C, 1.62 V
     - at most 5 us
   * - psrr
     - differential supply rejection, worst of 100 kHz, 1 and 10 MHz
     - 70.5 dB
     - sf, low passives, 0 C, 1.98 V
     - at least 50 dB
   * - psrr
     - common-mode supply rejection at 1 MHz (printed)
     - 4.96 dB
     - sf, low passives, 105 C, 1.62 V
     - no row

Four crossings go beyond the five locked corners, none by enough to miss a row: the lowest
fc, 7.621 MHz at fs with high passives, 105 C and 1.62 V, against 7.624 at ss_rchigh_hot; the
most in-window noise, 194.4 uV at the same crossing and 1.98 V, code 111, against 194.3 at
ss_rchigh_hot; the least CMFB phase margin, 73.8 degrees at ff, low passives, 105 C and
1.98 V, against 77.1 at sf_rclow_cold; and the highest reference current, 37.7 uA at ss, low
passives, 105 C and 1.98 V, against 36.9 at fs_rclow_hot. The power-down run, of the circuit
before its units were resized and not run again, adds two: the largest power-down current,
1.233 uA at ff, high passives, 105 C and 1.98 V, against 1.227 uA at fs_rclow_hot, where the
transistors' part is largest at fast NMOS and hot, and the longest wake, 2.52 us at fs, high
passives, 105 C and 1.62 V, against 2.47 us at ss_rchigh_hot. The least differential supply
rejection is sf_rclow_cold's own. The schematic record below is of the circuit of an
earlier revision (before the slicers, the half unit and heir_gatecap) and was not run again.

What was done
-------------

The crossing runs of the previous revision put the lowest and highest fc at ss_rchigh_hot
and sf_rclow_cold and the worst noise, passband gain and common-mode gain at fs_rclow_hot;
these are now three of the five locked corners. The extracted run was made again on the
circuit with power-down, the cleared arbiter latch and the high-threshold logic pfets, and
gave the same extremes as before to the printed figures. It was made once more after the
input and bias units grew to W=17 and the node capacitance was re-centred, with the
noise_trim bench added; that run is the one below. An earlier revision's node-2 gate
capacitance narrowed the fc spread over the crossings from 7.21 to 12.67 MHz to 7.58 to
11.95 MHz. The slicers and the trim search are not run at the crossings: the search needs a
transient of minutes a corner. No block stopped working at any crossing.

.. include:: crossings/extracted.rst

.. include:: crossings/extracted-powerdown.rst

.. include:: crossings/schematic.rst
