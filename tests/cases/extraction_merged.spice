* extraction_merged.spice  one card per finger, as the extractor writes it
.subckt pair vdd vss inp inn out bias unit
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0 ps=0 w=4 l=0.5
X1 tail inp f1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.5
X2 f1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.5
X3 tail inp f1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.5
X4 f1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.5
X5 f2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=16 l=0.5
X6 vdd bias tail vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=2 l=2
X7 tail bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=2 l=2
X8 f1 f1 vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X9 vss f1 f2 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X10 out f1 vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X11 out f1 vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X12 unit unit vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=2
X13 unit unit vss vss sky130_fd_pr__nfet_01v8 ad=0.32 pd=2.5 as=0.24 ps=2.1 w=1 l=2
X14 vss unit unit vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=2
X15 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 out vss 1.5f
.ends
