tint: a dark and a bright frame against I Tint / Cint
.param tint=100u tframe={tint + 29u} tread={tint + 29u}
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include phases.spice

* full-scale current in the second frame
idet 0 det pwl(0 0 {tframe} 0 {tframe + 10n} 5n)

.tran 20n {2 * tframe + 12u} 0 50n

.control
set num_threads=1
save out vl phi_2 phi_3 phi_4 vdd
run
set wr_singlescale
set wr_vecnames
wrdata tint.dat v(out) v(vl) v(phi_2) v(phi_3) v(phi_4) v(vdd)
.endc
.end
