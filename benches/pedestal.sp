pedestal: one dark frame at tint 10 us
.param tint=10u tframe=40u tread=40u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

idet 0 det 0

.control
set num_threads=1
save out vl phi_3 vdd
tran 20n 35u 0 20n
set wr_singlescale
set wr_vecnames
wrdata pedestal.dat v(out) v(vl) v(phi_3) v(vdd)
.endc
.end
