Design failures
===============

Each entry names the failure, its cause and the fix. Figures are from schematic runs of
``signoff sim`` at the corner given.

Diode-loaded CMFB amplifier in triode at 1.62 V
-----------------------------------------------

The first heir_cmfb loaded its NMOS pair with PMOS diodes and took vcmfb from the diode on
the reference side. At tt and 1.8 V the reference device had 10 mV of Vds above Vdsat, and
at 1.62 V it fell into triode. The cause is the high threshold of pfet_01v8 (about 1.0 V at
tt, more at ss and cold): a PMOS diode holds its drain near 0.3 to 0.5 V, while an NMOS pair
whose gates sit at vcm (about 1.15 V) needs its drains above vcm minus Vth, about 0.55 V.
The pair now drives an NMOS diode (the fold node, about 0.7 V) fed from a local PMOS source,
and an NMOS mirror of that diode feeds the PMOS output diode that makes vcmfb. heir_cmfb
keeps its ports because the PMOS source is biased inside the cell from vbn.

Q of 0.78 with equal capacitor cells
------------------------------------

With one capacitor cell on node 1 and two on node 2, Q was 0.777 at tt. The gate
capacitance of the input devices does not follow the 1:2 ratio of the MIM: node 1 carries
two input gates and node 2 one gate and the next stage. Node 1 now has two half-size cells
and node 2 five, which gave Q = 0.710 at tt. The trim LSB stays near 9% on both nodes,
because each node keeps the same share of switched units.

CMFB phase margin of 55 degrees after a change of load density
--------------------------------------------------------------

Moving the controlled loads and the CMFB output diode from W=16 L=2 to the vbp unit (W=8
L=4) cut the transconductance of the output diode, so the pole at vcmfb fell and node 1's
loop kept 55.5 degrees at tt. The output diode is now two units with a mirror of twice the
current, which doubles that pole for the same loop gain. Node 1 returned to 64 degrees at
tt, 70 at ss_rchigh_cold and 68 at ff_rclow_hot.

Trim bench altered a source with a parameter
--------------------------------------------

The first trim bench set the bit sources with ``alter ... dc={vdd}``. Braces are not
expanded in a control section, so every code ran as 000 and every fc was the same. Each bit
is now pulled to vdd or vss by a pair of resistors, one of which is altered between 1 kOhm
and 1 GOhm.

PMOS loads in triode at ff_rclow_hot with W=9 input devices
-----------------------------------------------------------

With input devices of W=9 L=4 the core settled at 28 uA for 170 uS, and at ff_rclow_hot (1.62 V,
105 C) the current rose to 38 uA with an overdrive near 0.4 V. vcm reached 1.34 V, the
PMOS loads fell 35 mV into triode, Q dropped to 0.54 and the gain at DC to -2.2 dB. The
input devices and the narrow bias device are now W=15 L=4, which gives the same gm at a
lower current and overdrive (0.19 V at tt), so vcm falls to 1.1 V at tt and 1.28 V at
ff_rclow_hot. HD3 at ss_rchigh_cold stays below -43 dBc. The core was also scaled by 1.15 for noise
(see below).

Wide bias device in triode at ff_rclow_hot
------------------------------------------

The wide device's drain is vbp, one PMOS Vsg below the supply. With the PMOS unit at W=8
L=4 for iref/4 the device sat 88 mV in triode at ff_rclow_hot, gm R fell to 0.67 and the loop
gain to 0.40. The vbp unit is now W=12 L=4 for the same current, so the PMOS Vsg is
smaller, and the margin is 90 mV at ff_rclow_hot and 170 mV at ss_rchigh_cold.

Common-mode offset of 110 mV from the CMFB balance point
--------------------------------------------------------

The tails mirror vbn at a Vds near 0.3 V against the diode's 0.7 V and carry about 4%
less than 2 iref, so the controlled loads had to carry 23% less than their nominal
iref/4. With the CMFB's low transconductance this put node 1 110 mV above vcm at tt. The
tails moved to L=4 and the fixed loads to 0.95 of a unit. The integrator nodes now sit
22 to 35 mV below vcm at tt and the cold corners, and 70 to 110 mV below at the hot
corners, where the shift adds to the PMOS loads' headroom.

