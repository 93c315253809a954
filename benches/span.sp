span: dc transfer of a2, a4 and a3 in place from 0.53 V to 1.2 V
.include ../cells/readout_bias.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include span_phases.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref xcell.vin xcell.a2o xcell.vh xcell.a4o xcell.v2 out

dc vvref 0.53 1.2 0.01
wrdata span.dat v(vref) v(xcell.vin) v(xcell.a2o) v(xcell.vh) v(xcell.a4o) v(xcell.v2) v(out)
.endc
.end
