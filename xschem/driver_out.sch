v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -250 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -220 0 0 {name=p2 lab=seg_en}
C {devices/opin.sym} -300 -190 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 -160 0 0 {name=p4 lab=out_small}
C {devices/iopin.sym} -300 -130 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
T {MAIN BRANCH} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=M2
W=42
L=0.15
nf=10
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
C {devices/lab_pin.sym} 60 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l102 lab=in}
C {devices/lab_pin.sym} 60 30 0 1 {name=l103 lab=mid}
C {devices/lab_pin.sym} 60 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l106 lab=seg_en}
C {devices/lab_pin.sym} 260 30 0 1 {name=l107 lab=mid}
C {devices/lab_pin.sym} 260 0 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 0 {name=M1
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
C {devices/lab_pin.sym} 60 130 0 1 {name=l109 lab=mid}
C {devices/lab_pin.sym} 20 160 0 0 {name=l110 lab=in}
C {devices/lab_pin.sym} 60 190 0 1 {name=l111 lab=nand_tail}
C {devices/lab_pin.sym} 60 160 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 320 0 0 {name=M6
W=36
L=0.15
nf=9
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
C {devices/lab_pin.sym} 60 290 0 1 {name=l113 lab=nand_tail}
C {devices/lab_pin.sym} 20 320 0 0 {name=l114 lab=seg_en}
C {devices/lab_pin.sym} 60 350 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 60 320 0 1 {name=l116 lab=vss}
T {NAND2 on seg_en, the first inverter of the main branch. The branch is 34/44
of the whole driver, as its segment is of the switch} -290 -50 0 0 0.25 0.25 {}
T {series pull-down sets the gate's duty, on which the turn-on loss
and PAE at tt are traded: in nfet 16 um, seg_en nfet 36 um,
whose static gate costs no drive power} -290 400 0 0 0.25 0.25 {}
T {holds mid high with seg_en low,
so out stays low under its clamp} 260 -50 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 110 0 0 {name=CW1 lvs_ignore=open
m=1
value=6f}
C {devices/lab_pin.sym} 400 80 0 1 {name=l117 lab=mid}
C {devices/lab_pin.sym} 400 140 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M4
W=102
L=0.18
nf=24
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
C {devices/lab_pin.sym} 680 -30 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 640 0 0 0 {name=l120 lab=mid}
C {devices/lab_pin.sym} 680 30 0 1 {name=l121 lab=out}
C {devices/lab_pin.sym} 680 0 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=M3
W=21
L=0.15
nf=5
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
C {devices/lab_pin.sym} 680 130 0 1 {name=l123 lab=out}
C {devices/lab_pin.sym} 640 160 0 0 {name=l124 lab=mid}
C {devices/lab_pin.sym} 680 190 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 680 160 0 1 {name=l126 lab=vss}
T {gate rise under 60 ps. Off in power-down,
L=0.18: at 0.15 it leaks 5 uA at ff_hot} 760 -50 0 0 0.25 0.25 {}
T {gate fall under 60 ps into 0.3 pF} 760 190 0 0 0.25 0.25 {}
C {devices/capa.sym} 1000 110 0 0 {name=CW2 lvs_ignore=open
m=1
value=12f}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l127 lab=out}
C {devices/lab_pin.sym} 1000 140 0 1 {name=l128 lab=vss}
T {60 um of wide trunk to the switch at 0.25 fF/um} 1060 100 0 0 0.25 0.25 {}
T {SMALL BRANCH} 0 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 700 0 0 {name=M8
W=12
L=0.15
nf=3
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
C {devices/lab_pin.sym} 60 670 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l130 lab=in}
C {devices/lab_pin.sym} 60 730 0 1 {name=l131 lab=mid_small}
C {devices/lab_pin.sym} 60 700 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 860 0 0 {name=M7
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
C {devices/lab_pin.sym} 60 830 0 1 {name=l133 lab=mid_small}
C {devices/lab_pin.sym} 20 860 0 0 {name=l134 lab=in}
C {devices/lab_pin.sym} 60 890 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 60 860 0 1 {name=l136 lab=vss}
T {about a fifth of the main branch,
for the 50 um small segment} -290 650 0 0 0.25 0.25 {}
T {first nfet 6 um: the small gate's duty near 53% holds h2
at the low level under -27 dBc at ff_hot. Single nfet
fingers, clear of the 1.5 to 3.5 um that abort ngspice} -290 900 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 810 0 0 {name=CW3 lvs_ignore=open
m=1
value=2f}
C {devices/lab_pin.sym} 400 780 0 1 {name=l137 lab=mid_small}
C {devices/lab_pin.sym} 400 840 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 700 0 0 {name=M10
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
C {devices/lab_pin.sym} 680 670 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 640 700 0 0 {name=l140 lab=mid_small}
C {devices/lab_pin.sym} 680 730 0 1 {name=l141 lab=out_small}
C {devices/lab_pin.sym} 680 700 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 860 0 0 {name=M9
W=5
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
C {devices/lab_pin.sym} 680 830 0 1 {name=l143 lab=out_small}
C {devices/lab_pin.sym} 640 860 0 0 {name=l144 lab=mid_small}
C {devices/lab_pin.sym} 680 890 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 680 860 0 1 {name=l146 lab=vss}
C {devices/capa.sym} 1000 810 0 0 {name=CW4 lvs_ignore=open
m=1
value=4f}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l147 lab=out_small}
C {devices/lab_pin.sym} 1000 840 0 1 {name=l148 lab=vss}
