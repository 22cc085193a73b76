* heir_biquad common-mode loops, each broken in turn with a double-injection probe
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply2 supply2 0 {vdd}
rsupply2 supply2 vdd2 1
vload load 0 {vdd}

rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

rsourcep vcm inp 2k
rsourcen vcm inn 2k

* node 1 loop broken, node 2 loop closed
* search detector off, its outputs loaded by the logic's inputs
rslicer_en slicer_en 0 1k
cref ref_clk 0 5f
clead lead 0 5f
rslicer_en2 slicer_en2 0 1k
rpd pd 0 1k
rpd2 pd2 0 1k
cref2 ref_clk2 0 5f
clead2 lead2 0 5f

xdut1 inp inn outp1 outn1 vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 a1 b1 loop2 loop2 heir_biquad_open
xload1 outp1 outn1 load 0 adc_load
vx1 b1 a1 dc 0 ac 1
ix1 0 a1 dc 0 ac 0

* node 2 loop broken, node 1 loop closed
xdut2 inp2 inn2 outp2 outn2 vcm2 trim2 trim1 trim0 th slicer_en2 pd2 ref_clk2 lead2 vdd2 0 loop1 loop1 a2 b2 heir_biquad_open
xload2 outp2 outn2 load 0 adc_load
rsourcep2 vcm2 inp2 2k
rsourcen2 vcm2 inn2 2k
vx2 b2 a2 dc 0 ac 1
ix2 0 a2 dc 0 ac 0

.control
* supply current of each copy, to refuse a run whose bias core sits at zero current
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_ua_node1 = $&supply_ua" > bias.txt
let supply_ua = -1e6 * i(vsupply2)
echo "supply_ua_node2 = $&supply_ua" >> bias.txt

save v(a1) v(a2) i(vx1) i(vx2)
set wr_singlescale
set wr_vecnames

ac dec 20 1 1g
let vx = v(a1)
let ix = i(vx1)
wrdata loop_node1_v.txt vx ix
let vx = v(a2)
let ix = i(vx2)
wrdata loop_node2_v.txt vx ix

alter vx1 acmag=0
alter vx2 acmag=0
alter ix1 acmag=1
alter ix2 acmag=1
ac dec 20 1 1g
let vx = v(a1)
let ix = i(vx1)
wrdata loop_node1_i.txt vx ix
let vx = v(a2)
let ix = i(vx2)
wrdata loop_node2_i.txt vx ix
.endc
.end
