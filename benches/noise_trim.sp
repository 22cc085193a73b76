* heir_biquad differential output noise at every trim code, 1 khz to 20 mhz
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload load 0 {vdd}

* each bit is pulled to vdd or vss through 1 kohm, the other resistor opened to 1 gohm
rhigh2 vdd trim2 1g
rlow2 trim2 0 1k
rhigh1 vdd trim1 1g
rlow1 trim1 0 1k
rhigh0 vdd trim0 1g
rlow0 trim0 0 1k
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

.control
* supply current, to refuse a run whose bias core sits at zero current
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua = $&supply_ua" > bias.txt

set wr_singlescale
set wr_vecnames

* code 000
alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c0.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c0.txt

* code 001
alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c1.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c1.txt

* code 010
alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c2.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c2.txt

* code 011
alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c3.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c3.txt

* code 100
alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c4.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c4.txt

* code 101
alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c5.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c5.txt

* code 110
alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c6.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c6.txt

* code 111
alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_trim_ac_c7.txt h
noise v(outp, outn) vsourcep dec 20 1k 20meg
print onoise_total > noise_trim_c7.txt
.endc
.end
