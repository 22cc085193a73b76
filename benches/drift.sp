* heir_biquad corner frequency at 0, 27, 60 and 105 c, trim code 100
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

* supply current at each temperature, to refuse a run whose bias core sits at zero current
option temp=0
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua_t0 = $&supply_ua" > bias.txt
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata drift_t0.txt h

option temp=27
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua_t27 = $&supply_ua" >> bias.txt
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata drift_t27.txt h

option temp=60
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua_t60 = $&supply_ua" >> bias.txt
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata drift_t60.txt h

option temp=105
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua_t105 = $&supply_ua" >> bias.txt
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata drift_t105.txt h
.endc
.end
