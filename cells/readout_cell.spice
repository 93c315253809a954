* readout cell: ctia integrator and charge-transfer cds

* bias mirror
* The bus diode is three units in series, so it carries 100 nA at a third of the
* unit's W/L. A single W=1 device gave about 4x through its narrow-width threshold shift.
.subckt readout_bias vbn vbn_bus vdd vss
* unit diode, same device as the op-amp tail and sink units
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* 100 nA copy for the bus branch
xcopy mirror vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* lvt so the diode fits 1.62 V at -40 C, long for matching
xpdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpcopy vbn_bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* three units in series for the 3x gate voltage
xbus0 vbn_bus vbn_bus stack0 vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbus1 stack0 vbn_bus stack1 vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbus2 stack1 vbn_bus vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* decoupling, two 0.5 pF units on each net
* The diodes' noise would otherwise reach the tail and sink currents above the loop bandwidth.
xcvbn0 vbn vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcbus0 vbn_bus vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcbus1 vbn_bus vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
.ends readout_bias

.subckt readout_cell vdd vss det vref vl ibias phi_r phi_1 phi_2 phi_3 phi_4 out
* the ibias pin is the 1x bias net vbn
xbias ibias vbn_bus vdd vss readout_bias

* integrator
xa1 vref det vin ibias vdd vss opamp
xsr det vin phi_r vdd vss tgate
* cint of two 0.5 pF units, the unit of the c1/c2 array, top plate on det
xcint0 det vin sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcint1 det vin sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* reset sample
xs4 vin vh phi_4 vdd vss tgate
* c2 of three units, equal to c1 so the cds subtracts like for like
xc2a vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2b vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2c vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xa4 vh a4o a4o ibias vdd vss opamp

* signal buffer
xa2 vin a2o a2o ibias vdd vss opamp

* charge transfer
xs1 a2o v1 phi_1 vdd vss tgate
xs2 a4o v2 phi_2 vdd vss tgate
xs3 v1 vl phi_3 vdd vss tgate
* c1 of three units, v2 on the top plate, which keeps cp2 small
xc1a v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1b v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1c v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* column driver at the bus bias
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
