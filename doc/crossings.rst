=========
Crossings
=========

The specification's ranges allow more combinations than the five locked corners. The short
benches of each block (ac, tone, cmfb, noise and startup) and the model bench are run outside CI at every
crossing of process (tt, ss, ff, sf, fs), passives (typical, low, high), temperature (0 and
105 C) and supply (1.62 and 1.98 V), 60 corners, by ``make crossings``. Two runs are
recorded below. The extracted run simulates heir_bias, heir_gm and heir_cmfb from the
netlists extracted from their layouts and heir_vcm and heir_cap from their schematics. The
schematic run simulates every cell from its schematic, with no wiring of the drawn cells,
and was made before the model bench joined the crossings, so it has no model figures.
Both runs are of the circuit as it stands in this revision.

Each crossing bench runs every row that applies at every corner. ``signoff sim`` also prints
the rows that the specification holds at typical alone (power, Q at trim code 100), and
those print as missed at some crossings; they are not failures. params_drift prints as not
measured, because the crossings have no committed parameter files. No row that applies at every corner was missed at any crossing in
either run.

Worst cases
-----------

From the extracted run, each with its crossing:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Worst
     - Crossing
     - Limit
   * - ac
     - fc
     - 7.21 MHz and 12.67 MHz
     - ss, high passives, 105 C, 1.62 V; sf, low passives, 0 C, 1.98 V
     - 7 to 13 MHz
   * - ac
     - Q (printed)
     - 0.688 and 0.724
     - fs, high passives, 105 C, 1.62 V; ss, low passives, 0 C, 1.98 V
     - 0.69 to 0.73 at tt only
   * - tone
     - HD3
     - -42.09 dBc
     - ff, high passives, 0 C, 1.62 V
     - at most -40 dBc
   * - tone
     - gain at 1 MHz
     - -0.25 dB
     - fs, low passives, 105 C, 1.62 V
     - within 1 dB
   * - noise
     - output noise
     - 193.1 uV
     - fs, low passives, 105 C, 1.98 V
     - at most 200 uV
   * - cmfb
     - phase margin
     - 74.7 degrees
     - ff, low passives, 105 C, 1.98 V
     - at least 55 degrees
   * - cmfb
     - DC loop gain
     - 11.6
     - fs, low passives, 105 C, 1.62 V
     - at least 10
   * - startup
     - reference current
     - 16.3 and 38.1 uA
     - ff, high passives, 0 C, 1.98 V; ss, low passives, 105 C, 1.98 V
     - 14 to 41 uA
   * - startup
     - settling after 1.62 V
     - 0 us
     - every crossing
     - at most 2 us
   * - model
     - model fc against the transistors, worst of codes 000, 100, 111
     - 0.22%
     - ff, low passives, 0 C, 1.62 V
     - at most 3%
   * - model
     - model noise against the transistors
     - -2.0%
     - fs, high passives, 105 C, 1.62 V
     - within 10%

The schematic run gives fc from 7.36 to 12.97 MHz, 2.1 to 2.4% above the extracted figures,
because it lacks the drawn cells' wiring and the distributed capacitance of the sense
resistors. Its other worst cases are within a few tenths of the extracted ones: HD3
-42.25 dBc, noise 194.2 uV, phase margin 71.0 degrees, DC loop gain 11.9.

What was done
-------------

The first extracted crossing run put the lowest and highest fc at ss_rchigh_hot and
sf_rclow_cold, outside the five locked corners. Both crossings are now corners of
signoff/heir_biquad.toml, so every row that runs at each corner is held there in CI, and the
trim's reach rows hold at them too. At ss_rchigh_hot code 111 would not have reached 10 MHz,
and the trim units were grown for it (doc/failures.rst). No block stopped working at any
crossing.

The first crossing run of the model bench failed at 4 of the 60 crossings, because its
testbench compared the sum of the two rounded outputs exactly (doc/failures.rst). The
comparison now has a 1 nV tolerance, and the record below is of the second run, in which
the model's corner frequency is within 0.01 to 0.22% of the transistors' at every code and
crossing.

.. include:: crossings/extracted.rst

.. include:: crossings/schematic.rst
