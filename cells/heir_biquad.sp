.subckt heir_biquad_open inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd vss
+ cmfb1_out cmfb1_in cmfb2_out cmfb2_in node1_fixed_w=2.81 node1_trim_w=5.855 node2_fixed_w=3.21 node2_trim_w=5.67

* the capacitor cells take the sizes above, tuned for fc and q at typical with the slicer
* on node 1 and the gate capacitance on node 2. Each node switches the same fraction of
* its own capacitance, so q stays flat over the trim, and that fraction puts code 111 near
* 10.3 mhz where the untrimmed corner is lowest.

xbias vdd vss vbp vbn pd heir_bias
xvcm vcm vbn pd vdd vss heir_vcm

* power-on search detector: the input pins and node 1 squared by identical slicers,
* whose rising edges the arbiter orders
xslice_in inp inn ref_clk slicer_en vbn vdd vss heir_slicer
xslice_node1 n1p n1n node1_clk slicer_en vbn vdd vss heir_slicer
xarbiter ref_clk node1_clk lead slicer_en vdd vss heir_arbiter

* first integrator (node 1): input, loop feedback and damping
xg1 inp inn n1p n1n vbp vbn cmfb1_in vdd vss heir_gm
xg2 outn outp n1p n1n vbp vbn cmfb1_in vdd vss heir_gm
xgq n1n n1p n1p n1n vbp vbn cmfb1_in vdd vss heir_gm
xcmfb1 n1p n1n vcm cmfb1_out vbn pd vdd vss heir_cmfb
xc1p1 n1p trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
xc1p2 n1p trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
xc1p3 n1p trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
xc1n1 n1n trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
xc1n2 n1n trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
xc1n3 n1n trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}

* second integrator (node 2): six capacitor cells to node 1's three, so that the
* trim units keep the 1:2 ratio of the node totals
xg3 n1p n1n outp outn vbp vbn cmfb2_in vdd vss heir_gm
xcmfb2 outp outn vcm cmfb2_out vbn pd vdd vss heir_cmfb
xgatep outp pd vss heir_gatecap
xgaten outn pd vss heir_gatecap
xc2p1 outp trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2p2 outp trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2p3 outp trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2p4 outp trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2p5 outp trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2p6 outp trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2n1 outn trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2n2 outn trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2n3 outn trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2n4 outn trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2n5 outn trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xc2n6 outn trim2 trim1 trim0 th vdd vss heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}

.ends heir_biquad_open

* the product: both common-mode loops closed
.subckt heir_biquad inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd vss
xcore inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd vss vcmfb1 vcmfb1 vcmfb2 vcmfb2 heir_biquad_open
.ends heir_biquad
