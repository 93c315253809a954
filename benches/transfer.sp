transfer: 11 frames from 0 to 5 nA in 0.5 nA steps at tint 100 us
.param tint=100u tframe=129u tread=129u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* detector staircase, one step at each frame start
idet 0 det pwl(0 0 129u 0n 129.01u 0.5n 258u 0.5n 258.01u 1n 387u 1n 387.01u 1.5n 516u 1.5n 516.01u 2n 645u 2n 645.01u 2.5n 774u 2.5n 774.01u 3n 903u 3n 903.01u 3.5n 1032u 3.5n 1032.01u 4n 1161u 4n 1161.01u 4.5n 1290u 4.5n 1290.01u 5n)

.control
set num_threads=1
save out vl phi_3 vdd xcell.xpixel.vin
tran 50n 1426u 0 50n
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(out) v(vl) v(phi_3) v(vdd) v(xcell.xpixel.vin)
.endc
.end
