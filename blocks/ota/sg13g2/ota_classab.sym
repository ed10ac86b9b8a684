v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota_classab.sym  symbol of the class AB folded-cascode OTA
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 0 -46 0 -80 {}
L 4 0 46 0 80 {}
L 4 -80 60 -60 60 {}
L 4 -50 -40 -38 -40 {}
L 4 -44 -46 -44 -34 {}
L 4 -50 40 -38 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in sim_pinnumber=3}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in sim_pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out sim_pinnumber=5}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -82.5 57.5 -77.5 62.5 {name=ibias dir=in sim_pinnumber=6}
T {@symname} -20 -110 0 0 0.25 0.25 {}
T {@name} 20 -30 0 0 0.2 0.2 {}
T {inp} -76 -56 0 0 0.15 0.15 {}
T {inn} -76 24 0 0 0.15 0.15 {}
T {ibias} -76 62 0 0 0.15 0.15 {}
T {out} 84 -16 0 0 0.15 0.15 {}
T {vdd} 4 -96 0 0 0.15 0.15 {}
T {vss} 4 84 0 0 0.15 0.15 {}
