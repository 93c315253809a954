frame: dark, dark, full-scale, dark, 10 nA, dark, 50 nA and dark frames at tint 100 us
.param tint=100u tframe=129u tread=129u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* detector: full scale in the third frame, overloads of twice and ten times it later
idet 0 det pwl(0 0 258u 0 258.01u 5n 387u 5n 387.01u 0 516u 0 516.01u 10n 645u 10n 645.01u 0 774u 0 774.01u 50n 903u 50n 903.01u 0)

.control
set num_threads=1
save out vl phi_2 phi_3 phi_4 vdd i(vdd) xcell.xpixel.vin xcell.xpixel.v2
tran 50n 1040u 0 50n
set wr_singlescale
set wr_vecnames
wrdata frame.dat v(out) v(vl) v(phi_2) v(phi_3) v(phi_4) v(vdd) i(vdd) v(xcell.xpixel.vin) v(xcell.xpixel.v2)
.endc
.end
