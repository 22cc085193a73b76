.subckt heir_bias vdd vss vbp vbn pd

* narrow device, four units; each gm cell input device copies one unit, so four
* units halve the pair's mismatch against one. w=17 trades gm, and with it the noise
* at the fastest trim code, against the overdrive that hd3 needs at ff_rchigh_cold
xm1_0 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm1_1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm1_2 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm1_3 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58

* wide device, sixteen units in four b b a b b groups
xm2_0 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_1 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_2 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_3 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_4 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_5 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_6 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_7 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_8 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_9 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_10 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_11 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_12 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_13 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_14 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm2_15 dx vgn src vss sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58

* cascode of the wide device, so that its drain no longer follows the supply through
* vbp. The gate sits i r above vgn, where r is a res_high_po like the core's, so the
* wide device keeps 35 to 100 mv above vdsat at 1.62 v; wide, because only its vgs
* matters. At typical and slow corners and 1.62 v it falls into triode and the core
* works as it would without it.
xshift vcg vgn vss sky130_fd_pr__res_high_po w=1.41 l=9
xcas vbp vcg dx vss sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480 ps=480

* core resistor, four equal segments at the widest width to cut the heads'
* mismatch; the length sets the unit current near 23 ua at typical
xr1 src r1 vss sky130_fd_pr__res_high_po w=5.73 l=2.95
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=2.95
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=2.95
xr4 r3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.95

* mirrors, four units per unit current. The diode is xp2 with its cascode, gate
* taken at the cascode's drain.
xp1_0 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_1 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_2 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_3 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_4 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_5 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_6 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_7 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_8 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_9 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_10 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_11 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_12 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_13 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_14 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_15 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_0 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_1 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_2 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_3 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_4 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_5 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_6 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_7 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_8 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_9 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_10 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_11 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_12 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_13 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_14 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_15 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vbn branch at one unit current
xp3_0 pc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3_1 pc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3_2 pc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3_3 pc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pmos cascodes with the gate at vss, at a quarter of the mirror's density so their
* vsg leaves the mirror about 0.4 v at 1.62 v; short, because only their vsg matters
xc1_0 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_1 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_2 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_3 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_4 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_5 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_6 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_7 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_8 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_9 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_10 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_11 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_12 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_13 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_14 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_15 vcg vss pc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_0 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_1 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_2 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_3 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_4 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_5 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_6 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_7 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_8 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_9 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_10 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_11 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_12 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_13 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_14 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_15 vbp vss pc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_0 vbn vss pc3 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_1 vbn vss pc3 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_2 vbn vss pc3 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_3 vbn vss pc3 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vbn diode, one gm cell tail unit per unit current
xn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* start-up: a weak pull-up holds sense high while vgn is low, and the injector
* then pulls vbp down. Once the core runs, xsu_sense holds sense near vss and the
* injector is off, so the only standing current is that of xsu_load.
xsu_load sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_sense sense vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu_inject vbp sense inject vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down (pd high is off). The injector's source opens, so that with sense resting
* at vdd it cannot fight the vbp pull-up; twice the injector's width so that it costs
* the start-up little. vbp goes to vdd and vgn and vbn to vss, which stops the core,
* every mirror and every tail. Narrow switches, since each only holds a node that
* nothing drives once the core is off, at 0.35 um because the kit's pfet at 0.15 um
* leaks about 50 na when off at fast pmos and 105 c, and 2 pa at 0.35 um.
xsu_switch inject pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_vbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd_vgn vgn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pd inverter
xpd_invn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_invp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends heir_bias
