model parameters: dark frames and a hold, then a ramp at full-scale slope
.param tint=20u tframe=80u tread=80u
.include ../../cells/readout_cell.spice
.include ../fixture.spice
.include ../phases.spice

* At Tint 20 us S2 and S1 close after S4 opens, in the same order as at 100 us. The
* 80 us frame leaves the held result 33 us without a phase edge. The first transfer
* only brings v2 from its operating point to a frame's level, the second is a dark
* frame after a dark frame, and 5 nA in the third gives the full-scale slope.
idet 0 det pwl(0 0 160u 0 160.01u 5n)

.control
set num_threads=1
save out vl vref vdd phi_r phi_2 phi_3 phi_4 xcell.xpixel.vin xcell.xpixel.vh xcell.xpixel.v1 xcell.xpixel.v2 @idet[current]
tran 50n 216u 0 50n
set wr_singlescale
set wr_vecnames
wrdata params.dat v(out) v(vl) v(vref) v(vdd) v(phi_r) v(phi_2) v(phi_3) v(phi_4) v(xcell.xpixel.vin) v(xcell.xpixel.vh) v(xcell.xpixel.v1) v(xcell.xpixel.v2) @idet[current]
.endc
.end
