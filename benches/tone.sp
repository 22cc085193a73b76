* heir_biquad from its supply ramp, passing a 1 mhz tone of 200 mvpp differential
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vload load 0 pwl(0 0 1u {vdd})

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

vsourcep sourcep vcm sin(0 0.05 1meg)
vsourcen sourcen vcm sin(0 -0.05 1meg)
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k

* search detector off, its outputs loaded by the logic's inputs
rslicer_en slicer_en 0 1k
* powered up: pd held low by the chip's driver
rpd pd 0 1k
cref ref_clk 0 5f
clead lead 0 5f

xdut inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 heir_biquad
xload outp outn load 0 adc_load

.control
save v(inp) v(inn) v(outp) v(outn) v(vdd) i(vsupply)
* 4 ns largest step, 250 points a tone period, read on a 1 ns grid; against a 1 ns step the
* five corners' hd3 moved by 0.007 dB at most, and gain and power by less than 0.01%
tran 1n 9u 0 4n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vsupply = v(vdd)
let isupply = -i(vsupply)
linearize vin vout vsupply isupply
set wr_singlescale
set wr_vecnames
wrdata tone.txt vin vout vsupply isupply
echo "freq = 1e6" > tone_setup.txt
echo "t_start = 4e-6" >> tone_setup.txt
echo "cycles = 5" >> tone_setup.txt
.endc
.end
