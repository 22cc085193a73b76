.subckt heir_cap top t2 t1 t0 th vdd vss fixed_w=5.80 trim_w=5.97

* every instance sets both widths for its node, so the defaults are not used

* fixed part; bottom plates on vss keep their substrate capacitance off the node.
* node 1's cells take a smaller fixed part so that both nodes switch the same
* fraction of their own total capacitance.
xfix1 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_w} l={fixed_w}
xfix2 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_w} l={fixed_w}
xfix3 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_w} l={fixed_w}
xfix4 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_w} l={fixed_w}
xfix5 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_w} l={fixed_w}

* trim units of 72 ff (node 1) and 68 ff (node 2) at tt, binary weighted; one code
* step switches a unit in every cell of a node. the corner goes as 1/c, so a step
* between codes 011 and 101, 7.4 to 9.4% in the trim table over the five corners,
* switches about that fraction of each node's capacitance. a unit is in while its
* bit is low, so a higher code raises the corner.
* node 1's units are 6.5% larger, because its losses pull q below the square root
* of the capacitance ratio and the ratio must hold at every code.
xtrim0_1 top bottom0 sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={trim_w}
xtrim1_1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={trim_w}
xtrim1_2 top bottom1 sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={trim_w}
xtrim2_1 top bottom2 sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={trim_w}
xtrim2_2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={trim_w}
xtrim2_3 top bottom2 sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={trim_w}
xtrim2_4 top bottom2 sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={trim_w}

* half unit for the power-on search, in while th is high, so that a trial code
* sits at the capacitance midpoint between it and the code below. the length
* halves the unit's area inside the mim edge.
xhalf top bottomh sky130_fd_pr__cap_mim_m3_1 w={trim_w} l={(trim_w+0.15)/2}

* switches scaled with the bit, zero of each unit near 2 ghz
xswitch0 bottom0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch1 bottom1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch2 bottom2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitchh bottomh th vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit inverters; the pfets are the kit's high-threshold device, because its
* standard pfet at 0.15 um leaks about 50 na when off at fast pmos and 105 c
xinvn0 gate0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp0 gate0 t0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn1 gate1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp1 gate1 t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn2 gate2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp2 gate2 t2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads
cwtop top vss 20f
cwbottom0 bottom0 vss 5f
cwbottom1 bottom1 vss 5f
cwbottom2 bottom2 vss 5f
cwbottomh bottomh vss 5f

.ends heir_cap
