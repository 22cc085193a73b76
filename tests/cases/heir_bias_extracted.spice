* heir_bias as an extractor might write it: renamed devices, upper case,
* continuation lines, and source and drain swapped on some devices
.SUBCKT heir_bias VDD VSS VBP VBN PD
X0 VSS N7 N7 VSS sky130_fd_pr__nfet_01v8
+ w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
X1 N9 N7 VBP VSS sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
X2 VBP N7 N9 VSS sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
X3 N9 N7 VBP VSS sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
X4 VBP N7 N9 VSS sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
X5 N9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.7
X6 N2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
X7 N7 VSS N2 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
X8 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
X9 N4 N7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
C0 N7 VSS 12.5f
.ENDS
