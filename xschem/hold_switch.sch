v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Hold switch} -420 -640 0 0 0.4 0.4 {}
T {clock inverter} -20 -600 0 0 0.25 0.25 {}
T {transmission gate} 280 -600 0 0 0.25 0.25 {}
T {half-size dummies} 580 -600 0 0 0.25 0.25 {}
T {hold capacitor, 6 x 1.7 pF} 880 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=trg}
C {devices/ipin.sym} -400 -410 0 0 {name=p4 lab=vbg}
C {devices/opin.sym} -360 -380 0 0 {name=p5 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MIP
L=0.5
W=1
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
T {L=0.5 cuts idle leakage, edge of a few ns is enough} 40 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=trg}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=trgb}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MIN
L=0.5
W=0.42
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
T {minimum width, L=0.5 for low leakage while trg is low} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 lab=trgb}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=trg}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP
L=0.15
W=2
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
T {passes 1.2 V, about 6.6 kOhm at ss 0 C 1.7 V, so Ron CH is 0.08 us} 340 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 lab=trgb}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l11 lab=vbg}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MN
L=4
W=0.42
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
T {L=4 minimum width: off-current about 0.7 pA at ff 70 C with vbg at 0 V} 340 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=vbg}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 lab=trg}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 lab=vref}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MPD
L=0.15
W=1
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
T {half the width of MP} 640 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l17 lab=vref}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l18 lab=trg}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l19 lab=vref}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MND
L=2
W=0.42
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
T {half the gate area of MN at minimum width} 640 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l21 lab=vref}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=trgb}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 lab=vref}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -450 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l25 lab=vref}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -450 0 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -480 0 1 {name=l27 lab=vref}
C {devices/lab_pin.sym} 950 -420 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -450 0 0 {name=C3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -480 0 1 {name=l29 lab=vref}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -450 0 0 {name=C4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -480 0 1 {name=l31 lab=vref}
C {devices/lab_pin.sym} 1050 -420 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -450 0 0 {name=C5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -480 0 1 {name=l33 lab=vref}
C {devices/lab_pin.sym} 1100 -420 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -450 0 0 {name=C6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -480 0 1 {name=l35 lab=vref}
C {devices/lab_pin.sym} 1150 -420 0 1 {name=l36 lab=VSS}
T {29 x 29 um each, 10.2 pF with the 2 pF load gives CH of 12 pF} 880 -380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 -450 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1250 -480 0 1 {name=l37 lab=vref}
C {devices/lab_pin.sym} 1250 -420 0 1 {name=l38 lab=VSS}
T {estimated wire load of the hold node} 1230 -380 0 0 0.2 0.2 {}
