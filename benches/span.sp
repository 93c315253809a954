span: dc transfer of a2, a4 and a3 in place from 0.53 V to 1.2 V
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include span_phases.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref xcell.xpixel.vin xcell.xpixel.a2o xcell.xpixel.vh xcell.xpixel.a4o xcell.xpixel.v2 out

dc vvref 0.53 1.2 0.01
wrdata span.dat v(vref) v(xcell.xpixel.vin) v(xcell.xpixel.a2o) v(xcell.xpixel.vh) v(xcell.xpixel.a4o) v(xcell.xpixel.v2) v(out)
.endc
.end
