v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -250 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -210 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -170 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -130 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=M2
W=7.2
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 0 {name=M1
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 60 30 60 80 {}
N 60 80 60 130 {}
N 60 80 200 80 {}
N 20 0 20 80 {}
N 20 80 20 160 {}
N -40 80 20 80 {}
C {devices/lab_pin.sym} -40 80 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 200 80 0 1 {name=l6 lab=mid}
N 60 -30 60 -60 {}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l8 lab=vdd}
N 60 190 60 220 {}
C {devices/lab_pin.sym} 60 220 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 60 160 0 1 {name=l10 lab=vss}
T {P/N sets the duty cycle at the gate. 7.2 um
with the pass PMOS in its well on rf_in} -290 -60 0 0 0.25 0.25 {}
T {light load on the pass gate} -290 190 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 110 0 0 {name=CW1 lvs_ignore=open
m=1
value=1.5f}
C {devices/lab_pin.sym} 200 140 0 1 {name=l11 lab=vss}
T {10 um at 0.15 fF/um} 260 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M4
W=19
L=0.18
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=M3
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 30 680 80 {}
N 680 80 680 130 {}
N 680 80 820 80 {}
N 640 0 640 80 {}
N 640 80 640 160 {}
N 580 80 640 80 {}
C {devices/lab_pin.sym} 580 80 0 0 {name=l12 lab=mid}
C {devices/lab_pin.sym} 820 80 0 1 {name=l13 lab=out}
N 680 -30 680 -60 {}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 1 {name=l15 lab=vdd}
N 680 190 680 220 {}
C {devices/lab_pin.sym} 680 220 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 680 160 0 1 {name=l17 lab=vss}
T {off in power-down, L=0.18: at 0.15 it leaks
0.8 uA at ff_hot. Width trims the duty cycle} 330 -50 0 0 0.25 0.25 {}
T {2x stage 1. One finger: 6 um in two
fingers fails the ff_hot model check} 330 190 0 0 0.25 0.25 {}
C {devices/capa.sym} 820 110 0 0 {name=CW2 lvs_ignore=open
m=1
value=4.5f}
C {devices/lab_pin.sym} 820 140 0 1 {name=l18 lab=vss}
T {30 um to driver_out at 0.15 fF/um} 880 100 0 0 0.25 0.25 {}
