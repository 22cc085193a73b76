* heir_biquad differential output noise, 1 khz to 20 mhz
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload load 0 {vdd}

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

vsourcep sourcep vcm dc 0 ac 1
rsourcep sourcep inp 2k
rsourcen vcm inn 2k

* search detector off, its outputs loaded by the logic's inputs
rslicer_en slicer_en 0 1k
* powered up: pd held low by the chip's driver
rpd pd 0 1k
cref ref_clk 0 5f
clead lead 0 5f

xdut inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 heir_biquad
xload outp outn load 0 adc_load

* supply current, to refuse a run whose bias core sits at zero current
.control
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt

noise v(outp, outn) vsourcep dec 20 1k 20meg 1
setplot noise2
print all > noise_totals.txt

* output density for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
.end
