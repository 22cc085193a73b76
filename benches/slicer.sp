* heir_slicer on the bias core: trip points, delay at the reference tone, input capacitance on and off
.include bias_loads.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1

xbias vdd 0 vbp vbn pd heir_bias
rpd pd 0 1k
xloads vdd vbp vbn pload nload meas bias_loads
vpload pload 0 1.0
vnload nload 0 0.3
vmeas meas 0 {0.6*vdd}
xvcm vcm vbn pd vdd 0 heir_vcm

* differential source at vcm through 2 kohm a side: a slow ramp in series with the tone,
* which also carries the unit of the ac runs
vramp diff tone pwl(0 0 1 0)
vtone tone 0 dc 0 ac 1 sin(0 0.1 10meg)
esourcep sourcep vcm diff 0 0.5
esourcen sourcen vcm diff 0 -0.5
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k

ven enable 0 {vdd}
renable enable en 1k

* the slicer's own supply current, read beside its preamp's tail current. The tail is
* probed by its device name, which only the schematic keeps; once the slicer is drawn
* its extracted netlist renames the device and the probe must follow.
vslicer vdd slicervdd 0
xdut inp inn out en vbn slicervdd 0 heir_slicer

* next stage: an arbiter input and 5 ff
xarbiter out idle lead en vdd 0 heir_arbiter
ridle idle 0 1k
cload out 0 5f

* node 1's capacitor cells at code 100, half unit out, for c1. The widths are those of
* node 1 in heir_biquad_open.
.param node1_fixed_w=2.81 node1_trim_w=5.855
vnode1 node1 vcm dc 0 ac 0
xc1 node1 trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
xc2 node1 trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
xc3 node1 trim2 trim1 trim0 th vdd 0 heir_cap fixed_w={node1_fixed_w} trim_w={node1_trim_w}
rtrim2 vdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rth th 0 1k

* with en high and no input the comparator holds either state, and the operating point
* takes the low one only with a hint
.nodeset v(xdut.dec)=0

* gear damps the ringing that trapezoidal integration leaves after the output's edges
.options method=gear

.control
set wr_singlescale
set wr_vecnames
echo "freq = 1e7" > slicer_setup.txt
echo "resistance = 2000" >> slicer_setup.txt
echo "t_start = 0.04e-6" >> slicer_setup.txt
echo "t_stop = 0.26e-6" >> slicer_setup.txt

* delay at the reference tone, 200 mvpp differential
save v(inp) v(inn) v(out) v(vdd) i(vslicer) @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 0.3u
let vin = v(inp) - v(inn)
let vout = v(out)
let supply = v(vdd)
let islicer = i(vslicer)
let ipreamp = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
wrdata slicer_tone.txt vin vout supply islicer ipreamp

* slow ramp from -40 to +40 mv differential and back, 8 mv/us
alter @vtone[sin] = [ 0 0 10meg ]
alter @vramp[pwl] = [ 0 -0.04 0.5u -0.04 10.5u 0.04 20.5u -0.04 ]
tran 20n 20.5u
let vin = v(inp) - v(inn)
let vout = v(out)
let supply = v(vdd)
wrdata slicer_ramp.txt vin vout supply
alter @vramp[pwl] = [ 0 0 1 0 ]

* input capacitance at 10 mhz, enabled and disabled, each about its own operating
* point, then c1 alone
save all
op
let out_on = v(out)
echo "out_on = $&out_on" > slicer_ac.txt
ac lin 1 10meg 10meg
let sourcep_re = real(v(sourcep))
let sourcep_im = imag(v(sourcep))
let inp_re = real(v(inp))
let inp_im = imag(v(inp))
let sourcen_re = real(v(sourcen))
let sourcen_im = imag(v(sourcen))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
echo "on_sourcep_re = $&sourcep_re" >> slicer_ac.txt
echo "on_sourcep_im = $&sourcep_im" >> slicer_ac.txt
echo "on_inp_re = $&inp_re" >> slicer_ac.txt
echo "on_inp_im = $&inp_im" >> slicer_ac.txt
echo "on_sourcen_re = $&sourcen_re" >> slicer_ac.txt
echo "on_sourcen_im = $&sourcen_im" >> slicer_ac.txt
echo "on_inn_re = $&inn_re" >> slicer_ac.txt
echo "on_inn_im = $&inn_im" >> slicer_ac.txt

alter ven dc = 0
op
let out_off = v(out)
let current_off = i(vslicer) - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
echo "out_off = $&out_off" >> slicer_ac.txt
echo "current_off = $&current_off" >> slicer_ac.txt
ac lin 1 10meg 10meg
let sourcep_re = real(v(sourcep))
let sourcep_im = imag(v(sourcep))
let inp_re = real(v(inp))
let inp_im = imag(v(inp))
let sourcen_re = real(v(sourcen))
let sourcen_im = imag(v(sourcen))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
echo "off_sourcep_re = $&sourcep_re" >> slicer_ac.txt
echo "off_sourcep_im = $&sourcep_im" >> slicer_ac.txt
echo "off_inp_re = $&inp_re" >> slicer_ac.txt
echo "off_inp_im = $&inp_im" >> slicer_ac.txt
echo "off_sourcen_re = $&sourcen_re" >> slicer_ac.txt
echo "off_sourcen_im = $&sourcen_im" >> slicer_ac.txt
echo "off_inn_re = $&inn_re" >> slicer_ac.txt
echo "off_inn_im = $&inn_im" >> slicer_ac.txt

alter @vtone[acmag] = 0
alter @vnode1[acmag] = 1
ac lin 1 10meg 10meg
let node1_re = real(v(node1))
let node1_im = imag(v(node1))
let inode1_re = real(i(vnode1))
let inode1_im = imag(i(vnode1))
echo "c1_node1_re = $&node1_re" >> slicer_ac.txt
echo "c1_node1_im = $&node1_im" >> slicer_ac.txt
echo "c1_current_re = $&inode1_re" >> slicer_ac.txt
echo "c1_current_im = $&inode1_im" >> slicer_ac.txt
.endc
.end
