.subckt heir_slicer inp inn out en vbn vdd vss

* input pair, split in halves for an a b b a row. Gate area sets both the offset and
* the load on node 1: 36 um2 a side gives about 200 ff and 0.8 mv of sigma(vos). The
* kit's gate capacitance hardly falls with the inversion level at this current, so
* l=1 only keeps the overlap small for the area.
xinp1 casn inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xinn1 casp inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xinn2 casp inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xinp2 casn inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* tail, one vbn unit; en never reaches the preamp, so its input capacitance is the
* same on and off
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* cascodes with the gate at vdd hold the pair's drains still, so the gain of about 7
* adds little miller capacitance
xcasn pren vdd casn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcasp prep vdd casp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads, two equal res_high_po segments a side, about 27 kohm, 0.3 v at typical. The
* drop grows to 0.45 v at fs_rclow_hot, plus the hysteresis current on one side, and
* must stay under the cascode's threshold there.
xloadn1 vdd loadn vss sky130_fd_pr__res_high_po w=0.69 l=28.5
xloadn2 loadn pren vss sky130_fd_pr__res_high_po w=0.69 l=28.5
xloadp1 vdd loadp vss sky130_fd_pr__res_high_po w=0.69 l=28.5
xloadp2 loadp prep vss sky130_fd_pr__res_high_po w=0.69 l=28.5

* hysteresis: a vbn copy of 9/64 iref, steered by the output into the preamp load on
* the side that holds the present decision. It shifts the trip by the current over the
* pair's gm, about 12 mv each way, which follows n kt/q as gm does in weak inversion.
xhys hyst vbn switch vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsteern pren held hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp prep decb hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage on 3/8 of a vbn unit, resistor loads of about 38 kohm for a gain near 4.
* the comparator behind it has a few mv of offset, and this stage and the preamp
* divide it by about 30.
xgainp gainn prep gtail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgainn gainp pren gtail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgtail gtail vbn switch vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgloadn1 vdd gloadn vss sky130_fd_pr__res_high_po w=0.69 l=40
xgloadn2 gloadn gainn vss sky130_fd_pr__res_high_po w=0.69 l=40
xgloadp1 vdd gloadp vss sky130_fd_pr__res_high_po w=0.69 l=40
xgloadp2 gloadp gainp vss sky130_fd_pr__res_high_po w=0.69 l=40

* followers on 1/8 of a vbn unit each take the gain stage's outputs down by a vgs,
* so that the comparator's drains can fall well below an inverter's threshold
xshiftp gainps gainp vdd vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshiftn gainns gainn vdd vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshiftbp gainps vbn switch vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xshiftbn gainns vbn switch vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator, a symmetrical ota on 3/8 of a vbn unit. its pmos diodes take about
* 1.1 v at 1.62 v, which the followers above leave to them.
xcmpp secn gainps ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpn secp gainns ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctail ctail vbn switch vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xswitch switch en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodn secn secn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodp secp secp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource dec secn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturn mirror secp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink dec mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* held low while disabled, so that no gate below floats
xclear dec enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* logic pfets below are the kit's high-threshold device, against the standard pfet's
* leakage at 0.15 um while idle at fast pmos and 105 c

* enable inverter
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* inverter to full swing, and a second one for the hysteresis switch
xinvn decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp decb dec vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xholdn held decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdp held decb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output nor, low while disabled
xnorn1 out decb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnorn2 out enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnorp1 norm enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnorp2 out decb norm vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* estimated wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwpren pren vss 5f
cwprep prep vss 5f
cwgainn gainn vss 3f
cwgainp gainp vss 3f
cwsecn secn vss 3f
cwsecp secp vss 3f
cwdec dec vss 3f
cwout out vss 5f

.ends heir_slicer
