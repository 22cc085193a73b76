* heir_biquad small-signal response at trim code 100
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

vsourcep sourcep vcm dc 0 ac 0.5
vsourcen sourcen vcm dc 0 ac 0.5 180
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k

* search detector off, its outputs loaded by the logic's inputs
rslicer_en slicer_en 0 1k
* powered up: pd held low by the chip's driver
rpd pd 0 1k
cref ref_clk 0 5f
clead lead 0 5f

xdut inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 heir_biquad
vload load 0 {vdd}
xload outp outn load 0 adc_load

.control
* supply current, to refuse a run whose bias core sits at zero current
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt
* the arbiter's decision must rest low while the search is off
let lead_v = v(lead)
echo "lead_v = $&lead_v" > lead.txt

save v(inp) v(inn) v(outp) v(outn)
ac dec 40 10k 1g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt h
.endc
.end
