v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 380 -250 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -300 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1560 -250 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 40 -80 0 0 {name=p4 lab=vb}
C {devices/ipin.sym} 40 160 0 0 {name=p7 lab=vbs}
C {devices/iopin.sym} 40 -480 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -20 0 1 {name=p6 lab=vss}
C {devices/iopin.sym} 40 260 0 1 {name=p8 lab=tail}
C {devices/iopin.sym} 40 300 0 1 {name=p9 lab=tail_drain}
C {devices/iopin.sym} 40 340 0 1 {name=p10 lab=sink_drain}
N 40 -480 120 -480 {lab=vdd}
N 120 -480 280 -480 {lab=vdd}
N 280 -480 1140 -480 {lab=vdd}
N 40 -20 200 -20 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -400 0 1 {name=M3
W=6
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -400 0 0 {name=M4
W=6
L=4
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
N 120 -430 120 -480 {lab=vdd}
N 280 -430 280 -480 {lab=vdd}
N 160 -400 200 -400 {lab=mirror}
N 200 -400 240 -400 {lab=mirror}
N 200 -400 200 -340 {lab=mirror}
N 120 -340 200 -340 {lab=mirror}
N 120 -370 120 -340 {lab=mirror}
N 120 -340 120 -280 {lab=mirror}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -340 0 1 {name=l2 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -250 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 1 {name=M1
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
N 40 -300 60 -300 {lab=inn}
N 60 -300 60 -250 {lab=inn}
N 60 -250 80 -250 {lab=inn}
N 320 -250 380 -250 {lab=inp}
N 280 -370 280 -320 {lab=stage1}
N 280 -320 280 -280 {lab=stage1}
N 120 -220 120 -180 {lab=tail}
N 120 -180 200 -180 {lab=tail}
N 200 -180 280 -180 {lab=tail}
N 280 -180 280 -220 {lab=tail}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l6 sig_type=std_logic lab=stage1}
N 40 -80 160 -80 {lab=vb}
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
C {devices/lab_pin.sym} 200 -80 0 1 {name=l7 sig_type=std_logic lab=vss}
N 200 -140 200 -110 {lab=tail}
N 200 -50 200 -20 {lab=vss}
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
C {devices/lab_pin.sym} 280 -80 0 0 {name=l8 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l9 sig_type=std_logic lab=vss}
N 320 -140 320 -110 {lab=tail}
N 320 -50 320 -20 {lab=vss}
N 200 -140 320 -140 {lab=tail}
N 200 -20 320 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=M20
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
C {devices/lab_pin.sym} 400 -80 0 0 {name=l10 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l11 sig_type=std_logic lab=vss}
N 440 -140 440 -110 {lab=tail}
N 440 -50 440 -20 {lab=vss}
N 320 -140 440 -140 {lab=tail}
N 320 -20 440 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -80 0 0 {name=M21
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
C {devices/lab_pin.sym} 520 -80 0 0 {name=l12 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 560 -80 0 1 {name=l13 sig_type=std_logic lab=vss}
N 560 -140 560 -110 {lab=tail}
N 560 -50 560 -20 {lab=vss}
N 440 -140 560 -140 {lab=tail}
N 440 -20 560 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 0 {name=M22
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
C {devices/lab_pin.sym} 640 -80 0 0 {name=l14 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l15 sig_type=std_logic lab=vss}
N 680 -140 680 -110 {lab=tail}
N 680 -50 680 -20 {lab=vss}
N 560 -140 680 -140 {lab=tail}
N 560 -20 680 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -80 0 0 {name=M23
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
C {devices/lab_pin.sym} 760 -80 0 0 {name=l16 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l17 sig_type=std_logic lab=vss}
N 800 -140 800 -110 {lab=tail}
N 800 -50 800 -20 {lab=vss}
N 680 -140 800 -140 {lab=tail}
N 680 -20 800 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=M24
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
C {devices/lab_pin.sym} 880 -80 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l19 sig_type=std_logic lab=vss}
N 920 -140 920 -110 {lab=tail}
N 920 -50 920 -20 {lab=vss}
N 800 -140 920 -140 {lab=tail}
N 800 -20 920 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -80 0 0 {name=M25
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
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l20 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1040 -80 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1040 -140 1040 -110 {lab=tail}
N 1040 -50 1040 -20 {lab=vss}
N 920 -140 1040 -140 {lab=tail}
N 920 -20 1040 -20 {lab=vss}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l22 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l56 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -400 0 0 {name=M7
W=16
L=1.5
nf=4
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
N 280 -320 1140 -320 {lab=stage1}
N 1140 -320 1140 -400 {lab=stage1}
N 1140 -400 1220 -400 {lab=stage1}
N 1140 -480 1260 -480 {lab=vdd}
N 1260 -430 1260 -480 {lab=vdd}
N 1260 -370 1260 -250 {lab=out}
N 1260 -250 1260 -150 {lab=out}
N 1260 -250 1560 -250 {lab=out}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1140 -270 0 0 {name=R1
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1140 -180 0 0 {name=C1 model=cap_mim_m3_2 W=36 L=36 MF=1 spiceprefix=X}
N 1140 -320 1140 -300 {lab=stage1}
N 1140 -240 1140 -210 {lab=zero}
N 1140 -150 1260 -150 {lab=out}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l25 sig_type=std_logic lab=zero}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -80 0 0 {name=M8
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
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l26 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1260 -140 1260 -110 {lab=out}
N 1260 -50 1260 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -80 0 0 {name=M9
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
C {devices/lab_pin.sym} 1340 -80 0 0 {name=l28 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1380 -80 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1380 -140 1380 -110 {lab=out}
N 1380 -50 1380 -20 {lab=vss}
N 1260 -140 1380 -140 {lab=out}
N 1260 -20 1380 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -80 0 0 {name=M10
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
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l30 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1500 -140 1500 -110 {lab=out}
N 1500 -50 1500 -20 {lab=vss}
N 1380 -140 1500 -140 {lab=out}
N 1380 -20 1500 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=M11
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
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l32 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1620 -140 1620 -110 {lab=out}
N 1620 -50 1620 -20 {lab=vss}
N 1500 -140 1620 -140 {lab=out}
N 1500 -20 1620 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -80 0 0 {name=M12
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
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l34 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1740 -80 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1740 -140 1740 -110 {lab=out}
N 1740 -50 1740 -20 {lab=vss}
N 1620 -140 1740 -140 {lab=out}
N 1620 -20 1740 -20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -80 0 0 {name=M13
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
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l36 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1860 -80 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1860 -140 1860 -110 {lab=out}
N 1860 -50 1860 -20 {lab=vss}
N 1740 -140 1860 -140 {lab=out}
N 1740 -20 1860 -20 {lab=vss}
C {devices/lab_pin.sym} 1860 -140 0 1 {name=l38 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 1860 -20 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 160 0 0 {name=M14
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
C {devices/lab_pin.sym} 1220 160 0 0 {name=l40 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1260 100 1260 130 {lab=out}
N 1260 190 1260 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 160 0 0 {name=M15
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
C {devices/lab_pin.sym} 1340 160 0 0 {name=l42 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1380 100 1380 130 {lab=out}
N 1380 190 1380 220 {lab=vss}
N 1260 100 1380 100 {lab=out}
N 1260 220 1380 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 160 0 0 {name=M16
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
C {devices/lab_pin.sym} 1460 160 0 0 {name=l44 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1500 100 1500 130 {lab=out}
N 1500 190 1500 220 {lab=vss}
N 1380 100 1500 100 {lab=out}
N 1380 220 1500 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M17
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
C {devices/lab_pin.sym} 1580 160 0 0 {name=l46 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1620 100 1620 130 {lab=out}
N 1620 190 1620 220 {lab=vss}
N 1500 100 1620 100 {lab=out}
N 1500 220 1620 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 160 0 0 {name=M18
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
C {devices/lab_pin.sym} 1700 160 0 0 {name=l48 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1740 160 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1740 100 1740 130 {lab=out}
N 1740 190 1740 220 {lab=vss}
N 1620 100 1740 100 {lab=out}
N 1620 220 1740 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 160 0 0 {name=M19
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
C {devices/lab_pin.sym} 1820 160 0 0 {name=l50 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1860 100 1860 130 {lab=out}
N 1860 190 1860 220 {lab=vss}
N 1740 100 1860 100 {lab=out}
N 1740 220 1860 220 {lab=vss}
C {devices/lab_pin.sym} 1860 100 0 1 {name=l52 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 1860 220 0 1 {name=l53 sig_type=std_logic lab=vss}
N 40 160 100 160 {lab=vbs}
C {devices/lab_pin.sym} 100 160 0 1 {name=l54 sig_type=std_logic lab=vbs}
N 1040 -20 1100 -20 {lab=vss}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l55 sig_type=std_logic lab=vss}
T {m3 m4: lvt so the diode vsg fits 1.62 V at -40 C
a longer mirror leaves the pair too little vds at 1.12 V (20 mV at ss_cold with W=3 L=8)} 20 -600 0 0 0.25 0.25 {}
T {m1 m2: 40 um2 each, weak inversion at 400 nA
(gm/id 23 at 85 C, 34 at -40 C)
a wider pair adds gate-drain overlap to cp2 on v2} -460 -320 0 0 0.25 0.25 {}
T {m5 m6 m20 to m25: eight tail units (nfet_01v8 W=3 L=4), 800 nA
repeated instances, so each unit keeps its own mismatch draw
tail over c1 slews about 0.3 V/us for the 0.6 V dark step} 160 20 0 0 0.25 0.25 {}
T {m7: gm/id 13 to 18 at 1.2 uA
its vsg stays near the load diode, so systematic offset is about 1 mV
twice the width took 4 uV off the bus noise but added 0.5 mV of offset} 1300 -480 0 0 0.25 0.25 {}
T {m8 to m19: twelve sink units on their own gate, 1.2 uA
the falling slew needs (bus + c1) times 0.3 V/us, about 1.1 uA} 1240 270 0 0 0.25 0.25 {}
T {r1: about 55 kohm, near 1/gm of m7 (42 to 56 kohm over the corners)
gm1 (r1 - 1/gm7) stays between -0.04 and 0.24, so the loop gain has no shelf near 0 dB} 440 -300 0 0 0.25 0.25 {}
T {c1: 2.6 pF, unity gain at 0.46 to 0.86 MHz
m7, the sinks and r1 each leave about kT/C of the bus on out,
so a larger c1 lowers only the pair and mirror share of the noise} 440 -220 0 0 0.25 0.25 {}
T {tail_drain and sink_drain come out as ports so that the pixel can turn A3 off
with switches in its drains, which leaves the charge on vb and vbs unchanged} 40 400 0 0 0.25 0.25 {}
