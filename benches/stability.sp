stability: loop gain of each op-amp in each switch state
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice

* phases held at dc, one switch state at a time
.param pr=0 p1=0 p2=0 p3=0 p4=0
vphi_r phi_r 0 {vdd*pr}
vphi_1 phi_1 0 {vdd*p1}
vphi_2 phi_2 0 {vdd*p2}
vphi_3 phi_3 0 {vdd*p3}
vphi_4 phi_4 0 {vdd*p4}

idet 0 det 0

* dc paths for nodes that float in some states; their corners lie far below
* the unity-gain frequencies, so the loops are not changed
rint det xcell.xpixel.vin 10g
vvh_level vh_level 0 1.15
rvh_level vh_level xcell.xpixel.vh 1g
.param v2_level=0.55
vv2_level v2_level 0 {v2_level}
rv2_level v2_level xcell.xpixel.v2 1g

* test signals into the floating plates
.param ac_vh=0 ac_v2=0
ivh 0 xcell.xpixel.vh dc 0 ac {ac_vh}
iv2 0 xcell.xpixel.v2 dc 0 ac {ac_v2}

* opposed drive of the a2 and a4 inputs, connected only when force=1
.param force=0 ac_force=0
.param force_ohm={1 + (1 - force) * 1e12}
vforce_in force_in 0 dc 1.15 ac {ac_force}
rforce_in force_in xcell.xpixel.vin {force_ohm}
vforce_h force_h 0 dc 1.15 ac {ac_force} 180
rforce_h force_h xcell.xpixel.vh {force_ohm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a1 in reset, driving c2 through s4
alterparam pr=1
alterparam p3=1
alterparam p4=1
alterparam ac_vref=1
reset
ac dec 20 1 1g
wrdata stability_a1_reset.dat v(vref) v(det)

* a1 integrating with s4 still closed
alterparam pr=0
reset
ac dec 20 1 1g
wrdata stability_a1_integrate_c2.dat v(vref) v(det)

* a1 integrating at the end of tint
alterparam p1=1
alterparam p2=1
alterparam p3=0
alterparam p4=0
reset
ac dec 20 1 1g
wrdata stability_a1_integrate.dat v(vref) v(det)

* a2 into c1, a4 holding the far plate
alterparam pr=1
reset
ac dec 20 1 1g
wrdata stability_a2_c1.dat v(xcell.xpixel.vin) v(xcell.xpixel.a2o)

* a4 into c1 from c2, a2 holding the near plate
alterparam ac_vref=0
alterparam ac_vh=1
reset
ac dec 20 1 1g
wrdata stability_a4_c1.dat v(xcell.xpixel.vh) v(xcell.xpixel.a4o)

* a2 and a4 driven in opposition, so each sees both plates of c1 move
alterparam ac_vh=0
alterparam ac_force=1
alterparam force=1
reset
ac dec 20 1 1g
wrdata stability_a2_opposed.dat v(xcell.xpixel.vin) v(xcell.xpixel.a2o)
wrdata stability_a4_opposed.dat v(xcell.xpixel.vh) v(xcell.xpixel.a4o)

* a3 holding the low end of the span
alterparam p1=0
alterparam p2=0
alterparam p3=1
alterparam p4=1
alterparam ac_v2=1
alterparam ac_force=0
alterparam force=0
reset
ac dec 20 1 1g
wrdata stability_a3_low.dat v(xcell.xpixel.v2) v(xcell.xpixel.a3o)

* a3 holding the high end of the span
alterparam v2_level=1.12
reset
ac dec 20 1 1g
wrdata stability_a3_high.dat v(xcell.xpixel.v2) v(xcell.xpixel.a3o)

* a3 tracking a4 through s2
alterparam p1=1
alterparam p2=1
alterparam p3=0
alterparam p4=0
alterparam ac_vh=1
alterparam ac_v2=0
alterparam v2_level=0.55
reset
ac dec 20 1 1g
wrdata stability_a3_track.dat v(xcell.xpixel.v2) v(xcell.xpixel.a3o)
.endc
.end
