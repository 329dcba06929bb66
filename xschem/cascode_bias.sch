v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6 squares of res_high_po, about 2.3 kohm: 22 ns with the bypass} 40 -240 0 0 0.25 0.25 {}
T {thick-oxide diode tracks the cascode threshold} 60 -60 0 0 0.25 0.25 {}
T {thin-oxide diode, L 0.5: with the first sets cg about 50 mV under vdd at tt} 60 60 0 0 0.25 0.25 {}
T {10 pF bypass as four 2.5 pF plates: holds cg against the cascode's gate-drain coupling} 260 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -180 0 0 {name=Rfeed
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=Mref1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mref2
W=8
L=0.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=Cbyp1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -100 0 0 {name=Cbyp2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -100 0 0 {name=Cbyp3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -100 0 0 {name=Cbyp4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/capa.sym} 660 -100 0 0 {name=CW1 lvs_ignore=open m=1 value=20f footprint=1206 device="wire load"}
C {devices/capa.sym} 740 -100 0 0 {name=CW2 lvs_ignore=open m=1 value=3f footprint=1206 device="wire load"}
T {cg, 130 um} 630 -50 0 0 0.2 0.2 {}
T {ref, 20 um} 720 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l2 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 90 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l12 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l14 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l16 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l18 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l20 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=top}
C {devices/opin.sym} -200 -270 0 0 {name=p2 lab=cg}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
