transfer: 11 frames from 0 to 5 nA in 0.5 nA steps at tint 100 us
.param tint=100u tframe=124u tread=124u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* detector staircase, one step at each frame start
idet 0 det pwl(0 0 124u 0n 124.01u 0.5n 248u 0.5n 248.01u 1n 372u 1n 372.01u 1.5n 496u 1.5n 496.01u 2n 620u 2n 620.01u 2.5n 744u 2.5n 744.01u 3n 868u 3n 868.01u 3.5n 992u 3.5n 992.01u 4n 1116u 4n 1116.01u 4.5n 1240u 4.5n 1240.01u 5n)

.control
set num_threads=1
save out vl phi_3 vdd xcell.xpixel.vin
tran 50n 1370u 0 50n
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(out) v(vl) v(phi_3) v(vdd) v(xcell.xpixel.vin)
.endc
.end