Node 2 loop gain negative at DC
-------------------------------

After the offset was removed, the double-injection probe on node 2's loop gave T(0) near
-40 at tt and ss_rchigh_cold. With node 2's CMFB opened, its common mode couples back to itself
through G2's tail, node 1 and G3's tail, and with tails close to triode that path has a
gain above one, so the loop opened at the probe is itself unstable and no phase margin can
be read. The closed loop was stable (a positive common-mode impedance of 91 kOhm at
node 2), but the figure could not be trusted. vcm was raised back so the tails sit 0.12
to 0.2 V above Vdsat, which lowers their output conductance, and T(0) of node 2 is now
positive at every corner.

Noise of 203 uV at ff_rclow_hot after the PMOS density change
-------------------------------------------------------------

Halving the PMOS density raised the loads' share of the noise, and ff_rclow_hot reached 203 uV
against 200 uV. The input devices, the narrow bias device and the node capacitance were
scaled by 1.15 (W=13 to W=15, the core resistor shortened from 8.7 to 7.5 um, the MIM
unit from 5.66 to 6.12 um), which brought ff_rclow_hot to 187 uV for 0.71 mW at tt.

Corner frequency outside its window over mismatch
-------------------------------------------------

On the sweep's corners, 16 mismatch samples of the first circuit reached 6.89 MHz at
ff_rchigh_hot and 13.15 MHz at ss_rclow_cold, with sigma(fc) of 1.2%. The bias core's gm
sets every cell's gm, so its mismatch reaches fc one for one. The core resistor of 0.69 um
width carried most of it through its head resistance. The resistor is now four 5.73 um
segments, which brought sigma(fc) at tt to 0.68%. The narrow and wide devices are now four
and sixteen copies of the input unit, so the pair's threshold mismatch, which counts against
a source voltage of only 0.09 V, is halved, and the core's mirrors grew with them. sigma(fc)
is 0.41% at tt, 0.37% at ff_rchigh_hot and 0.42% at ss_rclow_cold, and the 96 samples span
7.17 to 12.73 MHz (schematic, ``signoff sim signoff/heir_biquad.toml ac --samples 16``).

Common-mode loops with a DC gain of 1.6 at ss_rclow_hot
-------------------------------------------------------

At ss_rclow_hot and 1.62 V the triode tail replica of heir_vcm put vcm at 1.39 V, 0.18 V
above what the tails need, and the PMOS loads sat 0.08 V above Vdsat. Both common-mode loops
kept a DC gain of only 1.6 to 1.8. The replica is now a copy of the tail at the tail's
density with gate on vbn, saturated, carrying half of a unit current, while a res_high_po
carries the other half and sets the tail node at I R. Because the core makes I R track the
overdrive, the tails keep 0.10 to 0.14 V above Vdsat at every corner and the loads 0.15 V at
ss_rclow_hot. Node 1's loop gain then rose only to 4.2, because GQ's tail conductance loads
node 1 for the common mode. The error pair was widened from W=2 to W=8 and the fold diode now
carries a quarter of a unit current into a mirror of six units, which raised node 1's DC gain
to 12.9 to 39.8 over the corners with 63 to 68 degrees of phase margin.

Node 2's loop negative at DC once more
--------------------------------------

With the saturated replica the tails first kept only 70 to 90 mV above Vdsat, and the
double-injection probe read T(0) near -51 on node 2's loop at tt, the coupling through G2's
and G3's tails described above. The tails, the vbn diode and every vbn mirror moved to half
the density (the tail unit from W=32 to W=64 at L=4), which lowers Vdsat by about a quarter
for the same tail voltage. T(0) of node 2 is positive at every corner.

Phase margin of 60 degrees with long controlled loads
-----------------------------------------------------

Moving the controlled loads and the CMFB output diode from W=6 L=2 to W=12 L=4 cut their
output conductance, but added gate capacitance on vcmfb and lowered the phase margin of
node 1's loop to 60.3 degrees at ss_rclow_cold. They went back to W=6 L=2, for 63.4 degrees
there, once the error amplifier gave enough gain on its own.

Q flat at 0.695 over the trim codes
-----------------------------------

