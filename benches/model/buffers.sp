model buffers: a2, a4 and a3 in place over 0.55 V to 1.15 V, then the capacitance on v2
.include ../../cells/readout_cell.spice
.include ../fixture.spice

* Sr and S4 stay closed, so vref reaches every buffer input. The sweep closes S1 and
* S2, and the ac run holds v1 at vl through S3 with both plate switches open.
.param plates=1
vphi_r phi_r 0 {vdd}
vphi_4 phi_4 0 {vdd}
vphi_1 phi_1 0 {vdd * plates}
vphi_2 phi_2 0 {vdd * plates}
vphi_3 phi_3 0 {vdd * (1 - plates)}
idet 0 det 0

* ac current into v2, with its dc level through 10 gohm
iv2 0 xcell.xpixel.v2 dc 0 ac 1
vv2_level v2_level 0 0.8
rv2_level v2_level xcell.xpixel.v2 10g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref xcell.xpixel.vin xcell.xpixel.a2o xcell.xpixel.vh xcell.xpixel.a4o xcell.xpixel.v2 out
dc vvref 0.55 1.15 0.05
wrdata buffers.dat v(vref) v(xcell.xpixel.vin) v(xcell.xpixel.a2o) v(xcell.xpixel.vh) v(xcell.xpixel.a4o) v(xcell.xpixel.v2) v(out)

alterparam plates=0
reset
ac lin 3 1k 3k
wrdata plate.dat v(xcell.xpixel.v2)
.endc
.end
