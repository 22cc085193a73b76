* heir_cmfb loop round one heir_gm with node 2's capacitor cells and the next stage,
* broken at vcmfb
.include load.sp
.include ../cells/heir_vcm.sp
.include ../cells/heir_cap.sp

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
xcp1 outp trim2 trim1 trim0 th vdd 0 heir_cap
xcp2 outp trim2 trim1 trim0 th vdd 0 heir_cap
xcp3 outp trim2 trim1 trim0 th vdd 0 heir_cap
xcp4 outp trim2 trim1 trim0 th vdd 0 heir_cap
xcp5 outp trim2 trim1 trim0 th vdd 0 heir_cap
xcp6 outp trim2 trim1 trim0 th vdd 0 heir_cap
xcn1 outn trim2 trim1 trim0 th vdd 0 heir_cap
xcn2 outn trim2 trim1 trim0 th vdd 0 heir_cap
xcn3 outn trim2 trim1 trim0 th vdd 0 heir_cap
xcn4 outn trim2 trim1 trim0 th vdd 0 heir_cap
xcn5 outn trim2 trim1 trim0 th vdd 0 heir_cap
xcn6 outn trim2 trim1 trim0 th vdd 0 heir_cap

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
