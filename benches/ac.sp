* heir_biquad small-signal response at trim code 100
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

vsourcep sourcep vcm dc 0 ac 0.5
vsourcen sourcen vcm dc 0 ac 0.5 180
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k

xdut inp inn outp outn vcm trim2 trim1 trim0 vdd 0 heir_biquad
vload load 0 {vdd}
xload outp outn load 0 adc_load

.control
* supply current, to refuse a run whose bias core sits at zero current
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt

* gm of one narrow bias unit, and gm r of the narrow device (both units) with the core resistor
let gm1 = @m.xdut.xcore.xbias.xm1_0.msky130_fd_pr__nfet_01v8[gm]
let gm1b = @m.xdut.xcore.xbias.xm1_1.msky130_fd_pr__nfet_01v8[gm]
let iwide = @m.xdut.xcore.xbias.xm2_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_9.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_10.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_13.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_14.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbias.xm2_15.msky130_fd_pr__nfet_01v8[id]
let gm_r = (gm1 + gm1b + @m.xdut.xcore.xbias.xm1_2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xbias.xm1_3.msky130_fd_pr__nfet_01v8[gm]) * v(xdut.xcore.xbias.src) / iwide
let gm_us = 1e6 * gm1
echo "gm_us = $&gm_us"
echo "gm_r = $&gm_r"

save v(inp) v(inn) v(outp) v(outn)
ac dec 40 10k 1g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt h
.endc
.end
