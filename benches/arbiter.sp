* heir_arbiter decision against the time between its rising edges, and its hold across the release
.param dt=0 before=300p

vsupply supply 0 {vdd}
rsupply supply vdd 1

* both inputs from one source through two inverters each, as a slicer's output would
* arrive: 10 mhz with 1 ns ramps, and a level in series with each side that moves its
* edges in time by the level over the ramp's slope. Corners of two pwl sources next to
* each other stall the time step, so the levels change only at 100 ns, far from any
* edge. The first cycle, a - b = before apart, sets the decision to one side; the
* second, a - b = dt apart, is the test, and its falling edges half a period later are
* the release. The first inverters are large, so that their mismatch moves the edges
* by a few ps only.
.param slope={vdd/1e-9}
vramp ramp 0 pwl(0 0 24.5n 0 25.5n {vdd} 74.5n {vdd} 75.5n 0 124.5n 0 125.5n {vdd} 174.5n {vdd} 175.5n 0)
vshifta shifteda ramp pwl(0 {-before*slope/2} 99n {-before*slope/2} 101n {-dt*slope/2})
vshiftb shiftedb ramp pwl(0 {before*slope/2} 99n {before*slope/2} 101n {dt*slope/2})
rdrivea shifteda gatea 1k
rdriveb shiftedb gateb 1k
xdrivea1 drivea gatea 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrivea2 drivea gatea vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrivea3 a drivea 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrivea4 a drivea vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdriveb1 driveb gateb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriveb2 driveb gateb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriveb3 b driveb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdriveb4 b driveb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cloada a 0 5f
cloadb b 0 5f

* en low in the operating point, which clears the latch, and high 10 ns before the
* first cycle, as slicer_en rises ahead of the slicers' first edges
ven enable 0 pwl(0 0 10n 0 11n {vdd})
renable enable en 1k

xdut a b lead en vdd 0 heir_arbiter
cload lead 0 5f

.control
save v(a) v(b) v(lead)
set wr_singlescale
set wr_vecnames
echo "test_start = 100e-9" > arbiter_setup.txt

* each test after a cycle that a won, then after one that b won; the post takes dt
* from the edges themselves
let run = 0
foreach before -300e-12 300e-12
  foreach dt -200e-12 -100e-12 -50e-12 -40e-12 -30e-12 -20e-12 -15e-12 -10e-12 -8e-12 -6e-12 -4e-12 -3e-12 -2e-12 -1e-12 0 1e-12 2e-12 3e-12 4e-12 6e-12 8e-12 10e-12 15e-12 20e-12 30e-12 40e-12 50e-12 100e-12 200e-12
    alterparam dt = $dt
    alterparam before = $before
    reset
    tran 1p 190n 0 20p
    let av = v(a)
    let bv = v(b)
    let leadv = v(lead)
    wrdata arbiter_{$&run}.txt av bv leadv
    echo "dt_{$&run} = $dt" >> arbiter_runs.txt
    echo "before_{$&run} = $before" >> arbiter_runs.txt
    setplot const
    let run = run + 1
  end
end
.endc
.end
