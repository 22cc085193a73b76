* heir_biquad trims itself against a reference tone from its supply ramp
.include ../cells/heir_biquad.sp
.include load.sp

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vload load 0 pwl(0 0 1u {vdd})

* reference tone through the benches' 2 kohm a side; the ac sources serve the static runs
vsourcep sourcep vcm dc 0 ac 0.5 sin(0 {tone_vpp/4} {tone_hz})
vsourcen sourcen vcm dc 0 ac 0.5 180 sin(0 {-tone_vpp/4} {tone_hz})
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k

* the chip's power-down driver; low through the search unless a pulse is asked for
vpd pdrive 0 pwl(0 0 {pd_start} 0 {pd_start + 2n} {vdd} {pd_stop} {vdd} {pd_stop + 2n} 0)
rpd pdrive pd 1k
xdut inp inn outp outn vcm trim2 trim1 trim0 th slicer_en pd ref_clk lead vdd 0 heir_biquad
xload outp outn load 0 adc_load

* the logic's inputs: about two gate loads on each sensed net
cref ref_clk 0 5f
clead lead 0 5f

* chip pins into the logic: power-on reset released once the supply is up, the search
* enabled, the static trim pins at 100
vreset reset 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
rreset reset rst_n 1k
cresetn rst_n 0 5f
rsearch_en vdd search_en 1k
csearch_en search_en 0 5f
rpin2 vdd pin2 1k
rpin1 pin1 0 1k
rpin0 pin0 0 1k

* logic in the loop, its bridges' delays set to a gate's
asense [pd ref_clk rst_n search_en pin2 pin1 pin0 lead] [dpd dclk drst_n dsearch_en dpin2 dpin1 dpin0 dlead] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
asearch [dpd dclk drst_n dsearch_en dpin2 dpin1 dpin0 dlead] [dtrim2 dtrim1 dtrim0 dhalf dslicer_en ddone] search
.model search d_cosim simulation="ivlng" sim_args=["heir_trim_search"]
adrive [dtrim2 dtrim1 dtrim0 dhalf dslicer_en ddone] [drive2 drive1 drive0 driveh drive_en done] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
cdone done 0 5f

* each capacitor pin takes the logic's output through a driver's 1 kohm; the ac runs
* drop the logic and pull the pin to a rail instead
rdrive2 drive2 trim2 1k
rhigh2 vdd trim2 1g
rlow2 trim2 0 1g
rdrive1 drive1 trim1 1k
rhigh1 vdd trim1 1g
rlow1 trim1 0 1g
rdrive0 drive0 trim0 1k
rhigh0 vdd trim0 1g
rlow0 trim0 0 1g
rdriveh driveh th 1k
rhighh vdd th 1g
rlowh th 0 1g
rdrive_en drive_en slicer_en 1k
rlow_en slicer_en 0 1g

.control
* ngspice cuts trtol to 1 for any xspice device; the bridges and the logic have no
* truncation error, so the analog part keeps the default of every other bench
set xtrtol=7
* no device bypass: with it, the arbiter's mutex flipped after it had settled in mismatch
* samples where the gear run and the run without bypass found the code that the skews call for
* trimsearch.py ends the run 20 ns after done rises, or here if it never does
save v(vdd) v(done) v(trim2) v(trim1) v(trim0) v(th) v(slicer_en) v(ref_clk) v(lead) v(xdut.xcore.node1_clk)
tran 0.1n 6.9u 0 1n
set wr_singlescale
set wr_vecnames
wrdata search.txt v(vdd) v(done) v(trim2) v(trim1) v(trim0) v(th) v(slicer_en) v(ref_clk) v(lead) v(xdut.xcore.node1_clk)
.endc
.end