Giving node 1 three capacitor cells with a smaller fixed part, against six on node 2, makes
both nodes switch the same fraction of their capacitance, and Q no longer moved with the code
(0.694 to 0.695 at tt, against 0.669 to 0.760 before). It sat below 0.707, because the node
conductance lowers Q below the square root of the capacitance ratio. Node 1's trim units
are now about 5% larger than node 2's and its fixed units smaller, both set as parameters
of the top level, which gives 0.705 to 0.706 over the eight codes at tt with the drawn
cells extracted.

Corner frequency moving with the supply
---------------------------------------

The plan's target is a change of at most 0.5% in fc from 1.62 to 1.98 V at every corner.
The first circuit moved 1.9 to 2.6%, and the supply bench (supply_term_pct) still prints
more than 0.5% at four of the five corners. The attempts, each run with the supply bench at
the five corners:

1. The wide device's drain was held by an ideal cascode, as a diagnosis only. The term fell
   to 0.40 to 0.64% at four corners, which is what the filter itself contributes, and
   stayed at 3.4% at ss_rclow_hot. The core carried the rest.
2. heir_vcm's saturated tail replica, made for headroom, cut ss_rclow_hot from 8.1% to 4.4%.
   A replica current source of L=8 for a stiffer tail voltage raised the tail voltage by
   80 mV, put the loads into triode at ss_rclow_hot and was taken back.
3. The wide device now has an NMOS cascode whose gate sits i r above vgn. The term is 0.57%
   at tt, 0.62% at ff_rchigh_hot, 0.45% at ff_rchigh_cold, 1.23% at ss_rclow_cold and
   4.81% at ss_rclow_hot (extracted core), and 0.72% and 1.56% at the crossing corners
   ss_rchigh_hot and sf_rclow_cold. At 1.62 V the slow corners leave too little
   room under vbp (0.29 to 0.36 V) for the wide device and a cascode, so the cascode falls
   into triode there, and ss_rclow_hot's term is the filter's own, with the loads 0.13 V
   above Vdsat at 1.62 V.

The corners that bound the window (ss_rchigh_hot at 1.62 V and sf_rclow_cold at 1.98 V)
are at their own worst supply, so the term is part of the fc and fc_mismatch rows, which are
met. The supply_term row is a stretch row of the project and gates nothing.

CMFB phase margin of 55.8 degrees once heir_cmfb was extracted
--------------------------------------------------------------

With heir_cmfb simulated from its layout, node 1's loop fell from 63 to 55.8 degrees at
ss_rclow_cold. The error pair's gate (W=8 L=2) was larger than the MIM shunts (5 by
5 um), so the sense network made a pole near 0.8 MHz and a zero near 1.6 MHz, which by
hand costs about 11 degrees at the crossover; the extracted wiring on foldgate and vcmfb
lowered the non-dominant poles further. The
shunts are now 10 by 10 um and the fold diodes and mirror W=2 L=1 instead of W=4 L=2. The
margin is 79.7 degrees or more at every corner. The larger shunts add capacitance on the
integrating nodes, and the MIM of heir_cap was re-centred for it.

CMFB mirror of six units that the layout cannot draw
----------------------------------------------------

The fold diode's mirror went to six units in the schematic, but the layout script draws the
mirror, foldgate and foldrefgate as one multi-finger device whose neighbouring fingers share
drains, and six mirror fingers beside two and two diode fingers leave a shared drain between
two nets. The mirror is seven units, which gives a DC gain of 13.6 at ss_rclow_hot against
12.9 with six.

Distributed sense resistors
---------------------------

Drawn as 50 segments of 40 um, each 2 MOhm sense resistor carries its substrate capacitance
along its length, where the schematic model puts half at each end. At 10 MHz each side then
shows about 1.5 uS of loss on the integrating node instead of 0.15 uS, which lowered fc by
about 1.4% and Q by 0.008 at tt when heir_cmfb was first extracted. The MIM was re-centred
and node 1's parameters retuned on the extracted cells.

HD3 at ff_rchigh_cold after the cascode
---------------------------------------

