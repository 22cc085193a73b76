* heir_biquad rejection of a small signal on its supply, differential and common mode
.include ../cells/heir_biquad.sp
.include load.sp

* the ripple enters through the supply's own source impedance
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vload load 0 {vdd}

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

* upstream stage at the filter's own common mode, quiet
rsourcep vcm inp 2k
rsourcen vcm inn 2k

* search detector off, its outputs loaded by the logic's inputs
rslicer_en slicer_en 0 1k
rpd pd 0 1k
cref ref_clk 0 5f
clead lead 0 5f

xdut inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 heir_biquad
xload outp outn load 0 adc_load

.control
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt

save v(vdd) v(outp) v(outn)
ac dec 10 10k 100meg
let ripple = v(vdd)
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata psrr.txt ripple diff cm
.endc
.end
