* heir_cmfb loop round one heir_gm with node 2's capacitor and gate-capacitance cells
* and the next stage, broken at vcmfb. The gates of the gm cell that node 2 drives in
* the filter are left to the filter's cmfb bench.
.include load.sp
.include ../cells/heir_vcm.sp
.include ../cells/heir_cap.sp
.include ../cells/heir_gatecap.sp

* node 2's capacitor cells at code 100. The widths are those of node 2 in heir_biquad_open.
.param node2_fixed_w=3.21 node2_trim_w=5.67

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload load 0 {vdd}

xb vdd 0 vbp vbn pd heir_bias
rpd pd 0 1k
xvcm vcm vbn pd vdd 0 heir_vcm

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

rsourcep vcm inp 2k
rsourcen vcm inn 2k

xdut inp inn outp outn vbp vbn loop_in vdd 0 heir_gm
xsense outp outn vcm loop_out vbn pd vdd 0 heir_cmfb
xload outp outn load 0 adc_load
xcp1 outp trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcp2 outp trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcp3 outp trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcp4 outp trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcp5 outp trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcp6 outp trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcn1 outn trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcn2 outn trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcn3 outn trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcn4 outn trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcn5 outn trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xcn6 outn trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node2_fixed_w} trim_w={node2_trim_w}
xgatep outp pd 0 heir_gatecap
xgaten outn pd 0 heir_gatecap

* double-injection probe from the cmfb output into the controlled loads
vx loop_in loop_out dc 0 ac 1
ix 0 loop_out dc 0 ac 0

.control
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt

save v(loop_out) i(vx)
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let vx = v(loop_out)
let ix = i(vx)
wrdata loop_cell_v.txt vx ix
alter vx acmag=0
alter ix acmag=1
ac dec 20 1 1g
let vx = v(loop_out)
let ix = i(vx)
wrdata loop_cell_i.txt vx ix
.endc
.end
