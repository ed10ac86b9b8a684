* extraction_merged.spice  merged extraction of the device naming cases
.subckt pair vdd vss inp inn out bias
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0 ps=0 w=4 l=0.5 M=2
X1 tail inp f1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.5 M=4
X2 f2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.5 M=4
X3 vdd bias tail vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=2 l=2 M=2
X4 f1 f1 vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X5 vss f1 f2 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X6 out f1 vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1 M=2
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 out vss 1.5f
.ends
