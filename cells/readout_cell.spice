* readout cell: ctia integrator and charge-transfer cds

* bias mirror
* ibias sinks into a unit diode, so vbn gives 1x op-amp currents. A copy of it is
* mirrored into a diode of one third the unit width, which gives vbn_bus 3x currents.
.subckt readout_bias vbn vbn_bus vdd vss
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcopy mirror vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpcopy vbn_bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbus vbn_bus vbn_bus vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends readout_bias

.subckt readout_cell vdd vss det vref vl ibias phi_r phi_1 phi_2 phi_3 phi_4 out
* the ibias pin is the 1x bias net vbn
xbias ibias vbn_bus vdd vss readout_bias

* integrator
xa1 vref det vin ibias vdd vss opamp
xsr det vin phi_r vdd vss tgate
* cint, two 0.5 pF units, top plate on det
xcint0 det vin sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcint1 det vin sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* reset sample
xs4 vin vh phi_4 vdd vss tgate
xc2a vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2b vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2c vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xa4 vh a4o a4o ibias vdd vss opamp

* signal buffer
xa2 vin a2o a2o ibias vdd vss opamp

* charge transfer, v2 on the top plate of c1
xs1 a2o v1 phi_1 vdd vss tgate
xs2 a4o v2 phi_2 vdd vss tgate
xs3 v1 vl phi_3 vdd vss tgate
xc1a v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1b v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1c v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* column driver at 3x bias
xa3 v2 out out vbn_bus vdd vss opamp

* estimated wire loads
* v2 is kept short on the top plate of c1, and its shield is driven from out
cw_det det vss 20f
cw_vin vin vss 25f
cw_vh vh vss 10f
cw_a2o a2o vss 10f
cw_a4o a4o vss 10f
cw_v1 v1 vss 15f
cw_v2 v2 out 5f
cw_v2g v2 vss 2f
cw_out out vss 15f
cw_vbn ibias vss 30f
cw_vbn_bus vbn_bus vss 10f
.ends readout_cell
