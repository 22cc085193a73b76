* next stage: the adc buffer's input pair and 100 ff a side
.subckt adc_load inp inn vdd vss
xinp vdd inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xinn vdd inn tail vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
itail tail vss 42u
cinp inp vss 100f
cinn inn vss 100f
.ends adc_load
