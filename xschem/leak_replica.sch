v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Leakage replica} -420 -640 0 0 0.4 0.4 {}
T {off replica} -20 -600 0 0 0.25 0.25 {}
T {replica current copy} 280 -600 0 0 0.25 0.25 {}
T {output mirror, gain 10} 580 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -360 -440 0 0 {name=p3 lab=ileak}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MR
L=4
W=25.2
nf=60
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
T {60 fingers of the hold NMOS (W=0.42 L=4), gate and source low as in hold with vbg at 0 V. 60 rather than 50 keeps k above 500 with mismatch at ff 70 C} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=rep}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MPR
L=4
W=4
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
T {diode in weak inversion, W=4 for a mismatch near 2 mV} 40 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l6 lab=rep}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l7 lab=rep}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=MPC
L=4
W=4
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
T {same size as MPR for a 1:1 copy} 340 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l10 lab=rep}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l11 lab=copy}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MNC
L=4
W=2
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
T {diode, L=4 keeps DIBL small against MNO} 340 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=copy}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 lab=copy}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNO
L=4
W=20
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
T {10 x MNC, so ileak is 600 x the off-current of the hold NMOS} 640 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 lab=ileak}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 lab=copy}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 150 -300 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 150 -330 0 1 {name=l21 lab=rep}
C {devices/lab_pin.sym} 150 -270 0 1 {name=l22 lab=VSS}
T {estimated wire load} 130 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 -300 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l23 lab=copy}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l24 lab=VSS}
T {estimated wire load} 430 -240 0 0 0.2 0.2 {}
