.subckt heir_cmfb outp outn vcm vcmfb vbn pd vdd vss

* common-mode sense, 2 mohm a side keeps the node conductance low. The two mim
* shunts together are about four times the error pair's gate capacitance, so the
* pole-zero pair that the gate makes with them stays close and costs the loop little
* phase.
xsensep outp sense vss sky130_fd_pr__res_high_po w=0.35 l=2000
xsensen outn sense vss sky130_fd_pr__res_high_po w=0.35 l=2000
xshuntp outp sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xshuntn outn sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* local pmos bias from vbn, iref/2
xbiasn pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbiasp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbiasp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* error pair, wide for gm at a quarter of a unit current each
xsense fold sense tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref foldref vcm tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* folded output. The pair's drains sit on nmos diodes raised by 15 kohm, because at
* 1.62 v a pmos diode there would push the pair into triode. The reference side is
* a copy of the sense side so both drains sit at one level. Each diode carries a
* quarter of a unit current, as much as one side of the pair, and seven mirror units
* turn it round at 3.5 times; that ratio sets node 1's dc loop gain above 10 at
* ss_rclow_hot, where gq's tail conductance loads node 1. Diodes and mirror are
* short, for a high pole at foldgate.
xfold1 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfold2 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift fold foldgate vss sky130_fd_pr__res_high_po w=0.35 l=15
xfoldn1 foldgate foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldn2 foldgate foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldref1 foldref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfoldref2 foldref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshiftref foldref foldrefgate vss sky130_fd_pr__res_high_po w=0.35 l=15
xfoldrefn1 foldrefgate foldrefgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldrefn2 foldrefgate foldrefgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror1 vcmfb foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror2 vcmfb foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror3 vcmfb foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror4 vcmfb foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror5 vcmfb foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror6 vcmfb foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror7 vcmfb foldgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output diode, three controlled-load units at the vbp density, for a vcmfb pole
* well above the crossover
xout1 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout2 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout3 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down (pd high is off): pbias and vcmfb go to vdd, so the folded branches and
* the gm cells' controlled loads stop at once, rather than as vbn falls (pbias's diode
* would otherwise discharge its gates for microseconds). 0.35 um long against the
* leakage of the kit's shortest pfet.
xpd_pbias pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd_vcmfb vcmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd_invn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_invp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26


.ends heir_cmfb
