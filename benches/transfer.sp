transfer: 11 frames from 0 to 5 nA in 0.5 nA steps at tint 100 us
.param tint=100u tframe=120u tread=120u
.include ../cells/readout_bias.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* detector staircase, one step at each frame start
idet 0 det pwl(0 0 120u 0n 120.01u 0.5n 240u 0.5n 240.01u 1n 360u 1n 360.01u 1.5n 480u 1.5n 480.01u 2n 600u 2n 600.01u 2.5n 720u 2.5n 720.01u 3n 840u 3n 840.01u 3.5n 960u 3.5n 960.01u 4n 1080u 4n 1080.01u 4.5n 1200u 4.5n 1200.01u 5n)

.control
set num_threads=1
save out vl phi_3 vdd xcell.vin
tran 50n 1326u 0 50n
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(out) v(vl) v(phi_3) v(vdd) v(xcell.vin)
.endc
.end
