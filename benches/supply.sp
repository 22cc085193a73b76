* heir_biquad corner frequency at both ends of the supply range, trim code 100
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
save v(inp) v(inn) v(outp) v(outn) i(vsupply)
set wr_singlescale
set wr_vecnames

* the corner's own supply, then both ends of the range
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata supply_corner.txt h

alter vsupply dc = 1.62
alter vload dc = 1.62
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua_v162 = $&supply_ua" >> bias.txt
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata supply_v162.txt h

alter vsupply dc = 1.98
alter vload dc = 1.98
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua_v198 = $&supply_ua" >> bias.txt
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata supply_v198.txt h
.endc
.end
