.subckt heir_vcm vcm vbn pd vdd vss

* one unit current, turned round by a pmos mirror
xsink mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xdiode1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsource1 vcm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsource2 vcm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsource3 vcm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsource4 vcm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica of one input device at its current
xinput vcm vcm tail vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58

* tail replica at the tail's density, saturated, carrying half the current. The
* other half runs in a res_high_po, so the tail node sits at i r, which follows
* the overdrive as the core resistor does; the length keeps the real tails 0.1 to
* 0.14 v above vdsat.
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xlevel tail vss vss sky130_fd_pr__res_high_po w=0.69 l=40

* power-down (pd high is off): the mirror node goes to vdd and the vcm pin to vss.
* The pin's switch only holds a node whose source is already off. 0.35 um long
* against the leakage of the kit's shortest pfet.
xpd_mirror mirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd_vcm vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_invn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_invp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads
cwvcm vcm vss 10f
cwmirror mirror vss 5f
cwtail tail vss 5f

.ends heir_vcm
