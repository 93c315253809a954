settle: a dark frame and a frame near full scale at tint 10 us
.param tint=10u tframe=45u tread=45u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* 45 nA for 10 us gives 0.45 V, near full scale
idet 0 det pwl(0 0 45u 0 45.01u 45n)

.control
set num_threads=1
save out phi_3 vdd xcell.xpixel.v1 xcell.xpixel.v2
tran 20n 90u 0 20n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(phi_3) v(vdd) v(xcell.xpixel.v1) v(xcell.xpixel.v2)
.endc
.end
