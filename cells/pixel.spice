* pixel: ctia integrator, charge-transfer cds and row select, biased from outside

.subckt pixel vdd vss det vref vl vb vbs vb_bus phi_r phi_1 phi_2 phi_3 phi_4 sel col

* integrator
xa1 vref det vin vb vbs vdd vss vref opamp_cascode
xsr det vin phi_r vdd vss tgate
* cint of two units in the c1/c2 array, each drawn 9 percent smaller in area
* Drawn, each unit gains about 28 fF of plate fringe, and Cp2 and the window take
* about 3 percent more, so full-scale units would put the typical output near 0.45 V.
xcint0 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9
xcint1 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9

* reset sample
xs4 vin vh phi_4 vdd vss tgate
* c2 of three units, equal to c1, with its bottom plate on vref
* On vss, every ground move between the two samples went through at 0 dB, because
* A1 holds vin to vref and not to ground.
xc2a vh vref sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2b vh vref sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2c vh vref sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xa4 vh a4o a4o vb vbs vdd vss vref opamp_cascode

* signal buffer
xa2 vin a2o a2o vb vbs vdd vss opamp

* charge transfer
* about 1 megohm before S1, so that C1 samples A1 and A2 through a 1.5 us pole
* and v1 rises slowly enough for A4 to hold v2
xr1a a2o r1a vss sky130_fd_pr__res_high_po W=0.35 L=250
xr1b r1a r1b vss sky130_fd_pr__res_high_po W=0.35 L=250
xr1c r1b r1c vss sky130_fd_pr__res_high_po W=0.35 L=250
xr1d r1c s1a vss sky130_fd_pr__res_high_po W=0.35 L=250
xs1 s1a v1 phi_1 vdd vss tgate
xs2 a4o v2 phi_2 vdd vss tgate
xs3 v1 vl phi_3 vdd vss tgate
* c1 of three units, v2 on the top plate, which keeps cp2 small
xc1a v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1b v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1c v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* column driver, on while sel or phi_2 is high
* Its tail and sink are switched in their drains, never at their gates, so the
* shared bias lines carry the same charge whether the driver sleeps or not.
xa3 v2 a3o a3o vb_bus vbs vdd vss a3tail a3tail_drain a3sink_drain opamp_bus
xa3tail_sel a3tail a3tail_drain sel vdd vss tgate
xa3tail_phi2 a3tail a3tail_drain phi_2 vdd vss tgate
xa3sink_sel a3o a3sink_drain sel vdd vss tgate
xa3sink_phi2 a3o a3sink_drain phi_2 vdd vss tgate

* row switch, after the feedback tap so a sleeping driver never sees the column
xrow a3o col sel vdd vss tgate

.ends pixel
