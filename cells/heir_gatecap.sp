.subckt heir_gatecap top pd vss

* gate capacitance for node 2. node 1 carries two input gates, a slicer and three
* drains beside its mim, and node 2 far less for its size. with node 2 given the
* same share of gate as node 1, the mim corners move both nodes alike and q holds.
* six short fingers, inverted by the common mode, keep the channel's series
* resistance far above any pole that would disturb the integrator.
xfinger1 vss top vss vss sky130_fd_pr__nfet_01v8 w=13.41 l=3 ad=3.89 as=3.89 pd=27.4 ps=27.4
xfinger2 vss top vss vss sky130_fd_pr__nfet_01v8 w=13.41 l=3 ad=3.89 as=3.89 pd=27.4 ps=27.4
xfinger3 vss top vss vss sky130_fd_pr__nfet_01v8 w=13.41 l=3 ad=3.89 as=3.89 pd=27.4 ps=27.4
xfinger4 vss top vss vss sky130_fd_pr__nfet_01v8 w=13.41 l=3 ad=3.89 as=3.89 pd=27.4 ps=27.4
xfinger5 vss top vss vss sky130_fd_pr__nfet_01v8 w=13.41 l=3 ad=3.89 as=3.89 pd=27.4 ps=27.4
xfinger6 vss top vss vss sky130_fd_pr__nfet_01v8 w=13.41 l=3 ad=3.89 as=3.89 pd=27.4 ps=27.4

* output switch: holds this side of node 2, an output pin, at vss in power-down
* (pd high). Minimum size, so that its junction adds about 1 ff to c2.
xpd_out top pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire load
cwtop top vss 10f

.ends heir_gatecap