With the first cascode bias the wide device sat close to triode at 1.62 V, and the
reference current at ff_rchigh_cold fell by 3.5%. With the drawn cells extracted, HD3
there was -41.9 dBc, against -42.3 dBc on the schematic before these changes. The cascode's gate was raised (the level resistor from 6.5 to 9 um), which gives
the wide device 35 to 100 mV above Vdsat at 1.62 V and HD3 of -42.09 dBc.

Trim reach short at a crossing corner
-------------------------------------

The crossing runs put the lowest corner frequency at ss_rchigh_hot (7.21 MHz), below the
locked ff_rchigh_hot (7.30 MHz). With the trim's reach at tt (1.374 from code 100 to
111), code 111 there would have given about 9.9 MHz; this was worked out, not simulated. The trim units of both
nodes grew by about 3.5% in area and the fixed parts shrank by as much as the units that are
in at code 100, so fc at mid-scale stayed put. Code 111 now gives 10.14 MHz at ss_rchigh_hot
and the largest step is 12.9%. ss_rchigh_hot and sf_rclow_cold are corners of the filter
configuration, and the reach rows hold at both the locked and the crossing corners.

Model testbench comparing rounded outputs exactly
-------------------------------------------------

The model's tone testbench first checked its common mode as outp + outn equal to twice
OUT_CM. outp and outn are OUT_CM plus and minus half the output, rounded apart, so their sum
differed from twice OUT_CM in the last bit at some parameter values. The testbench failed
at 4 of the 60 crossing corners of the first model crossing run, none of them a sign-off
corner. The sum is now compared within 1 nV.

Q spread over the MIM corners
-----------------------------

At the new corners Q ran from 0.683 (ss_rchigh_hot, code 111) to 0.729 (sf_rclow_cold,
code 111), against 0.69 to 0.725. A run at tt with the resistor and capacitor corners set
apart showed the capacitor corner alone moving Q from 0.692 (high) to 0.722 (low), and the
resistor corner not at all. Node 1 carried much more gate and junction capacitance for its
MIM than node 2, so a MIM corner moved C1 and C2 by different fractions. The node-1 slicer
made this worse (0.720 to 0.756). heir_gatecap, six NMOS gate fingers of 12 by 3 um on
each side of node 2, gives node 2 node 1's share of gate capacitance, and node 2's fixed
MIM shrank by as much. The corner frequency at code 100 now spans 7.58 to 11.95 MHz instead
of 7.17 to 12.58.

The first re-centring left Q rising with the code (0.7157 at 000 to 0.7229 at 111 at tt),
and the q_corners row missed at fs_rclow_hot, codes 000 and 001 (0.6886 in the first CI run
of this revision). Node 1's trim unit grew from 6.12 to 6.22 um and its fixed part shrank
from 2.30 to 2.12 um, which flattens Q over the codes. Q over every code and corner now spans
0.6930 (fs_rclow_hot, 000) to 0.7203 (sf_rclow_cold, 000).

Slicer comparator on low-threshold PMOS
---------------------------------------

The first slicer loaded its comparator with pfet_01v8_lvt diodes, because a pfet_01v8
diode takes about 1.1 V at 1.62 V and left the NMOS pair no headroom under the gain
stage's output, which sits 0.15 V below the supply. The filter is built from nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 only. Current-source loads from a local mirror
were tried first and never tripped, because the pair's drains could not fall below its
source, about 1.1 V, which is above an inverter's threshold. NMOS followers now take the
gain stage's outputs down by a Vgs, and the symmetrical comparator runs on pfet_01v8
diodes. Offset, hysteresis and delay hold at all five corners (hysteresis 23.8 to 30.2 mV).

Search transient and ac runs in one deck
----------------------------------------

The trim search bench first ran its ac analyses after the transient in the same deck, so
that both saw one mismatch draw. A d_cosim instance cannot be run a second time: each
later analysis printed "This VVP simulation has already run", and in two mismatch samples
ngspice stopped responding after eight ac runs, with no time-out of its own. The ac runs
now take a second deck, the same netlist without the logic and its bridges, which draw no
mismatch.

Search transient three times slower with the logic in the loop
--------------------------------------------------------------

With any XSPICE instance in a circuit, ngspice cuts trtol from 7 to 1 for the whole
circuit. The search transient took 212 s at tt against 65 s with trtol at 7 (set xtrtol=7)
and found the same code at the same time within 1 ns. The bridges and the logic have no
truncation error, so the analog part keeps the default of every other bench.

