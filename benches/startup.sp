heir_bias start-up from a 10 us supply ramp
.include bias_loads.sp

* supply through a real source impedance; the dc value serves the operating point
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd} 20u {vdd})
rsup sup vdd 1

xb vdd 0 vbp vbn pd heir_bias
rpd pd 0 1k

* the meter's drain follows the supply, so it never conducts backwards while the
* supply ramps
xloads vdd vbp vbn lp ln meas bias_loads
vlp lp 0 dc 1.0 pwl(0 0 10u 1.0)
vln ln 0 0.3
vmeas meas 0 dc {0.6*vdd} pwl(0 0 10u {0.6*vdd} 20u {0.6*vdd})

* core forced on for the reference operating point
.nodeset v(vbp)=0.4 v(xb.vgn)=0.75

* replicas of the start-up's injector and load, driven from the cell's nets
* through buffers that draw nothing from them, to read the residual currents
binjd injd 0 v=v(vbp)
binjg injg 0 v=v(xb.sense)
vinj injd injx 0
xinj injx injg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
bldd ldd 0 v=v(vdd)
bldg ldg 0 v=v(xb.sense)
vld ldx ldg 0
xld ldx 0 ldd ldd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(sup) i(vmeas) i(vinj) i(vld) v(xb.sense)

.control
op
let iref_on = 1e6 * i(vmeas)
echo "iref_on_ua = $&iref_on" > startup_op.txt
tran 10n 20u
let vdd = v(sup)
let iref = i(vmeas)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd iref
let last = length(time) - 1
let residual = 1e9 * i(vinj)[last]
let standing = 1e6 * i(vld)[last]
echo startup_residual_na = $&residual
echo startup_standing_ua = $&standing
.endc
.end
