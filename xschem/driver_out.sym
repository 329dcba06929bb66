v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=seg_en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=out_small dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {seg_en} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {out_small} 75 14 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {vdd} -10 -26 0 0 0.2 0.2 {}
L 4 0 50 0 30 {}
T {vss} -10 12 0 0 0.2 0.2 {}
T {@symname} -80 55 0 0 0.25 0.25 {}
T {@name} -80 -70 0 0 0.25 0.25 {}
