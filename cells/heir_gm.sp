.subckt heir_gm inp inn outp outn vbp vbn vcmfb vdd vss

* input pair, each side a copy of one narrow bias unit so that gm tracks 1/r,
* split in halves for an a b b a row
xinp1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8.5 l=4 ad=2.465 as=2.465 pd=17.58 ps=17.58
xinn1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8.5 l=4 ad=2.465 as=2.465 pd=17.58 ps=17.58
xinn2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8.5 l=4 ad=2.465 as=2.465 pd=17.58 ps=17.58
xinp2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8.5 l=4 ad=2.465 as=2.465 pd=17.58 ps=17.58

* tail, two vbn units for 2 iref, long because the two common-mode loops couple
* through its output conductance
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* fixed loads, three vbp units a side at 0.95 width. The tails run 2 to 4% under
* 2 iref at their low vds, and the trim keeps the cmfb near its balance point.
xfixp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=4 ad=3.31 as=3.31 pd=23.38 ps=23.38
xfixp2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=4 ad=3.31 as=3.31 pd=23.38 ps=23.38
xfixp3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=4 ad=3.31 as=3.31 pd=23.38 ps=23.38
xfixn1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=4 ad=3.31 as=3.31 pd=23.38 ps=23.38
xfixn2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=4 ad=3.31 as=3.31 pd=23.38 ps=23.38
xfixn3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=4 ad=3.31 as=3.31 pd=23.38 ps=23.38

* controlled loads, one unit a side at the vbp density, mirrored from the cmfb
* output diode; they absorb the n/p mirror mismatch
xctlp outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xctln outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58


.ends heir_gm
