v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=drv_in}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -300 -200 0 0 {name=p12 lab=gate_small}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=bias_top}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=in_pass}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=in_clamp}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=gate_clamp}
C {devices/ipin.sym} -300 -40 0 0 {name=p11 lab=main_clamp}
C {devices/ipin.sym} -300 -20 0 0 {name=p8 lab=bias_en_b}
C {devices/iopin.sym} -300 20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p10 lab=vss}
T {PASS GATE CONTROL} 0 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -460 0 0 {name=M6
W=4
L=0.18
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
N 0 -460 40 -460 {}
C {devices/lab_pin.sym} 0 -460 0 0 {name=l37 lab=in_pass}
N 80 -490 80 -520 {}
C {devices/lab_pin.sym} 80 -520 0 1 {name=l38 lab=pass_gate}
N 80 -430 80 -400 {}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 80 -460 0 1 {name=l40 lab=vss}
T {holds pass_gate at 0 against the RF on M2:
at 1 um the duty fell 1.4 points. L=0.18 for leakage} 0 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -460 0 0 {name=M7
W=0.42
L=0.15
nf=1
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
N 300 -460 340 -460 {}
C {devices/lab_pin.sym} 300 -460 0 0 {name=l41 lab=in_pass}
N 380 -490 380 -520 {}
C {devices/lab_pin.sym} 380 -520 0 1 {name=l42 lab=rf_in}
N 380 -430 380 -400 {}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l43 lab=pass_gate}
C {devices/lab_pin.sym} 380 -460 0 1 {name=l44 lab=rf_in}
T {minimum size, in the n-well of M2: ties
pass_gate to rf_in unless active} 300 -380 0 0 0.25 0.25 {}
T {PASS GATE} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -80 0 0 {name=M1
W=2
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
N 0 -80 40 -80 {}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l11 lab=in_pass}
N 80 -110 80 -140 {}
C {devices/lab_pin.sym} 80 -140 0 1 {name=l12 lab=drv_in}
N 80 -50 80 -20 {}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l13 lab=rf_in}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l14 lab=vss}
T {small: rf_in sees 30 uA
in power-down} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -80 0 0 {name=M2
W=4
L=0.18
nf=1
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
N 300 -80 340 -80 {}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l15 lab=pass_gate}
N 380 -50 380 -20 {}
C {devices/lab_pin.sym} 380 -20 0 1 {name=l16 lab=rf_in}
N 380 -110 380 -140 {}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l17 lab=drv_in}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l18 lab=rf_in}
T {2x N. Off in power-down,
so L=0.18. Its own n-well on rf_in,
so no junction reaches a supply} 300 0 0 0 0.25 0.25 {}
T {INPUT PULL-DOWN} 660 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -80 0 0 {name=M3
W=1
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
N 660 -80 700 -80 {}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l19 lab=in_clamp}
N 740 -110 740 -140 {}
C {devices/lab_pin.sym} 740 -140 0 1 {name=l20 lab=drv_in}
N 740 -50 740 -20 {}
C {devices/lab_pin.sym} 740 -20 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l22 lab=vss}
T {holds drv_in under 40 mV against
rf_in coupled through the n-well of M2} 660 0 0 0 0.25 0.25 {}
T {GATE CLAMPS} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=M4
W=16
L=0.15
nf=4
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
N 0 220 40 220 {}
C {devices/lab_pin.sym} 0 220 0 0 {name=l23 lab=main_clamp}
N 80 190 80 160 {}
C {devices/lab_pin.sym} 80 160 0 1 {name=l24 lab=gate}
N 80 250 80 280 {}
C {devices/lab_pin.sym} 80 280 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 80 220 0 1 {name=l26 lab=vss}
T {main segment: holds the gate under 30 mV
with the drain swinging} 0 300 0 0 0.25 0.25 {}
T {BIAS HEADER} 360 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=M5
W=24
L=0.18
nf=6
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
N 360 220 400 220 {}
C {devices/lab_pin.sym} 360 220 0 0 {name=l27 lab=bias_en_b}
N 440 250 440 280 {}
C {devices/lab_pin.sym} 440 280 0 1 {name=l28 lab=bias_top}
N 440 190 440 160 {}
C {devices/lab_pin.sym} 440 160 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 440 220 0 1 {name=l30 lab=vdd}
T {100 uA with about 20 mV drop at ss_cold,
L=0.18 keeps it under 10 nA when off} 360 300 0 0 0.25 0.25 {}
T {WIRES} 660 100 0 0 0.4 0.4 {}
C {devices/capa.sym} 720 200 0 0 {name=CW1 lvs_ignore=open
m=1
value=3f}
C {devices/lab_pin.sym} 720 170 0 1 {name=l31 lab=drv_in}
C {devices/lab_pin.sym} 720 230 0 1 {name=l32 lab=vss}
T {20 um to driver_pre at 0.15 fF/um} 800 190 0 0 0.25 0.25 {}
C {devices/capa.sym} 720 310 0 0 {name=CW2 lvs_ignore=open
m=1
value=1.5f}
C {devices/lab_pin.sym} 720 280 0 1 {name=l33 lab=gate}
C {devices/lab_pin.sym} 720 340 0 1 {name=l34 lab=vss}
T {10 um stub at 0.15 fF/um} 800 300 0 0 0.25 0.25 {}
C {devices/capa.sym} 720 420 0 0 {name=CW3 lvs_ignore=open
m=1
value=3f}
C {devices/lab_pin.sym} 720 390 0 1 {name=l35 lab=bias_top}
C {devices/lab_pin.sym} 720 450 0 1 {name=l36 lab=vss}
T {20 um to the bias branch at 0.15 fF/um} 800 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 480 0 0 {name=M8
W=4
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
C {devices/lab_pin.sym} 80 450 0 1 {name=l201 lab=gate_small}
C {devices/lab_pin.sym} 40 480 0 0 {name=l202 lab=gate_clamp}
C {devices/lab_pin.sym} 80 510 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 80 480 0 1 {name=l204 lab=vss}
T {small segment: a quarter of the main clamp,
as its gate is a quarter of the main gate} 0 560 0 0 0.25 0.25 {}
