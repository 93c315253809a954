hold: dark and full-scale values held 1 ms while the integrator keeps running
.param tint=100u tframe=129u tread=1161u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* dark in the first frame, full scale in the frames after it
idet 0 det pwl(0 0 129u 0 129.01u 5n)

.control
set num_threads=1
save out phi_3 vdd
tran 50n 2368u 0 50n
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(out) v(phi_3) v(vdd)
.endc
.end
