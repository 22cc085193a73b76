* heir_biquad operating point: gm r of the core and the headroom of the devices that run short of it
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload load 0 {vdd}

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

rsourcep vcm inp 2k
rsourcen vcm inn 2k

* search detector off, its outputs loaded by the logic's inputs
rslicer_en slicer_en 0 1k
* powered up: pd held low by the chip's driver
rpd pd 0 1k
cref ref_clk 0 5f
clead lead 0 5f

xdut inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 heir_biquad
xload outp outn load 0 adc_load

* device parameters exist only in the schematic, so this bench runs with --schematic
.control
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt

let unit = @m.xdut.xcore.xbias.xm1_0.msky130_fd_pr__nfet_01v8[gm]
let narrow = unit + @m.xdut.xcore.xbias.xm1_1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xbias.xm1_2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xbias.xm1_3.msky130_fd_pr__nfet_01v8[gm]
let branch = 4 * @m.xdut.xcore.xbias.xm1_0.msky130_fd_pr__nfet_01v8[id]
let gm_us = 1e6 * unit
let gm_r = narrow * v(xdut.xcore.xbias.src) / branch
echo "gm_us = $&gm_us"
echo "gm_r = $&gm_r"

* volts above vdsat: the wide device and its cascode, a tail, a fixed load of node 1
* and the cmfb pair
let wide_mv = 1e3 * (v(xdut.xcore.xbias.dx) - v(xdut.xcore.xbias.src) - @m.xdut.xcore.xbias.xm2_0.msky130_fd_pr__nfet_01v8[vdsat])
let cascode_mv = 1e3 * (v(xdut.xcore.vbp) - v(xdut.xcore.xbias.dx) - @m.xdut.xcore.xbias.xcas.msky130_fd_pr__nfet_01v8[vdsat])
let tail_mv = 1e3 * (v(xdut.xcore.xg1.tail) - @m.xdut.xcore.xg1.xtail1.msky130_fd_pr__nfet_01v8[vdsat])
let load_mv = 1e3 * (v(vdd) - v(xdut.xcore.n1p) - @m.xdut.xcore.xg1.xfixp1.msky130_fd_pr__pfet_01v8[vdsat])
let pair_mv = 1e3 * (v(xdut.xcore.xcmfb1.fold) - v(xdut.xcore.xcmfb1.tail) - @m.xdut.xcore.xcmfb1.xsense.msky130_fd_pr__nfet_01v8[vdsat])
let vcm_v = v(vcm)
let node1_v = v(xdut.xcore.n1p)
echo "wide_mv = $&wide_mv"
echo "cascode_mv = $&cascode_mv"
echo "tail_mv = $&tail_mv"
echo "load_mv = $&load_mv"
echo "pair_mv = $&pair_mv"
echo "vcm_v = $&vcm_v"
echo "node1_v = $&node1_v"
.endc
.end