Search figures rejected on a sound run
--------------------------------------

Three measurement faults were met on the first runs of the search bench, each refusing a
run whose circuit had worked. done was required above 90% of the supply on every point
after it crossed half the supply, which its own 100 ps edge breaks; it is now required to
stay above half the supply, and the pins are read from 5 ns later. The band-pass phase of
node 1 was required to start between 45 and 135 degrees, but at fs_rclow_hot node 2's loss
leaves node 1 a DC path and 36 degrees at 100 kHz; a lead between 0 and 180 degrees is now
accepted. The skew of each trial took its last nine reference edges, the last of which
ends the trial after the slicers have turned off; that edge is now left out.

Search unfinished at the end of the transient
---------------------------------------------

With counts of 8, 8 and 7 cycles and a transient of 7 us, done never rose at ss_rchigh_hot
and in 8 of its 16 mismatch samples, so those runs gave no figure. The slicers' comparators
there take 0.7 us after slicer_en rises to give their first edge, against about 0.1 us at
tt. TRIAL_WAIT became 6 cycles (47 cycles in all), and the transient runs to 7.2 us; done
rises by 6.5 us at ss_rchigh_hot. The same run found a trial stretch of code 000 while the
pins changed from 100 to 010, because the bridges' outputs do not switch at one instant;
stretches shorter than 20 ns are no longer taken as trials.

Edge timing at the search transient's step
------------------------------------------

The search transient runs with a 1 ns largest step and the default trtol, to keep CI within
its time. A run at tt of the deck of that time (counts of 16, 12 and 9 cycles) with a 0.1 ns
step and trtol 1 (1045 s, outside CI)
gave the same code and search time within 0.4 ns, and trial skews of 2.14, -2.28 and
0.07 ns against 2.33, -2.35 and -0.01 ns. Single edges in the coarse run scatter by up to
0.9 ns, which the seven-reading vote averages; the mean skew of a trial differs by at most
0.19 ns (0.7% of w0).

The arbiter's latch at its balance point
----------------------------------------

With the slicers off both grants of heir_arbiter are high and its decision latch is in hold,
and the operating point found the latch at its balance point: afirst = bfirst = 0.84 V and
lead = 1.27 V at tt, with about 68 uA of crowbar current. The ac bench's operating point read
627.7 uA against 560.0 uA once the latch was resolved, and which state the op found was not
repeatable between two runs of one deck. The first power-down runs read the same latch as
29 uA at 1.62 V and 125 uA at 1.98 V of "power-down" current at tt, since nothing else drew
current. The latch is now cleared while slicer_en is low: a pfet on en pulls afirst high and
an nfet on en opens its pull-down, with the same two devices on the other side held on so
that both sides load alike. lead now rests at vss in every operating point (the lead_rest
row), and the arbiter bench's skew is unchanged at 0 ps.

Gear integration of the search
------------------------------

The search transient was first moved from trapezoidal to gear integration at its 1 ns
largest step and ngspice's relaxed truncation tolerance (xtrtol = 7), to remove the ringing
after every slicer edge. The search then went wrong at four corners: at tt the code was 001
(7.40 MHz), at ff_rchigh_cold 010 (6.73 MHz) and at fs_rclow_hot 111 (13.92 MHz). lead
changed from vote to vote while node 1's edge came a steady 2 ns after the tone's. With
large steps gear damps the arbiter's regeneration as it damps the ringing, so the mutual
exclusion and the latch resolve late or the wrong way. At tt, gear with a truncation
tolerance of 3 still failed, while gear at ngspice's own tolerance of 1 and gear at a 0.5 ns
step both decided every vote correctly, at 2.7 times the trapezoidal run's time. That would
take the 55 search runs of CI well past 25 minutes. The CI runs therefore stay trapezoidal,
which regenerates correctly at the 1 ns step, and the datasheet's search figure comes from
the trimsearch_gear bench (gear at tolerance 1). At the five corners both give the same code
and fc, with trial skews within 0.3 ns of each other.

Leakage of the kit's shortest pfet in power-down
------------------------------------------------

