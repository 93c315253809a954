v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 380 -250 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -300 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1000 -250 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 40 -80 0 0 {name=p4 lab=vb}
C {devices/ipin.sym} 520 20 0 0 {name=p7 lab=vbs}
C {devices/lab_pin.sym} 520 20 0 1 {name=l24 sig_type=std_logic lab=vbs}
C {devices/iopin.sym} 40 -480 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -20 0 1 {name=p6 lab=vss}
N 40 -480 120 -480 {lab=vdd}
N 120 -480 280 -480 {lab=vdd}
N 280 -480 580 -480 {lab=vdd}
N 40 -20 200 -20 {lab=vss}
N 200 -20 320 -20 {lab=vss}
N 320 -20 440 -20 {lab=vss}
N 440 -20 580 -20 {lab=vss}
N 580 -20 700 -20 {lab=vss}
N 700 -20 820 -20 {lab=vss}
N 820 -20 940 -20 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -400 0 1 {name=M3
W=16
L=2
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -400 0 0 {name=M4
W=16
L=2
nf=2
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
N 120 -430 120 -480 {lab=vdd}
N 280 -430 280 -480 {lab=vdd}
N 160 -400 200 -400 {lab=mirror}
N 200 -400 240 -400 {lab=mirror}
N 200 -400 200 -340 {lab=mirror}
N 120 -340 200 -340 {lab=mirror}
N 120 -370 120 -340 {lab=mirror}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -340 0 1 {name=l10 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=M2
W=20
L=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 1 {name=M1
W=20
L=2
nf=2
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
N 40 -300 60 -300 {lab=inn}
N 60 -300 60 -250 {lab=inn}
N 60 -250 80 -250 {lab=inn}
N 320 -250 380 -250 {lab=inp}
N 280 -370 280 -320 {lab=stage1}
N 120 -220 120 -180 {lab=tail}
N 120 -180 200 -180 {lab=tail}
N 200 -180 280 -180 {lab=tail}
N 280 -180 280 -220 {lab=tail}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l12 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l4 sig_type=std_logic lab=tail}
N 200 -180 200 -140 {lab=tail}
N 200 -140 200 -110 {lab=tail}
N 200 -140 320 -140 {lab=tail}
N 320 -140 320 -110 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 180 -80 0 0 {name=M5
W=3
L=4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M6
W=3
L=4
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
N 40 -80 160 -80 {lab=vb}
N 260 -80 280 -80 {lab=vb}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l5 sig_type=std_logic lab=vb}
N 200 -50 200 -20 {lab=vss}
N 320 -50 320 -20 {lab=vss}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=M12
W=3
L=4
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
N 320 -140 440 -140 {lab=tail}
N 440 -140 440 -110 {lab=tail}
N 380 -80 400 -80 {lab=vb}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l6 sig_type=std_logic lab=vb}
N 440 -50 440 -20 {lab=vss}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -400 0 0 {name=M7
W=32
L=1.5
nf=8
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
N 280 -320 460 -320 {lab=stage1}
N 460 -320 460 -400 {lab=stage1}
N 460 -400 540 -400 {lab=stage1}
N 580 -430 580 -480 {lab=vdd}
N 580 -370 580 -250 {lab=out}
N 580 -250 580 -150 {lab=out}
N 580 -150 580 -130 {lab=out}
N 580 -250 1000 -250 {lab=out}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=M8
W=0.5
L=20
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
N 580 -130 580 -110 {lab=out}
N 520 -80 540 -80 {lab=vbs}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l20 sig_type=std_logic lab=vbs}
N 580 -50 580 -20 {lab=vss}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -80 0 0 {name=M9
W=0.5
L=20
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
N 700 -130 700 -110 {lab=out}
N 580 -130 700 -130 {lab=out}
N 660 -80 640 -80 {lab=vbs}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l21 sig_type=std_logic lab=vbs}
N 700 -50 700 -20 {lab=vss}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=M10
W=0.5
L=20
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
N 820 -130 820 -110 {lab=out}
N 700 -130 820 -130 {lab=out}
N 780 -80 760 -80 {lab=vbs}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l22 sig_type=std_logic lab=vbs}
N 820 -50 820 -20 {lab=vss}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=M11
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 -80 0 0 {name=M13
W=0.5
L=20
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
N 1060 -130 1060 -110 {lab=out}
N 940 -130 1060 -130 {lab=out}
N 1020 -80 1000 -80 {lab=vbs}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l60 sig_type=std_logic lab=vbs}
N 1060 -50 1060 -20 {lab=vss}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -80 0 1 {name=l62 sig_type=std_logic lab=vss}
N 940 -130 940 -110 {lab=out}
N 820 -130 940 -130 {lab=out}
N 900 -80 880 -80 {lab=vbs}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l23 sig_type=std_logic lab=vbs}
N 940 -50 940 -20 {lab=vss}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 -270 0 0 {name=R1
W=0.35
L=140
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 -180 0 0 {name=C1 model=cap_mim_m3_2 W=38.5 L=38.5 MF=1 spiceprefix=X}
N 460 -320 460 -300 {lab=stage1}
N 460 -240 460 -210 {lab=zero}
N 460 -150 580 -150 {lab=out}
C {devices/lab_pin.sym} 440 -270 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l13 sig_type=std_logic lab=zero}
T {m3 m4: lvt so the diode vsg fits 1.62 V at -40 C
w/l of 8 (32 um2) at 150 nA, the current density of m7, so their vsg match
and the systematic offset stays under 0.2 mV at every corner} 20 -580 0 0 0.25 0.25 {}
T {m1 m2: standard threshold, 40 um2 each
long, so their vgs sits about 0.11 V above that of the lvt cascodes and the pair
keeps about 0.11 V of drain voltage at ss, -40 C} -300 -300 0 0 0.25 0.25 {}
T {m5 m6 m12: three unit devices (nfet_01v8 W=3 L=4), 300 nA at 1x
so gm1/cc keeps the integrating loop above 100 kHz with the 3 pF c1
repeated instances because a wider or multi-finger device
carries about 20 percent more than its share in the models} 40 20 0 0 0.25 0.25 {}
T {m7: w/l 8/3 that of the mirror at 8/3 its current, so its vsg matches the load diode
wide for gm/id near 17 at 85 C, since the sink noise at the output falls as gm7 rises
and the output pole then leaves 60 degrees of margin with the 3 pF c1} 640 -460 0 0 0.25 0.25 {}
T {m8 to m11, m13: five sink units on their own gate, 500 nA at 1x
strong inversion (gm/id near 10) for less noise current than the tail units
three units leave the buffers near 50 degrees at ff_hot} 560 20 0 0 0.25 0.25 {}
T {r1: about 140 kohm at tt, close to 1/gm of m7, so gm1 (rz - 1/gm7) stays
within 0.3 at every corner and the loop gain has no shelf} 640 -340 0 0 0.25 0.25 {}
T {c1: 3.0 pF narrows the noise band of the pair and sets the unity gain frequency
a larger cc would need more tail current for the 100 kHz integrating loop} 640 -220 0 0 0.25 0.25 {}
C {devices/ipin.sym} 1200 -420 0 0 {name=p8 lab=vcasc}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l40 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l41 sig_type=std_logic lab=pair_inp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=M14
W=40
L=1
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=M15
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l42 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l43 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l44 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l46 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l47 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l48 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=l50 sig_type=std_logic lab=vcasc}
T {m14 m15: cascodes with their gates on vref, for a1 and a4 only, whose inputs sit at vref
the pair drains then follow vref rather than vdd, so the pair's gate-to-drain capacitance
no longer couples vdd and vref steps onto det and vh} 1100 -560 0 0 0.25 0.25 {}
