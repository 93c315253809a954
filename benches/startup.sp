startup: dark frames from power-up, every node at 0 V and vdd ramped over 10 us
.param tint=100u tframe=129u tread=129u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include phases.spice

xcell vdd 0 det vref vl ibias phi_r phi_1 phi_2 phi_3 phi_4 out readout_cell

* supply ramp; references and bias present from the start
vdd vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias 100n
vvref vref_drive 0 1.15
rvref vref_drive vref 1k
vvl vl_drive 0 0.55
rvl vl_drive vl 1k

* dark detector, its shunt and the column bus
cdet det detcom 0.5p
vdetcom detcom 0 1.15
cbus out 0 1p

.control
set num_threads=1
save out vl phi_3 vdd xcell.xpixel.v2
tran 50n 659u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(vl) v(phi_3) v(vdd) v(xcell.xpixel.v2)
.endc
.end
