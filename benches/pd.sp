* heir_biquad supply current in power-down, then its wake when pd falls
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload load 0 {vdd}

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

* upstream stage at the filter's own common mode, no signal
rsourcep vcm inp 2k
rsourcen vcm inn 2k

* search detector off, its outputs loaded by the logic's inputs
rslicer_en slicer_en 0 1k
cref ref_clk 0 5f
clead lead 0 5f

* the chip's driver holds pd high for 10 us from the operating point, then wakes the filter
vpd pdrive 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rpd pdrive pd 1k

xdut inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 heir_biquad
xload outp outn load 0 adc_load

* reference current meter: one mirror unit on vbp, fed apart from the filter's supply so
* that it adds nothing to the power-down current
xmeter0 meter xdut.xcore.vbp msupply msupply sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmeter1 meter xdut.xcore.vbp msupply msupply sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmeter2 meter xdut.xcore.vbp msupply msupply sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmeter3 meter xdut.xcore.vbp msupply msupply sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
vmsupply msupply 0 {vdd}
vmeter meter 0 {0.6*vdd}

.control
op
let supply_ua = -1e6 * i(vsupply)
let vbp_v = v(xdut.xcore.vbp)
let outp_v = v(outp)
echo "op_supply_ua = $&supply_ua" > pd_op.txt
echo "op_vbp_v = $&vbp_v" >> pd_op.txt
echo "op_outp_v = $&outp_v" >> pd_op.txt

save i(vsupply) i(vmeter) v(outp) v(outn) v(vcm) v(pd)
tran 20n 18u 0 20n
let isupply = -i(vsupply)
let iref = i(vmeter)
let vout_cm = (v(outp) + v(outn)) / 2
let vpd = v(pd)
let vcm_pin = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata pd.txt isupply iref vout_cm vpd vcm_pin
.endc
.end
