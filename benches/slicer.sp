* heir_slicer on the bias core: delay at the reference tone, trip points, input capacitance and currents
.include bias_loads.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1

xbias vdd 0 vbp vbn heir_bias
xloads vdd vbp vbn pload nload meas bias_loads
vpload pload 0 1.0
vnload nload 0 0.3
vmeas meas 0 {0.6*vdd}
xvcm vcm vbn vdd 0 heir_vcm

* differential source at vcm through 2 kohm a side: a slow ramp in series with a tone
vrampp rampp vcm pwl(0 0 1 0)
vrampn rampn vcm pwl(0 0 1 0)
vtonep sourcep rampp sin(0 0.05 10meg)
vtonen sourcen rampn sin(0 -0.05 10meg)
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
xarbiter out idle lead vdd 0 heir_arbiter
ridle idle 0 1k
cload out 0 5f

.control
save v(inp) v(inn) v(sourcep) v(sourcen) v(out) v(vdd) i(vslicer) @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
echo "freq = 1e7" > slicer_setup.txt
echo "t_start = 1e-6" >> slicer_setup.txt
echo "cycles = 10" >> slicer_setup.txt
echo "cin_start = 1.5e-6" >> slicer_setup.txt
echo "cin_cycles = 5" >> slicer_setup.txt
echo "resistance = 2000" >> slicer_setup.txt

* running at the reference tone, 100 mv peak differential
tran 0.05n 2u
let vin = v(inp) - v(inn)
let vout = v(out)
let supply = v(vdd)
let islicer = i(vslicer)
let ipreamp = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
wrdata slicer_tone.txt vin vout supply islicer ipreamp

* slow ramp from -40 to +40 mv differential and back, 8 mv/us
alter @vtonep[sin] = [ 0 0 10meg ]
alter @vtonen[sin] = [ 0 0 10meg ]
alter @vrampp[pwl] = [ 0 -0.02 0.5u -0.02 10.5u 0.02 20.5u -0.02 ]
alter @vrampn[pwl] = [ 0 0.02 0.5u 0.02 10.5u -0.02 20.5u 0.02 ]
tran 5n 20.5u
let vin = v(inp) - v(inn)
let vout = v(out)
let supply = v(vdd)
wrdata slicer_ramp.txt vin vout supply

* input capacitance from 4 mv peak differential, inside the hysteresis, after a
* start 30 mv below it so that the comparator holds its low state
alter @vrampp[pwl] = [ 0 -0.015 0.5u 0 ]
alter @vrampn[pwl] = [ 0 0.015 0.5u 0 ]
alter @vtonep[sin] = [ 0 0.002 10meg 1u ]
alter @vtonen[sin] = [ 0 -0.002 10meg 1u ]
tran 0.1n 2u
let sourcep = v(sourcep)
let sourcen = v(sourcen)
let pinp = v(inp)
let pinn = v(inn)
let vout = v(out)
let supply = v(vdd)
let islicer = i(vslicer)
let ipreamp = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
wrdata slicer_cin_on.txt sourcep pinp sourcen pinn vout supply islicer ipreamp

* the same, disabled
alter ven dc = 0
tran 0.1n 2u
let sourcep = v(sourcep)
let sourcen = v(sourcen)
let pinp = v(inp)
let pinn = v(inn)
let vout = v(out)
let supply = v(vdd)
let islicer = i(vslicer)
let ipreamp = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
wrdata slicer_cin_off.txt sourcep pinp sourcen pinn vout supply islicer ipreamp
.endc
.end
