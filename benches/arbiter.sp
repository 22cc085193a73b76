* heir_arbiter decision against the time between its rising edges, and its hold across the release
.param dt=0 before=200p
.param first=10n
.param rise=100p

vsupply supply 0 {vdd}
rsupply supply vdd 1

* each input from its own inverter, as the slicers drive them. Two cycles a run: the
* first sets the decision to one side, the second, a - b = dt apart, is the test.
vsourcea sourcea 0 pwl(0 {vdd} {first} {vdd} {first+rise} 0 {first+50n} 0 {first+50n+rise} {vdd}
+ {first+100n} {vdd} {first+100n+rise} 0 {first+150n} 0 {first+150n+rise} {vdd})
vsourceb sourceb 0 pwl(0 {vdd} {first-before} {vdd} {first-before+rise} 0 {first-before+50n} 0
+ {first-before+50n+rise} {vdd} {first+100n-dt} {vdd} {first+100n-dt+rise} 0 {first+150n-dt} 0
+ {first+150n-dt+rise} {vdd})
xdrivea1 a sourcea 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrivea2 a sourcea vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdriveb1 b sourceb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdriveb2 b sourceb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cloada a 0 5f
cloadb b 0 5f

xdut a b lead vdd 0 heir_arbiter
cload lead 0 5f

.control
save v(a) v(b) v(lead)
set wr_singlescale
set wr_vecnames
echo "first = 10e-9" > arbiter_setup.txt
echo "period = 100e-9" >> arbiter_setup.txt

* each test after a cycle that a won, then after one that b won
let run = 0
foreach before -200e-12 200e-12
  foreach dt -500e-12 -100e-12 -40e-12 -30e-12 -20e-12 -15e-12 -10e-12 -8e-12 -6e-12 -4e-12 -3e-12 -2e-12 -1e-12 0 1e-12 2e-12 3e-12 4e-12 6e-12 8e-12 10e-12 15e-12 20e-12 30e-12 40e-12 100e-12 500e-12
    alterparam dt = $dt
    alterparam before = $before
    reset
    tran 1p 200n 0 50p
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
