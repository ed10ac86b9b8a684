v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota_classab.sch  class AB folded-cascode OTA, SG13G2
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ota_classab  class AB folded-cascode OTA, SG13G2} -300 -1120 0 0 0.6 0.6 {}
T {bias generators} -60 -800 0 0 0.4 0.4 {}
T {FVF input stage} 1140 -800 0 0 0.4 0.4 {}
T {folding and output stage} 2400 -800 0 0 0.4 0.4 {}
T {batteries and pseudo-resistors} 2510 730 0 0 0.4 0.4 {}
T {power-up hold} 700 1400 0 0 0.4 0.4 {}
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
N 740 20 840 20 {lab=vdd}
N 750 -620 750 -560 {lab=vcp}
N 820 -280 920 -280 {lab=vss}
N 840 20 840 50 {lab=vdd}
N 840 50 840 80 {lab=vdd}
N 840 110 840 160 {lab=dt1}
N 840 160 840 210 {lab=dt1}
N 840 160 910 160 {lab=dt1}
N 840 240 840 270 {lab=vss}
N 840 270 840 300 {lab=vss}
N 880 240 910 240 {lab=dt1}
N 910 160 910 240 {lab=dt1}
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
N 1160 -620 1160 -300 {lab=g5}
N 1160 -620 1220 -620 {lab=g5}
N 1160 -300 1260 -300 {lab=g5}
N 1260 -700 1260 -650 {lab=vdd}
N 1260 -700 2060 -700 {lab=vdd}
N 1260 -650 1260 -620 {lab=vdd}
N 1260 -590 1260 -545 {lab=s3}
N 1260 -545 1260 -500 {lab=s3}
N 1260 -545 1500 -545 {lab=s3}
N 1260 -470 1360 -470 {lab=s3}
N 1260 -440 1260 -300 {lab=g5}
N 1260 -300 1260 -160 {lab=g5}
N 1260 -130 1260 -100 {lab=vss}
N 1260 -100 1260 -60 {lab=vss}
N 1260 -60 2060 -60 {lab=vss}
N 1500 -545 1500 -500 {lab=s3}
N 1500 -470 1600 -470 {lab=s3}
N 1500 -440 1500 -400 {lab=f2}
N 1710 80 1710 160 {lab=hold}
N 1710 80 1740 80 {lab=hold}
N 1710 160 1710 240 {lab=hold}
N 1710 240 1740 240 {lab=hold}
N 1720 -470 1820 -470 {lab=s4}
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
N 1960 -470 2060 -470 {lab=s4}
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
N 2340 10 2340 40 {lab=mid9}
N 2200 10 2340 10 {lab=mid9}
N 2200 10 2200 40 {lab=mid9}
N 2200 70 2200 100 {lab=g11}
N 2240 40 2300 40 {lab=gate9}
N 2340 70 2340 100 {lab=qfg9}
N 2340 100 2440 100 {lab=qfg9}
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
N 2980 10 2980 40 {lab=mid10}
N 2980 10 3120 10 {lab=mid10}
N 3120 10 3120 40 {lab=mid10}
N 3120 70 3120 100 {lab=g11}
N 3020 40 3080 40 {lab=gate10}
N 2980 70 2980 100 {lab=qfg10}
N 2220 370 2220 400 {lab=vdd}
N 2220 400 2220 430 {lab=vdd}
N 2220 460 2220 490 {lab=copy9}
N 2180 490 2180 520 {lab=copy9}
N 2180 490 2220 490 {lab=copy9}
N 2220 520 2260 520 {lab=vss}
N 2220 550 2220 565 {lab=low9}
N 2220 565 2220 580 {lab=low9}
N 2220 565 2420 565 {lab=low9}
N 2220 610 2220 640 {lab=vss}
N 2220 640 2220 670 {lab=vss}
N 2420 370 2420 400 {lab=vdd}
N 2420 400 2420 430 {lab=vdd}
N 2380 430 2380 460 {lab=load9}
N 2380 460 2420 460 {lab=load9}
N 2420 460 2420 490 {lab=load9}
N 2420 520 2460 520 {lab=vss}
N 2420 550 2420 565 {lab=low9}
N 2620 460 2620 490 {lab=copy9}
N 2620 490 2620 520 {lab=copy9}
N 2580 520 2580 550 {lab=gate9}
N 2580 550 2620 550 {lab=gate9}
N 2620 550 2620 580 {lab=gate9}
N 2620 610 2620 640 {lab=vss}
N 2620 640 2620 670 {lab=vss}
N 2820 460 2820 490 {lab=mid9}
N 2620 550 2820 550 {lab=gate9}
N 2980 370 2980 400 {lab=vdd}
N 2980 400 2980 430 {lab=vdd}
N 2980 460 2980 490 {lab=copy10}
N 2940 490 2940 520 {lab=copy10}
N 2940 490 2980 490 {lab=copy10}
N 2980 520 3020 520 {lab=vss}
N 2980 550 2980 565 {lab=low10}
N 2980 565 2980 580 {lab=low10}
N 2980 565 3180 565 {lab=low10}
N 2980 610 2980 640 {lab=vss}
N 2980 640 2980 670 {lab=vss}
N 3180 370 3180 400 {lab=vdd}
N 3180 400 3180 430 {lab=vdd}
N 3140 430 3140 460 {lab=load10}
N 3140 460 3180 460 {lab=load10}
N 3180 460 3180 490 {lab=load10}
N 3180 520 3220 520 {lab=vss}
N 3180 550 3180 565 {lab=low10}
N 3380 460 3380 490 {lab=copy10}
N 3380 490 3380 520 {lab=copy10}
N 3340 520 3340 550 {lab=gate10}
N 3340 550 3380 550 {lab=gate10}
N 3380 550 3380 580 {lab=gate10}
N 3380 610 3380 640 {lab=vss}
N 3380 640 3380 670 {lab=vss}
N 3580 460 3580 490 {lab=mid10}
N 3380 550 3580 550 {lab=gate10}
N 840 20 1080 20 {lab=vdd}
N 1080 20 1240 20 {lab=vdd}
N 1240 20 1420 20 {lab=vdd}
N 1420 20 1580 20 {lab=vdd}
N 1580 20 1780 20 {lab=vdd}
N 840 300 1080 300 {lab=vss}
N 1080 300 1580 300 {lab=vss}
N 1580 300 1780 300 {lab=vss}
N 1080 20 1080 50 {lab=vdd}
N 1240 20 1240 50 {lab=vdd}
N 1120 80 1160 80 {lab=ramp}
N 1160 80 1200 80 {lab=ramp}
N 1080 110 1080 160 {lab=ramp}
N 1080 160 1080 210 {lab=ramp}
N 1080 160 1160 160 {lab=ramp}
N 1160 80 1160 160 {lab=ramp}
N 1040 80 1080 80 {lab=ramp}
N 1240 80 1280 80 {lab=ramp}
N 1080 270 1080 300 {lab=vss}
N 1240 110 1240 160 {lab=hold}
N 1420 20 1420 50 {lab=vdd}
N 1420 50 1420 80 {lab=vdd}
N 1420 110 1420 160 {lab=ramp}
N 1510 80 1510 160 {lab=por}
N 1510 80 1540 80 {lab=por}
N 1510 160 1510 240 {lab=por}
N 1510 240 1540 240 {lab=por}
N 1580 20 1580 50 {lab=vdd}
N 1580 50 1580 80 {lab=vdd}
N 1580 110 1580 160 {lab=keep}
N 1580 160 1580 210 {lab=keep}
N 1580 160 1640 160 {lab=keep}
N 1580 240 1580 270 {lab=vss}
N 1580 270 1580 300 {lab=vss}
N 820 400 820 430 {lab=vdd}
N 820 460 860 460 {lab=vdd}
N 820 490 820 520 {lab=divide1}
N 820 550 860 550 {lab=vdd}
N 820 580 820 610 {lab=divide2}
N 820 640 860 640 {lab=vdd}
N 820 670 820 700 {lab=divide3}
N 820 730 860 730 {lab=vdd}
N 820 760 820 790 {lab=divide4}
N 820 820 860 820 {lab=vdd}
N 820 850 820 880 {lab=divide5}
N 820 910 860 910 {lab=vdd}
N 820 940 820 970 {lab=divide6}
N 820 1000 860 1000 {lab=vdd}
N 820 1030 820 1060 {lab=divide7}
N 820 1090 860 1090 {lab=vdd}
N 820 1120 820 1140 {lab=ref}
N 820 1140 820 1160 {lab=ref}
N 820 1140 880 1140 {lab=ref}
N 880 1140 880 1190 {lab=ref}
N 860 1190 880 1190 {lab=ref}
N 820 1190 820 1220 {lab=vss}
N 820 1220 820 1250 {lab=vss}
N 1020 400 1020 430 {lab=hold}
N 1020 460 1060 460 {lab=vss}
N 1020 490 1020 520 {lab=sink1}
N 1020 550 1060 550 {lab=vss}
N 1020 580 1020 610 {lab=sink2}
N 1020 640 1060 640 {lab=vss}
N 1020 670 1020 700 {lab=sink3}
N 1020 730 1060 730 {lab=vss}
N 1020 760 1020 790 {lab=sink4}
N 1020 820 1060 820 {lab=vss}
N 1020 850 1020 880 {lab=sink5}
N 1020 910 1060 910 {lab=vss}
N 1020 940 1020 970 {lab=sink6}
N 1020 1000 1060 1000 {lab=vss}
N 1020 1030 1020 1060 {lab=sink7}
N 1020 1090 1060 1090 {lab=vss}
N 1020 1120 1020 1150 {lab=sink8}
N 1020 1180 1060 1180 {lab=vss}
N 1020 1210 1020 1240 {lab=sink9}
N 1020 1270 1060 1270 {lab=vss}
N 1020 1300 1020 1330 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -130 0 1 {name=MB1
l=2u
w=3.33u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -130 0 0 {name=MB2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -620 0 1 {name=MBP
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -620 0 0 {name=MPN
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -130 0 1 {name=MBN
l=1.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -620 0 1 {name=MBPC
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -130 0 1 {name=MNP
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -620 0 1 {name=MP11
l=2u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -280 0 1 {name=M11C
l=1u
w=128u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -130 0 1 {name=M11
l=0.5u
w=24u
ng=3
m=1
model=sg13_hv_nmos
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -620 0 0 {name=M5
l=1u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -470 0 0 {name=M3
l=0.5u
w=3.3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -130 0 0 {name=MF3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -470 0 0 {name=M2
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -470 0 1 {name=M1
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -620 0 1 {name=M6
l=1u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -470 0 1 {name=M4
l=0.5u
w=3.3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -130 0 1 {name=MF4
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -545 0 0 {name=l10 lab=s3}
C {lab_pin.sym} 1160 -300 0 0 {name=l11 lab=g5}
C {lab_pin.sym} 1220 -470 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 1220 -130 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1360 -470 0 1 {name=l14 lab=s3}
C {lab_pin.sym} 2060 -545 0 1 {name=l15 lab=s4}
C {lab_pin.sym} 2160 -300 0 1 {name=l16 lab=g6}
C {lab_pin.sym} 2100 -470 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 2100 -130 0 1 {name=l18 lab=ibias}
C {lab_pin.sym} 1960 -470 0 0 {name=l19 lab=s4}
C {lab_pin.sym} 1460 -470 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 1860 -470 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 1600 -470 0 1 {name=l22 lab=s3}
C {lab_pin.sym} 1720 -470 0 0 {name=l23 lab=s4}
C {lab_pin.sym} 1500 -400 0 0 {name=l24 lab=f2}
C {lab_pin.sym} 1820 -400 0 1 {name=l25 lab=f1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -620 0 1 {name=M7
l=0.5u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -470 0 1 {name=M7C
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -280 0 1 {name=M9C
l=1u
w=256u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -130 0 0 {name=M9
l=0.5u
w=48u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -620 0 0 {name=M8
l=0.5u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -470 0 0 {name=M8C
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -280 0 0 {name=M10C
l=1u
w=256u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 -130 0 1 {name=M10
l=0.5u
w=48u
ng=6
m=1
model=sg13_hv_nmos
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 40 0 0 {name=MR1A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 40 0 1 {name=MR1B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 1 {name=MR2A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 40 0 0 {name=MR2B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2440 160 0 0 {name=CBAT1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2880 160 0 0 {name=CBAT2
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2440 40 0 1 {name=l39 lab=qfg9}
C {lab_pin.sym} 2440 220 0 0 {name=l40 lab=g6}
C {lab_pin.sym} 2880 40 0 0 {name=l42 lab=qfg10}
C {lab_pin.sym} 2880 220 0 0 {name=l43 lab=g5}
C {lab_pin.sym} 2200 100 0 0 {name=l65 lab=g11}
C {lab_wire.sym} 2270 40 0 0 {name=l66 lab=gate9}
C {lab_wire.sym} 2270 10 0 0 {name=l67 lab=mid9}
C {lab_pin.sym} 3120 100 0 1 {name=l68 lab=g11}
C {lab_wire.sym} 3050 40 0 0 {name=l69 lab=gate10}
C {lab_wire.sym} 3050 10 0 0 {name=l70 lab=mid10}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 430 0 0 {name=MPC1
l=10u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 520 0 0 {name=MRC1
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 610 0 0 {name=MNL1
l=10u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 430 0 0 {name=MPL1
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MRF1
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 520 0 0 {name=MRG1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 610 0 0 {name=MNG1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2820 520 0 0 {name=CG1
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2220 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2180 430 0 0 {name=l72 lab=load9}
C {lab_pin.sym} 2180 490 0 0 {name=l73 lab=copy9}
C {lab_pin.sym} 2260 520 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2180 610 0 0 {name=l75 lab=dt1}
C {lab_pin.sym} 2220 670 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2420 370 0 0 {name=l77 lab=vdd}
C {lab_wire.sym} 2380 460 0 0 {name=l78 lab=load9}
C {lab_pin.sym} 2380 520 0 0 {name=l79 lab=mid9}
C {lab_pin.sym} 2460 520 0 1 {name=l80 lab=vss}
C {lab_wire.sym} 2310 565 0 0 {name=l81 lab=low9}
C {lab_pin.sym} 2620 460 0 1 {name=l82 lab=copy9}
C {lab_pin.sym} 2580 610 0 0 {name=l83 lab=dt1}
C {lab_pin.sym} 2620 670 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 2820 460 0 1 {name=l85 lab=mid9}
C {lab_wire.sym} 2690 550 0 0 {name=l86 lab=gate9}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 430 0 0 {name=MPC2
l=10u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 520 0 0 {name=MRC2
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 610 0 0 {name=MNL2
l=10u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 430 0 0 {name=MPL2
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 520 0 0 {name=MRF2
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 520 0 0 {name=MRG2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 610 0 0 {name=MNG2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3580 520 0 0 {name=CG2
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2980 370 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2940 430 0 0 {name=l88 lab=load10}
C {lab_pin.sym} 2940 490 0 0 {name=l89 lab=copy10}
C {lab_pin.sym} 3020 520 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2940 610 0 0 {name=l91 lab=dt1}
C {lab_pin.sym} 2980 670 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 3180 370 0 0 {name=l93 lab=vdd}
C {lab_wire.sym} 3140 460 0 0 {name=l94 lab=load10}
C {lab_pin.sym} 3140 520 0 0 {name=l95 lab=mid10}
C {lab_pin.sym} 3220 520 0 1 {name=l96 lab=vss}
C {lab_wire.sym} 3070 565 0 0 {name=l97 lab=low10}
C {lab_pin.sym} 3380 460 0 1 {name=l98 lab=copy10}
C {lab_pin.sym} 3340 610 0 0 {name=l99 lab=dt1}
C {lab_pin.sym} 3380 670 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 3580 460 0 1 {name=l101 lab=mid10}
C {lab_wire.sym} 3450 550 0 0 {name=l102 lab=gate10}
C {lab_pin.sym} 100 -700 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -100 -60 0 0 {name=l45 lab=vss}
C {lab_wire.sym} 2660 -60 0 0 {name=l46 lab=vss}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -300 -960 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -300 -920 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {ipin.sym} -300 -880 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 80 0 0 {name=MPT1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 240 0 1 {name=MNT1
l=10u
w=3u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 80 0 0 {name=MPI
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=MNI
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 80 0 0 {name=MS1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MS2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 20 0 1 {name=l51 lab=g11}
C {lab_pin.sym} 2020 130 0 1 {name=l52 lab=qfg9}
C {lab_pin.sym} 2020 190 0 1 {name=l53 lab=g11}
C {lab_pin.sym} 2020 300 0 1 {name=l54 lab=qfg10}
C {lab_pin.sym} 740 20 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 840 300 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 800 80 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 840 160 0 0 {name=l48 lab=dt1}
C {lab_wire.sym} 1865 160 0 0 {name=l50 lab=por}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 80 0 1 {name=MPD1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 80 0 0 {name=MPD2
l=2u
w=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1080 240 0 0 {name=CPOR
model=cap_cmim
w=42u
l=42u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 80 0 0 {name=MPK
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 80 0 0 {name=MPI2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=MNI2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=MPR1
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 550 0 0 {name=MPR2
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPR3
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 730 0 0 {name=MPR4
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 820 0 0 {name=MPR5
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 910 0 0 {name=MPR6
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPR7
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1090 0 0 {name=MPR8
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1190 0 1 {name=MNR
l=10u
w=48u
ng=48
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 460 0 0 {name=MNS1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 550 0 0 {name=MNS2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=MNS3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 730 0 0 {name=MNS4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 820 0 0 {name=MNS5
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 910 0 0 {name=MNS6
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MNS7
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1090 0 0 {name=MNS8
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1180 0 0 {name=MNS9
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1270 0 0 {name=MNS10
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 80 0 0 {name=l103 lab=ramp}
C {lab_pin.sym} 1280 80 0 1 {name=l104 lab=ramp}
C {lab_pin.sym} 1240 160 0 1 {name=l105 lab=hold}
C {lab_pin.sym} 1380 80 0 0 {name=l106 lab=keep}
C {lab_pin.sym} 1420 160 0 1 {name=l107 lab=ramp}
C {lab_wire.sym} 1120 160 0 0 {name=l108 lab=ramp}
C {lab_pin.sym} 1710 160 0 0 {name=l109 lab=hold}
C {lab_pin.sym} 1510 160 0 0 {name=l110 lab=por}
C {lab_wire.sym} 1615 160 0 0 {name=l111 lab=keep}
C {lab_pin.sym} 820 400 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 780 460 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 860 460 0 1 {name=l114 lab=vdd}
C {lab_wire.sym} 820 505 0 0 {name=l115 lab=divide1}
C {lab_pin.sym} 780 550 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 860 550 0 1 {name=l117 lab=vdd}
C {lab_wire.sym} 820 595 0 0 {name=l118 lab=divide2}
C {lab_pin.sym} 780 640 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 860 640 0 1 {name=l120 lab=vdd}
C {lab_wire.sym} 820 685 0 0 {name=l121 lab=divide3}
C {lab_pin.sym} 780 730 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 860 730 0 1 {name=l123 lab=vdd}
C {lab_wire.sym} 820 775 0 0 {name=l124 lab=divide4}
C {lab_pin.sym} 780 820 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 860 820 0 1 {name=l126 lab=vdd}
C {lab_wire.sym} 820 865 0 0 {name=l127 lab=divide5}
C {lab_pin.sym} 780 910 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 860 910 0 1 {name=l129 lab=vdd}
C {lab_wire.sym} 820 955 0 0 {name=l130 lab=divide6}
C {lab_pin.sym} 780 1000 0 0 {name=l131 lab=vbp}
C {lab_pin.sym} 860 1000 0 1 {name=l132 lab=vdd}
C {lab_wire.sym} 820 1045 0 0 {name=l133 lab=divide7}
C {lab_pin.sym} 780 1090 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 860 1090 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 820 1250 0 0 {name=l136 lab=vss}
C {lab_wire.sym} 880 1140 0 1 {name=l137 lab=ref}
C {lab_pin.sym} 1020 400 0 1 {name=l138 lab=hold}
C {lab_pin.sym} 980 460 0 0 {name=l139 lab=ref}
C {lab_pin.sym} 1060 460 0 1 {name=l140 lab=vss}
C {lab_wire.sym} 1020 505 0 0 {name=l141 lab=sink1}
C {lab_pin.sym} 980 550 0 0 {name=l142 lab=ref}
C {lab_pin.sym} 1060 550 0 1 {name=l143 lab=vss}
C {lab_wire.sym} 1020 595 0 0 {name=l144 lab=sink2}
C {lab_pin.sym} 980 640 0 0 {name=l145 lab=ref}
C {lab_pin.sym} 1060 640 0 1 {name=l146 lab=vss}
C {lab_wire.sym} 1020 685 0 0 {name=l147 lab=sink3}
C {lab_pin.sym} 980 730 0 0 {name=l148 lab=ref}
C {lab_pin.sym} 1060 730 0 1 {name=l149 lab=vss}
C {lab_wire.sym} 1020 775 0 0 {name=l150 lab=sink4}
C {lab_pin.sym} 980 820 0 0 {name=l151 lab=ref}
C {lab_pin.sym} 1060 820 0 1 {name=l152 lab=vss}
C {lab_wire.sym} 1020 865 0 0 {name=l153 lab=sink5}
C {lab_pin.sym} 980 910 0 0 {name=l154 lab=ref}
C {lab_pin.sym} 1060 910 0 1 {name=l155 lab=vss}
C {lab_wire.sym} 1020 955 0 0 {name=l156 lab=sink6}
C {lab_pin.sym} 980 1000 0 0 {name=l157 lab=ref}
C {lab_pin.sym} 1060 1000 0 1 {name=l158 lab=vss}
C {lab_wire.sym} 1020 1045 0 0 {name=l159 lab=sink7}
C {lab_pin.sym} 980 1090 0 0 {name=l160 lab=ref}
C {lab_pin.sym} 1060 1090 0 1 {name=l161 lab=vss}
C {lab_wire.sym} 1020 1135 0 0 {name=l162 lab=sink8}
C {lab_pin.sym} 980 1180 0 0 {name=l163 lab=ref}
C {lab_pin.sym} 1060 1180 0 1 {name=l164 lab=vss}
C {lab_wire.sym} 1020 1225 0 0 {name=l165 lab=sink9}
C {lab_pin.sym} 980 1270 0 0 {name=l166 lab=ref}
C {lab_pin.sym} 1060 1270 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1020 1330 0 1 {name=l168 lab=vss}
