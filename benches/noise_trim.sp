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

* every code; a bit is high while its pull-up is 1 kohm and its pull-down open
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let up2 = bit2 * 1e3 + (1 - bit2) * 1e9
  let down2 = (1 - bit2) * 1e3 + bit2 * 1e9
  let up1 = bit1 * 1e3 + (1 - bit1) * 1e9
  let down1 = (1 - bit1) * 1e3 + bit1 * 1e9
  let up0 = bit0 * 1e3 + (1 - bit0) * 1e9
  let down0 = (1 - bit0) * 1e3 + bit0 * 1e9
  alter rhigh2 $&up2
  alter rlow2 $&down2
  alter rhigh1 $&up1
  alter rlow1 $&down1
  alter rhigh0 $&up0
  alter rlow0 $&down0

  ac dec 40 100k 100meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata noise_trim_ac_c{$code}.txt h

  noise v(outp, outn) vsourcep dec 20 1k 20meg
  print onoise_total > noise_trim_c{$code}.txt
end
.endc
.end
