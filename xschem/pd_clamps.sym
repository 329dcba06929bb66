v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=rf_in dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=drv_in dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=gate dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=gate_small dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=bias_top dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_pass dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_clamp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=gate_clamp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=main_clamp dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=bias_en_b dir=in}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -80 -80 -80 {}
T {rf_in} -75 -86 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {drv_in} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {gate} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {gate_small} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {bias_top} 75 -6 0 1 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {in_pass} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {in_clamp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {gate_clamp} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {main_clamp} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {bias_en_b} -75 74 0 0 0.2 0.2 {}
L 4 0 -130 0 -110 {}
T {vdd} -10 -106 0 0 0.2 0.2 {}
L 4 0 130 0 110 {}
T {vss} -10 92 0 0 0.2 0.2 {}
T {@symname} -80 135 0 0 0.25 0.25 {}
T {@name} -80 -150 0 0 0.25 0.25 {}
