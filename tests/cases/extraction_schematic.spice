* extraction_schematic.spice  schematic side of the merging and naming cases
.subckt pair vdd vss inp inn out bias unit
XM1 f1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 f2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 mult=1 m=1
XMT tail bias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 mult=1 m=1
XMA f1 f1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XMB f2 f1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XMC out f1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XMD out f1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