The first power-down runs on the fixed latch gave 1.03 uA (1.62 V) and 1.63 uA (1.98 V) of
transistor current at fs_rclow_hot, with 1.2 uA of logic leakage still to add. Off at
0.15 um, the kit's pfet_01v8 leaks 48 nA at fs and 105 C (76 nA at ff), against 2 pA at
0.35 um and 0.15 to 0.26 nA for pfet_01v8_hvt at 0.15 um. Its nfet at 0.15 um leaks a few
picoamps. Every static gate that idles in power-down had one such pfet off: the bit
inverters of the 18 capacitor cells, the arbiter, the slicers' logic and the pd inverters.
Those pfets are now the kit's high-threshold device, which keeps 76% of the standard
device's drive, and the power-down switches and inverters of heir_bias, heir_cmfb and
heir_vcm are 0.35 um long. The transistors' part is now 9 nA at fs_rclow_hot and 1.98 V.

A locked output common mode read as a wake
------------------------------------------

One power-down run after the 0.35 um change used a GDS of heir_cmfb built before its script
was mended, in which the pd inverter's output was not wired to the two pull-ups. Their gates
floated, vcmfb stayed at vdd, and after pd fell the outputs settled at 1.945 V with node 1
at 0.64 V at tt and 1.98 V. The bench reported a wake time of 1.25 us, because it measured
settling to the final value whatever that value was. The layout is mended (LVS matches), and
the power-down bench now also fails a run whose woken output common mode ends more than
100 mV from the vcm pin.

CI past its 25 minutes
----------------------

The fresh-clone CI runs of the power-down work took 29 and 31.6 minutes on 8 cores. A local
`signoff run signoff/heir_biquad.toml` of that revision took 1,620 s, with the 8 workers
busy to the end: 12,064 core-seconds of runs as measured under that load (each run's wall
time, summed), 8,124 of them the 53 search runs at 153 s each. Three changes were tried on
the search bench, which is where the time goes.

- A 2 ns largest step in place of 1 ns needed 34% fewer Newton iterations at tt, but the
  Icarus shim of d_cosim reported "time reversal" in four of the five corners' runs, which
  voids them: a rejected analog step went back past a time already given to the logic. The
  step stays at 1 ns.
