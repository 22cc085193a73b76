* heir_biquad corner frequency at every trim code
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1

* each bit is pulled to vdd or vss through 1 kohm, the other resistor opened to 1 gohm
rhigh2 vdd trim2 1g
rlow2 trim2 0 1k
rhigh1 vdd trim1 1g
rlow1 trim1 0 1k
rhigh0 vdd trim0 1g
rlow0 trim0 0 1k
rhighh vdd th 1g
rlowh th 0 1k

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
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm" > common_mode.txt

save v(inp) v(inn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames

alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c0.txt h

alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c1.txt h

alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c2.txt h

alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c3.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c4.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c5.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c6.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_c7.txt h

* the same codes with the half unit in, as the power-on search tries them
alter rhighh 1k
alter rlowh 1g
alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h0.txt h

alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h1.txt h

alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h2.txt h

alter rhigh2 1g
alter rlow2 1k
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h3.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h4.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1g
alter rlow1 1k
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h5.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1g
alter rlow0 1k
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h6.txt h

alter rhigh2 1k
alter rlow2 1g
alter rhigh1 1k
alter rlow1 1g
alter rhigh0 1k
alter rlow0 1g
ac dec 40 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata trim_h7.txt h
.endc
.end
