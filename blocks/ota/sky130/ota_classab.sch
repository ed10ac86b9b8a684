v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota_classab.sch  class AB folded-cascode OTA, SKY130
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ota_classab  class AB folded-cascode OTA, SKY130} -300 -1120 0 0 0.6 0.6 {}
T {bias generators} -60 -800 0 0 0.4 0.4 {}
T {FVF input stage} 1140 -800 0 0 0.4 0.4 {}
T {folding and output stage} 2400 -800 0 0 0.4 0.4 {}
T {batteries and pseudo-resistors} 2510 290 0 0 0.4 0.4 {}
T {power-up hold} 1060 340 0 0 0.4 0.4 {}
N -100 -60 0 -60 {lab=vss}
N -60 -240 0 -240 {lab=ibias}
N 0 -240 0 -200 {lab=ibias}
N 0 -200 0 -160 {lab=ibias}
N 0 -200 70 -200 {lab=ibias}
N 0 -130 0 -100 {lab=vss}
N 0 -100 0 -60 {lab=vss}
N 0 -60 200 -60 {lab=vss}
N 40 -130 70 -130 {lab=ibias}
N 70 -200 70 -130 {lab=ibias}
N 70 -130 160 -130 {lab=ibias}
N 100 -700 200 -700 {lab=vdd}
N 200 -700 200 -650 {lab=vdd}
N 200 -700 440 -700 {lab=vdd}
N 200 -650 200 -620 {lab=vdd}
N 200 -590 200 -560 {lab=vbp}
N 200 -560 200 -375 {lab=vbp}
N 200 -560 270 -560 {lab=vbp}
N 200 -375 200 -160 {lab=vbp}
N 200 -130 200 -100 {lab=vss}
N 200 -100 200 -60 {lab=vss}
N 200 -60 440 -60 {lab=vss}
N 240 -620 270 -620 {lab=vbp}
N 270 -620 270 -560 {lab=vbp}
N 270 -620 400 -620 {lab=vbp}
N 440 -700 440 -650 {lab=vdd}
N 440 -700 680 -700 {lab=vdd}
N 440 -650 440 -620 {lab=vdd}
N 440 -590 440 -375 {lab=vcn}
N 440 -375 440 -200 {lab=vcn}
N 440 -200 440 -160 {lab=vcn}
N 440 -200 510 -200 {lab=vcn}
N 440 -130 440 -100 {lab=vss}
N 440 -100 440 -60 {lab=vss}
N 440 -60 680 -60 {lab=vss}
N 480 -130 510 -130 {lab=vcn}
N 510 -200 510 -130 {lab=vcn}
N 680 -700 680 -650 {lab=vdd}
N 680 -700 920 -700 {lab=vdd}
N 680 -650 680 -620 {lab=vdd}
N 680 -590 680 -560 {lab=vcp}
N 680 -560 680 -375 {lab=vcp}
N 680 -560 750 -560 {lab=vcp}
N 680 -375 680 -160 {lab=vcp}
N 680 -130 680 -100 {lab=vss}
N 680 -100 680 -60 {lab=vss}
N 680 -60 920 -60 {lab=vss}
N 720 -620 750 -620 {lab=vcp}
N 750 -620 750 -560 {lab=vcp}
N 820 -280 920 -280 {lab=vss}
N 920 -700 920 -650 {lab=vdd}
N 920 -700 1260 -700 {lab=vdd}
N 920 -650 920 -620 {lab=vdd}
N 920 -590 920 -450 {lab=g11}
N 920 -450 920 -310 {lab=g11}
N 920 -450 1050 -450 {lab=g11}
N 920 -250 920 -205 {lab=d11}
N 920 -205 920 -160 {lab=d11}
N 920 -130 920 -100 {lab=vss}
N 920 -100 920 -60 {lab=vss}
N 920 -60 1260 -60 {lab=vss}
N 960 -130 1050 -130 {lab=g11}
N 1050 -450 1050 -130 {lab=g11}
N 1060 20 1120 20 {lab=vdd}
N 1060 300 1120 300 {lab=vss}
N 1120 20 1120 50 {lab=vdd}
N 1120 20 1300 20 {lab=vdd}
N 1120 50 1120 80 {lab=vdd}
N 1120 110 1120 160 {lab=ramp}
N 1120 160 1120 210 {lab=ramp}
N 1120 160 1190 160 {lab=ramp}
N 1120 270 1120 300 {lab=vss}
N 1120 300 1300 300 {lab=vss}
N 1160 -620 1160 -300 {lab=g5}
N 1160 -620 1220 -620 {lab=g5}
N 1160 -300 1260 -300 {lab=g5}
N 1160 80 1190 80 {lab=ramp}
N 1190 80 1190 160 {lab=ramp}
N 1260 -700 1260 -650 {lab=vdd}
N 1260 -700 2060 -700 {lab=vdd}
N 1260 -650 1260 -620 {lab=vdd}
N 1260 -590 1260 -545 {lab=s3}
N 1260 -545 1260 -500 {lab=s3}
N 1260 -545 1500 -545 {lab=s3}
N 1260 -470 1360 -470 {lab=vdd}
N 1260 -440 1260 -300 {lab=g5}
N 1260 -300 1260 -160 {lab=g5}
N 1260 -130 1260 -100 {lab=vss}
N 1260 -100 1260 -60 {lab=vss}
N 1260 -60 2060 -60 {lab=vss}
N 1300 20 1300 50 {lab=vdd}
N 1300 20 1440 20 {lab=vdd}
N 1300 50 1300 80 {lab=vdd}
N 1300 110 1300 160 {lab=dt1}
N 1300 160 1300 210 {lab=dt1}
N 1300 160 1370 160 {lab=dt1}
N 1300 240 1300 270 {lab=vss}
N 1300 270 1300 300 {lab=vss}
N 1300 300 1440 300 {lab=vss}
N 1340 80 1370 80 {lab=dt1}
N 1370 80 1370 160 {lab=dt1}
N 1370 80 1400 80 {lab=dt1}
N 1440 20 1440 50 {lab=vdd}
N 1440 20 1580 20 {lab=vdd}
N 1440 50 1440 80 {lab=vdd}
N 1440 110 1440 160 {lab=dt2}
N 1440 160 1440 210 {lab=dt2}
N 1440 160 1510 160 {lab=dt2}
N 1440 240 1440 270 {lab=vss}
N 1440 270 1440 300 {lab=vss}
N 1440 300 1580 300 {lab=vss}
N 1480 240 1510 240 {lab=dt2}
N 1500 -545 1500 -500 {lab=s3}
N 1500 -470 1600 -470 {lab=vdd}
N 1500 -440 1500 -400 {lab=f2}
N 1510 160 1510 240 {lab=dt2}
N 1510 240 1540 240 {lab=dt2}
N 1580 20 1580 50 {lab=vdd}
N 1580 20 1780 20 {lab=vdd}
N 1580 50 1580 80 {lab=vdd}
N 1580 110 1580 160 {lab=hold}
N 1580 160 1580 210 {lab=hold}
N 1580 160 1635 160 {lab=hold}
N 1580 240 1580 270 {lab=vss}
N 1580 270 1580 300 {lab=vss}
N 1580 300 1780 300 {lab=vss}
N 1635 160 1710 160 {lab=hold}
N 1710 80 1710 160 {lab=hold}
N 1710 80 1740 80 {lab=hold}
N 1710 160 1710 240 {lab=hold}
N 1710 240 1740 240 {lab=hold}
N 1720 -470 1820 -470 {lab=vdd}
N 1780 20 1780 50 {lab=vdd}
N 1780 50 1780 80 {lab=vdd}
N 1780 110 1780 160 {lab=por}
N 1780 160 1780 210 {lab=por}
N 1780 160 1865 160 {lab=por}
N 1780 240 1780 270 {lab=vss}
N 1780 270 1780 300 {lab=vss}
N 1820 -545 1820 -500 {lab=s4}
N 1820 -545 2060 -545 {lab=s4}
N 1820 -440 1820 -400 {lab=f1}
N 1865 160 1950 160 {lab=por}
N 1950 80 1950 160 {lab=por}
N 1950 80 1980 80 {lab=por}
N 1950 160 1950 240 {lab=por}
N 1950 240 1980 240 {lab=por}
N 1960 -470 2060 -470 {lab=vdd}
N 2020 20 2020 50 {lab=g11}
N 2020 50 2020 80 {lab=g11}
N 2020 110 2020 130 {lab=qfg9}
N 2020 190 2020 210 {lab=g11}
N 2020 210 2020 240 {lab=g11}
N 2020 270 2020 300 {lab=qfg10}
N 2060 -700 2060 -650 {lab=vdd}
N 2060 -700 2520 -700 {lab=vdd}
N 2060 -650 2060 -620 {lab=vdd}
N 2060 -590 2060 -545 {lab=s4}
N 2060 -545 2060 -500 {lab=s4}
N 2060 -440 2060 -300 {lab=g6}
N 2060 -300 2060 -160 {lab=g6}
N 2060 -300 2160 -300 {lab=g6}
N 2060 -130 2060 -100 {lab=vss}
N 2060 -100 2060 -60 {lab=vss}
N 2100 -620 2160 -620 {lab=g6}
N 2160 -620 2160 -300 {lab=g6}
N 2180 -20 2180 -5 {lab=mid9}
N 2180 -5 2180 10 {lab=mid9}
N 2180 -5 2240 -5 {lab=mid9}
N 2180 10 2180 40 {lab=mid9}
N 2180 70 2180 100 {lab=g11}
N 2220 40 2240 40 {lab=mid9}
N 2240 -5 2240 40 {lab=mid9}
N 2340 -20 2340 -5 {lab=mid9}
N 2340 -5 2340 10 {lab=mid9}
N 2340 -5 2400 -5 {lab=mid9}
N 2340 10 2340 40 {lab=mid9}
N 2340 70 2340 100 {lab=qfg9}
N 2340 100 2440 100 {lab=qfg9}
N 2380 40 2400 40 {lab=mid9}
N 2400 -5 2400 40 {lab=mid9}
N 2420 -470 2520 -470 {lab=vdd}
N 2420 -280 2520 -280 {lab=vss}
N 2440 -130 2440 40 {lab=qfg9}
N 2440 -130 2480 -130 {lab=qfg9}
N 2440 40 2440 100 {lab=qfg9}
N 2440 100 2440 130 {lab=qfg9}
N 2440 190 2440 220 {lab=g6}
N 2520 -700 2520 -650 {lab=vdd}
N 2520 -700 2800 -700 {lab=vdd}
N 2520 -650 2520 -620 {lab=vdd}
N 2520 -590 2520 -545 {lab=d7}
N 2520 -545 2520 -500 {lab=d7}
N 2520 -440 2520 -375 {lab=g7}
N 2520 -375 2520 -310 {lab=g7}
N 2520 -250 2520 -205 {lab=f1}
N 2520 -205 2520 -160 {lab=f1}
N 2520 -130 2520 -100 {lab=vss}
N 2520 -100 2520 -60 {lab=vss}
N 2520 -60 2660 -60 {lab=vss}
N 2560 -620 2660 -620 {lab=g7}
N 2560 -470 2660 -470 {lab=vcp}
N 2560 -280 2660 -280 {lab=vcn}
N 2660 -620 2760 -620 {lab=g7}
N 2660 -470 2760 -470 {lab=vcp}
N 2660 -280 2760 -280 {lab=vcn}
N 2660 -60 2800 -60 {lab=vss}
N 2800 -700 2800 -650 {lab=vdd}
N 2800 -650 2800 -620 {lab=vdd}
N 2800 -590 2800 -545 {lab=d8}
N 2800 -545 2800 -500 {lab=d8}
N 2800 -470 2900 -470 {lab=vdd}
N 2800 -440 2800 -375 {lab=out}
N 2800 -375 2800 -310 {lab=out}
N 2800 -375 3040 -375 {lab=out}
N 2800 -280 2900 -280 {lab=vss}
N 2800 -250 2800 -205 {lab=f2}
N 2800 -205 2800 -160 {lab=f2}
N 2800 -130 2800 -100 {lab=vss}
N 2800 -100 2800 -60 {lab=vss}
N 2840 -130 2880 -130 {lab=qfg10}
N 2880 -130 2880 40 {lab=qfg10}
N 2880 40 2880 100 {lab=qfg10}
N 2880 100 2880 130 {lab=qfg10}
N 2880 100 2980 100 {lab=qfg10}
N 2880 190 2880 220 {lab=g5}
N 2920 -5 2920 40 {lab=mid10}
N 2920 -5 2980 -5 {lab=mid10}
N 2920 40 2940 40 {lab=mid10}
N 2980 -20 2980 -5 {lab=mid10}
N 2980 -5 2980 10 {lab=mid10}
N 2980 10 2980 40 {lab=mid10}
N 2980 70 2980 100 {lab=qfg10}
N 3080 -5 3080 40 {lab=mid10}
N 3080 -5 3140 -5 {lab=mid10}
N 3080 40 3100 40 {lab=mid10}
N 3140 -20 3140 -5 {lab=mid10}
N 3140 -5 3140 10 {lab=mid10}
N 3140 10 3140 40 {lab=mid10}
N 3140 70 3140 100 {lab=g11}
C {sky130_fd_pr/nfet_01v8.sym} 20 -130 0 1 {name=MB1
W=4
L=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -130 0 0 {name=MB2
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 -620 0 1 {name=MBP
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 -620 0 0 {name=MPN
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -130 0 1 {name=MBN
W=1
L=4.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -620 0 1 {name=MBPC
W=1
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -130 0 1 {name=MNP
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -620 0 1 {name=MP11
W=4
L=2
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 -280 0 1 {name=M11C
W=16
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 -130 0 1 {name=M11
W=8
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {ipin.sym} -60 -240 0 0 {name=p6 lab=ibias sim_pinnumber=6}
C {lab_pin.sym} 200 -375 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} 440 -375 0 1 {name=l2 lab=vcn}
C {lab_pin.sym} 680 -375 0 1 {name=l3 lab=vcp}
C {lab_pin.sym} 720 -130 0 1 {name=l4 lab=ibias}
C {lab_pin.sym} 960 -620 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 960 -280 0 1 {name=l6 lab=vcn}
C {lab_pin.sym} 1050 -450 0 1 {name=l7 lab=g11}
C {lab_pin.sym} 920 -205 0 0 {name=l8 lab=d11}
C {lab_pin.sym} 820 -280 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -620 0 0 {name=M5
W=2.25
L=1.5
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -470 0 0 {name=M3
W=16
L=0.5
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -130 0 0 {name=MF3
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -470 0 0 {name=M2
W=64
L=0.5
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -470 0 1 {name=M1
W=64
L=0.5
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 -620 0 1 {name=M6
W=2.25
L=1.5
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -470 0 1 {name=M4
W=16
L=0.5
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -130 0 1 {name=MF4
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 -545 0 0 {name=l10 lab=s3}
C {lab_pin.sym} 1160 -300 0 0 {name=l11 lab=g5}
C {lab_pin.sym} 1220 -470 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 1220 -130 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1360 -470 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 2060 -545 0 1 {name=l15 lab=s4}
C {lab_pin.sym} 2160 -300 0 1 {name=l16 lab=g6}
C {lab_pin.sym} 2100 -470 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 2100 -130 0 1 {name=l18 lab=ibias}
C {lab_pin.sym} 1960 -470 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 -470 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 1860 -470 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 1600 -470 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1720 -470 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1500 -400 0 0 {name=l24 lab=f2}
C {lab_pin.sym} 1820 -400 0 1 {name=l25 lab=f1}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -620 0 1 {name=M7
W=24
L=0.5
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -470 0 1 {name=M7C
W=32
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -280 0 1 {name=M9C
W=64
L=1
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -130 0 0 {name=M9
W=16
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -620 0 0 {name=M8
W=24
L=0.5
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -470 0 0 {name=M8C
W=32
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -280 0 0 {name=M10C
W=64
L=1
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -130 0 1 {name=M10
W=16
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -545 0 0 {name=l26 lab=d7}
C {lab_pin.sym} 2520 -375 0 0 {name=l27 lab=g7}
C {lab_pin.sym} 2520 -205 0 0 {name=l28 lab=f1}
C {lab_pin.sym} 2800 -545 0 1 {name=l29 lab=d8}
C {lab_pin.sym} 2800 -205 0 1 {name=l30 lab=f2}
C {lab_wire.sym} 2660 -620 0 0 {name=l31 lab=g7}
C {lab_wire.sym} 2660 -470 0 0 {name=l32 lab=vcp}
C {lab_wire.sym} 2660 -280 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 2420 -470 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2420 -280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2900 -470 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2900 -280 0 1 {name=l37 lab=vss}
C {opin.sym} 3040 -375 0 0 {name=p5 lab=out sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 2360 40 0 1 {name=MR1A
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2200 40 0 1 {name=MR1B
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2960 40 0 0 {name=MR2A
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3120 40 0 0 {name=MR2B
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 160 0 0 {name=CBAT1
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 160 0 0 {name=CBAT2
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2340 -20 0 0 {name=l38 lab=mid9}
C {lab_pin.sym} 2180 -20 0 0 {name=l57 lab=mid9}
C {lab_pin.sym} 2180 100 0 0 {name=l58 lab=g11}
C {lab_pin.sym} 3140 -20 0 1 {name=l59 lab=mid10}
C {lab_pin.sym} 3140 100 0 1 {name=l60 lab=g11}
C {lab_pin.sym} 2440 40 0 1 {name=l39 lab=qfg9}
C {lab_pin.sym} 2440 220 0 0 {name=l40 lab=g6}
C {lab_pin.sym} 2980 -20 0 1 {name=l41 lab=mid10}
C {lab_pin.sym} 2880 40 0 0 {name=l42 lab=qfg10}
C {lab_pin.sym} 2880 220 0 0 {name=l43 lab=g5}
C {lab_pin.sym} 100 -700 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -100 -60 0 0 {name=l45 lab=vss}
C {lab_wire.sym} 2660 -60 0 0 {name=l46 lab=vss}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -300 -960 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -300 -920 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {ipin.sym} -300 -880 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 1140 80 0 1 {name=MPD1
W=0.5
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 240 0 0 {name=CPOR
model=cap_mim_m3_1
W=40
L=40
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=MNT1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1320 80 0 1 {name=MPT1
W=1
L=2
nf=1
mult=40
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 80 0 0 {name=MPT2
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1460 240 0 1 {name=MNT2
W=1
L=2
nf=1
mult=80
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=MNT3
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1560 80 0 0 {name=MPD2
W=0.5
L=4
nf=1
mult=10
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1760 80 0 0 {name=MPI
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1760 240 0 0 {name=MNI
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 80 0 0 {name=MS1
W=0.42
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 240 0 0 {name=MS2
W=0.42
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 20 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1060 300 0 0 {name=l56 lab=vss}
C {lab_wire.sym} 1155 160 0 0 {name=l61 lab=ramp}
C {lab_pin.sym} 1260 240 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1300 160 0 0 {name=l48 lab=dt1}
C {lab_pin.sym} 1440 160 0 0 {name=l62 lab=dt2}
C {lab_pin.sym} 1540 80 0 0 {name=l63 lab=ramp}
C {lab_wire.sym} 1635 160 0 0 {name=l49 lab=hold}
C {lab_wire.sym} 1865 160 0 0 {name=l50 lab=por}
C {lab_pin.sym} 2020 20 0 1 {name=l51 lab=g11}
C {lab_pin.sym} 2020 130 0 1 {name=l52 lab=qfg9}
C {lab_pin.sym} 2020 190 0 1 {name=l53 lab=g11}
C {lab_pin.sym} 2020 300 0 1 {name=l54 lab=qfg10}
