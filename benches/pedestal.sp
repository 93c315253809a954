pedestal: one dark frame at tint 10 us, then one at tint 100 us
.param tint=10u tframe=45u tread=45u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

idet 0 det 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vl phi_3 vdd
tran 20n 44u 0 20n
wrdata pedestal.dat v(out) v(vl) v(phi_3) v(vdd)

* the same sample at the full integration time, where vh floats through the S1 and S2 steps
alterparam tint=100u
alterparam tframe=129u
alterparam tread=129u
reset
tran 50n 134u 0 50n
wrdata pedestal_100us.dat v(out) v(vl) v(phi_3) v(vdd)
.endc
.end
