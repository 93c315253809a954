wake: a sleeping column driver selected onto a column line left 0.6 V away by another row
.param tint=100u tframe=129u tread=129u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include phases.spice

xbias vb vb_bus vbs vdd 0 readout_bias
xpixel vdd 0 det vref vl vb vbs vb_bus phi_r phi_1 phi_2 phi_3 phi_4 sel col pixel

* the same pixel always selected, as in the lone cell, on a bias of its own
xreference vdd 0 det_reference vref vl ibias_reference phi_r phi_1 phi_2 phi_3 phi_4 out_reference readout_cell
ibias_reference vdd ibias_reference 100n
cdet_reference det_reference detcom 0.5p
cbus_reference out_reference 0 1p

* supplies and references
vdd vdd 0 {vdd}
ibias vdd vb 100n
vvref vref_drive 0 1.15
rvref vref_drive vref 1k
vvl vl_drive 0 0.55
rvl vl_drive vl 1k

* dark detector on its common
cdet det detcom 0.5p
vdetcom detcom 0 1.15

* row select 6 us after phi_3 rises and 4 us after phi_r, so their edges have passed
vsel sel_drive 0 pulse(0 {vdd} 133u 5n 5n 1 2)
rsel sel_drive sel 1k

* column line, driven by the previous row until 0.25 us before sel rises
* A line left floating from the start walked up by 0.14 V at 85 C, on the leakage
* of the open row switch that faces a sleeping output near vdd.
ccol col 0 1p
vprevious previous_drive 0 1.15
rprevious previous_drive previous 1k
xprevious previous col sel_previous vdd 0 tgate
vsel_previous sel_previous_drive 0 pwl(0 {vdd} 132.75u {vdd} 132.755u 0)
rsel_previous sel_previous_drive sel_previous 1k

.control
set num_threads=1
save col sel vdd phi_2 phi_3 vb vbs vb_bus xpixel.v2 xpixel.a3o out_reference xreference.xpixel.v2
tran 10n 149u 0 50n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(col) v(sel) v(vdd) v(phi_2) v(phi_3) v(vb) v(vbs) v(vb_bus) v(xpixel.v2) v(xpixel.a3o)
+ v(out_reference) v(xreference.xpixel.v2)
.endc
.end
