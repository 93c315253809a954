frame: dark, dark, full-scale and dark frames at tint 100 us
.param tint=100u tframe=120u tread=120u
.include ../cells/readout_bias.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* detector, 5 nA in the third frame only
idet 0 det pwl(0 0 240u 0 240.01u 5n 360u 5n 360.01u 0)

.control
set num_threads=1
save out vl phi_2 phi_3 phi_4 vdd i(vdd) xcell.vin xcell.v2
tran 50n 486u 0 50n
set wr_singlescale
set wr_vecnames
wrdata frame.dat v(out) v(vl) v(phi_2) v(phi_3) v(phi_4) v(vdd) i(vdd) v(xcell.vin) v(xcell.v2)
.endc
.end
