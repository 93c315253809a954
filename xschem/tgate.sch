v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -230 320 -200 {lab=vss}
N 320 -470 320 -440 {lab=vdd}
N 270 -470 290 -470 {lab=a}
N 270 -470 270 -340 {lab=a}
N 270 -340 270 -200 {lab=a}
N 270 -200 290 -200 {lab=a}
N 210 -340 270 -340 {lab=a}
N 350 -200 370 -200 {lab=b}
N 370 -340 370 -200 {lab=b}
N 370 -470 370 -340 {lab=b}
N 350 -470 370 -470 {lab=b}
N 370 -340 430 -340 {lab=b}
N 320 -550 320 -510 {lab=phib}
N 280 -550 320 -550 {lab=phib}
N 320 -160 320 -120 {lab=phi}
N 280 -120 320 -120 {lab=phi}
N 640 -260 680 -260 {lab=phi}
N 680 -320 680 -260 {lab=phi}
N 680 -260 680 -200 {lab=phi}
N 720 -290 720 -260 {lab=phib}
N 720 -260 720 -230 {lab=phib}
N 720 -260 760 -260 {lab=phib}
N 720 -400 720 -360 {lab=vdd}
N 720 -360 720 -350 {lab=vdd}
N 720 -360 800 -360 {lab=vdd}
N 800 -360 800 -320 {lab=vdd}
N 720 -320 800 -320 {lab=vdd}
N 720 -170 720 -160 {lab=vss}
N 720 -160 720 -140 {lab=vss}
N 720 -160 800 -160 {lab=vss}
N 800 -200 800 -160 {lab=vss}
N 720 -200 800 -200 {lab=vss}
C {devices/iopin.sym} 210 -340 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 430 -340 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 100 -700 0 0 {name=p3 lab=phi}
C {devices/iopin.sym} 100 -660 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -620 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -180 1 1 {name=M1
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -490 3 1 {name=M2
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=M3
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M4
W=0.55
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
C {devices/lab_pin.sym} 320 -230 3 1 {name=p6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -440 3 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=p8 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 280 -550 0 0 {name=p9 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 640 -260 0 0 {name=p10 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 760 -260 0 1 {name=p11 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 720 -400 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -140 0 0 {name=p13 sig_type=std_logic lab=vss}
T {m1: minimum length, and a width that balances the nmos and pmos injection
at the two ends of the 0.55 to 1.15 V range} 120 -40 0 0 0.25 0.25 {}
T {m2: minimum lvt length, twice minimum width so the on-resistance
at ss_cold stays under 40 kohm near 0.85 V where both devices are weak} 120 -640 0 0 0.25 0.25 {}
T {m3 m4: standard inverter at L = 0.18, where the models are clean at every corner} 560 -460 0 0 0.25 0.25 {}
