v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main segment, 170 um in 34 fingers: with the small one 220 um, 3.9 ohm at tt} 60 40 0 0 0.25 0.25 {}
T {700 um, L 0.5: 7 ohm at cg 1.75 V; its drain capacitance is most of the class-E shunt} 60 -200 0 0 0.25 0.25 {}
T {trim 0.05 pF as two 0.1 pF in series, so each takes half the RF swing of the drain} 260 -60 0 0 0.25 0.25 {}
T {about 20 kohm: gives the mid plate a DC level at the drain, carries no DC current, 0.3% of the output at f0} 400 -250 0 0 0.25 0.25 {}
T {wire loads from the drawn core's extraction, coupling taken to vss} 560 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msw
W=170
L=0.15
nf=34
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=Mcas
W=700
L=0.5
nf=70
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -150 0 0 {name=Ctrim1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -30 0 0 {name=Ctrim2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=Rbleed
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l19 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l20 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 -150 0 0 {name=CW1 lvs_ignore=open m=1 value=130f footprint=1206 device="wire load"}
C {devices/capa.sym} 700 -150 0 0 {name=CW2 lvs_ignore=open m=1 value=110f footprint=1206 device="wire load"}
C {devices/capa.sym} 800 -150 0 0 {name=CW3 lvs_ignore=open m=1 value=50f footprint=1206 device="wire load"}
T {drain bus and fingers} 570 -100 0 0 0.2 0.2 {}
T {mid, less its 74 fF to drain} 680 -100 0 0 0.2 0.2 {}
T {main gate bus, 65 fF with the driver trunk} 780 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 -180 0 1 {name=l9 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 250 -120 0 1 {name=l10 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 250 -60 0 1 {name=l11 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 250 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l13 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -180 0 1 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=gate}
C {devices/ipin.sym} -200 -330 0 0 {name=p7 lab=gate_small}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=cg}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=drain}
C {devices/iopin.sym} -200 -210 0 0 {name=p4 lab=vss}
C {devices/opin.sym} -200 -180 0 0 {name=p5 lab=mid}
C {devices/opin.sym} -200 -150 0 0 {name=p6 lab=trim}
T {mid and trim are ports so that benches can probe them on the extracted core} -200 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Msw_small
W=50
L=0.15
nf=10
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l101 lab=mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l102 lab=gate_small}
C {devices/lab_pin.sym} 20 230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l104 lab=vss}
T {small segment, alone at the low level. Its saturation current, not its resistance,
sets the low level: 10 fingers give 6.1 dBm at tt and 3.4 dBm at ss_hot on the
extracted core, 4 dB under the high level at 1.9 V. 5 um fingers as the main
segment's, clear of the 1.5 to 3.5 um that abort ngspice} 60 240 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 -150 0 0 {name=CW4 lvs_ignore=open
m=1
value=25f}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l105 lab=gate_small}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l106 lab=vss}
T {small gate, 29 fF with its trunk} 880 -100 0 0 0.2 0.2 {}
