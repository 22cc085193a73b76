.subckt heir_gatecap top vss

* gate capacitance for node 2. node 1 carries two input gates, a slicer and three
* drains beside its mim, and node 2 far less for its size. with node 2 given the
* same share of gate as node 1, the mim corners move both nodes alike and q holds.
* six short fingers, inverted by the common mode, keep the channel's series
* resistance far above any pole that would disturb the integrator.
xfinger1 vss top vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfinger2 vss top vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfinger3 vss top vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfinger4 vss top vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfinger5 vss top vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfinger6 vss top vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* estimated wire load
cwtop top vss 10f

.ends heir_gatecap
