supply: steps of vss, vdd, vref and detcom inside the integration of dark frames at tint 100 us
.param tint=100u tframe=129u tread=129u
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include phases.spice

xcell vdd vss det vref vl ibias phi_r phi_1 phi_2 phi_3 phi_4 out readout_cell

* step timing
* Each step comes 60 us into the integration of an odd frame and holds through the
* next frame, whose output is the reference at the same levels. It is undone 9 us
* into the frame after that, once the reference is read and before phi_r falls.
.param step_at = 60u
.param undo_at = 9u
.param edge = 100n
.param vss_step = 20m
.param vref_step = 20m
.param detcom_step = 20m
* the vdd step points into the supply range, so ff_hot is not taken above 1.98 V
.param vdd_step = {vdd > 1.9 ? -50m : 50m}
.param vss_on = {tframe + step_at}
.param vss_off = {3 * tframe + undo_at}
.param vdd_on = {3 * tframe + step_at}
.param vdd_off = {5 * tframe + undo_at}
.param vref_on = {5 * tframe + step_at}
.param vref_off = {7 * tframe + undo_at}
.param detcom_on = {7 * tframe + step_at}

* supplies against the bench ground
vvdd vdd_drive 0 pwl(0 {vdd} {vdd_on} {vdd} {vdd_on + edge} {vdd + vdd_step}
+ {vdd_off} {vdd + vdd_step} {vdd_off + edge} {vdd})
rvdd vdd_drive vdd 1
vvss vss_drive 0 pwl(0 0 {vss_on} 0 {vss_on + edge} {vss_step} {vss_off} {vss_step} {vss_off + edge} 0)
rvss vss_drive vss 1
ibias vdd ibias 100n

* references
vvref vref_drive 0 pwl(0 1.15 {vref_on} 1.15 {vref_on + edge} {1.15 + vref_step}
+ {vref_off} {1.15 + vref_step} {vref_off + edge} 1.15)
rvref vref_drive vref 1k
vvl vl_drive 0 0.55
rvl vl_drive vl 1k

* detector common, on vref's waveform plus a step of its own
vdetcom detcom_drive 0 pwl(0 1.15 {vref_on} 1.15 {vref_on + edge} {1.15 + vref_step}
+ {vref_off} {1.15 + vref_step} {vref_off + edge} 1.15
+ {detcom_on} 1.15 {detcom_on + edge} {1.15 + detcom_step})
rdetcom detcom_drive detcom 1k
cdet det detcom 0.5p

* column bus
cbus out 0 1p

.control
set num_threads=1
save out vdd vss vref detcom phi_2 phi_3 phi_4 xcell.xpixel.vin xcell.xpixel.vh xcell.xpixel.v2
tran 50n 1166u 0 50n
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(out) v(vdd) v(vss) v(vref) v(detcom) v(phi_2) v(phi_3) v(phi_4) v(xcell.xpixel.vin) v(xcell.xpixel.vh) v(xcell.xpixel.v2)
.endc
.end