- The record now ends 20 ns after done rises, a mismatch sample runs the ac circuit at the
  code found alone (its row reads only that code's corner; the code nearest 10 MHz and the
  trials' figures are read at the corners), and lead_rest takes the fc row's runs at both
  supplies instead of runs of its own. Kept.
- SPICE's device bypass in the trapezoidal search run cut the device-load time by 43% at tt.
  The code and fc are the same at the five corners and in 47 of the 48 mismatch samples;
  ss_rchigh_hot sample 8, whose trial sat at its balance, chose 110 (9.57 MHz) in place of
  111 (10.95 MHz), the code nearer 10 MHz. Trial skews stay within 0.34 ns of the run without
  bypass and within 0.31 ns of the gear reference, against 0.27 ns between the run without
  bypass and the gear reference. At ss_rchigh_hot, in the
  corner's own run and in sample 7, the input slicer gives one extra edge 58 ns before its
  first regular one as it starts, which neither the run without bypass nor the gear run
  shows; START_WAIT absorbs it and the search ends one reference cycle earlier (5.35 against
  5.45 us). Kept in the trapezoidal run; the gear run, the datasheet's figure and the
  reference, evaluates every device.

The same local run then took 1,269 s, with 9,311 core-seconds of runs and the search runs at
100 s each, and the fresh-clone CI of that revision 1,432 s (23.9 minutes). The last search
to finish was the one with the pd pulse, whose row reads only the code found; it now runs
the ac circuit at that code alone, as a mismatch sample does. The tone bench's largest step
went from 1 to 4 ns, 250 points a period of its 1 MHz tone: at the five corners hd3 moved by
0.007 dB at most and gain and power by less than 0.01%, at under a third of the run time.
With both, the fresh-clone CI took 1,344 s (22.4 minutes). Every operating point of the
whole filter still fails its first Newton iterations and goes to gmin stepping, about 650
iterations; that is left as it is.

Output noise of 208 uV at ss_rchigh_hot with trim code 111
-----------------------------------------------------------

The noise bench ties the trim pins to code 100, but the power-on search settles on code 111
at ss_rchigh_hot in some mismatch samples, and a part trimmed on the static pins can hold
any code whose corner lies within 9 to 11 MHz. The noise_trim bench runs .noise at all
eight codes, and its row holds every code within that window to 200 uV at both supplies. On
the circuit with W=15 units it gave 207.4 uV at 1.62 V and 208.1 uV at 1.98 V at
ss_rchigh_hot, code 111 (10.92 MHz), and 197.2 uV at code 110 (9.54 MHz).

For a fixed gm the output noise power goes as kT w0 / gm, so at one corner it grows about
linearly with the corner frequency that the trim sets. At ss_rchigh_hot that line crosses
200 uV near 10.0 MHz, where the trim_reach_up row needs code 111 to be, so the trim's
placement cannot meet the limit by itself. These were run outside CI, with ``signoff sim``
at ss_rchigh_hot and 1.62 V (extracted core), and left out:

1. More fixed MIM, so that code 111 falls to 10.13 MHz: 201.7 uV.
2. The core resistor shortened from 3.2 to 3.0 um with W=15 units. gm rose 4%, worth about
   2% of noise, but the reference current at fs_rclow_hot rose from 37.1 to 40.2 uA against
   the iref row's 41 uA.
3. Input and bias units of W=18 with the resistor at 2.85 um, which raises gm by 10% at the
   same unit current. The worst in-window noise fell to 191.5 uV, but the lower overdrive
   put HD3 at ff_rchigh_cold at -40.6 dBc against -40.

The units are now W=17 (the gm cell's halves 8.5 um) and the resistor 2.95 um. At tt the
gm bench (schematic) gives 211.1 uS against 197.3 uS before, 7.0% more, with the unit current
at 22.5 against 22.3 uA. The node capacitance was re-centred for it. Each node's trim units
are the same fraction of its own capacitance, which holds Q flat over the codes and puts code
111 at 10.27 MHz at ss_rchigh_hot instead of 10.92. The worst in-window noise is 194.3 uV
(ss_rchigh_hot, 1.98 V, code 111), HD3 at ff_rchigh_cold -41.2 dBc, and the supply power at tt
1.017 mW.

Arbiter decisions lost to the search run's numerics
---------------------------------------------------

After the resize, the trimsearch bench at sf_rclow_cold kept code 100 (11.88 MHz) in
mismatch sample 15, outside the trimmed window. Through the first trial node 1's edges led
the reference by 2.8 ns, yet lead fell for four of the seven votes. The same deck under gear
at ngspice's own tolerance found 010. Tried on the same decks:

1. Each side's decision gated by the other side's input instead of its request, which
   widens the race at a falling edge from three gate delays to five. Sample 15 found 001,
   but in the next run sample 1 kept 011 (11.03 MHz) with node 1 leading by about 1 ns. A
   record of the arbiter's inner nodes there showed the mutex flipping two nanoseconds
   after it had settled, with both requests steady, while the nodes rang by about 0.1 V
   with alternating sign. The circuit was sound and the run was not, so the gating was
   taken back.
2. Trapezoidal damping (xmu = 0.45): samples 1 and 15 found 010, but samples 2 and 12
   lost votes in the same way and chose 011 (11.11 MHz) and 000.
3. The trapezoidal run without device bypass, with xtrtol = 1 instead of 7, and with a
   0.5 ns largest step: each gave the same codes in samples 1, 2, 12 and 15 (010, 001, 001,
   010), and gear gave 010 in samples 1 and 15.

The search runs of CI now go without device bypass, the cheapest of the three, at about
45% more time a search run.

CMFB cell bench on capacitor cells that no node has
---------------------------------------------------

The heir_core row for the CMFB phase margin runs heir_cmfb round one heir_gm loaded with
node 2's capacitor cells, but the bench used heir_cap's default widths (5.80 and 5.97 um),
which no node of the filter has, and left out node 2's gate-capacitance cells. The bench now
takes node 2's widths from heir_biquad_open, with a test that they match, and carries both
heir_gatecap cells. The worst margin moved from 83.3 to 83.0 degrees (sf_rclow_cold,
extracted cell).
