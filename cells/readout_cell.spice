* readout cell: ctia integrator and charge-transfer cds

.subckt readout_cell vdd vss det vref vl ibias phi_r phi_1 phi_2 phi_3 phi_4 out
xbias ibias vbs vdd vss readout_bias

* integrator
xa1 vref det vin ibias vbs vdd vss opamp
xsr det vin phi_r vdd vss tgate
* cint of two units in the c1/c2 array, each drawn 9 percent smaller in area
* Drawn, each unit gains about 28 fF of plate fringe, and Cp2 and the window take
* about 3 percent more, so full-scale units would put the typical output near 0.45 V.
xcint0 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9
xcint1 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9

* reset sample
xs4 vin vh phi_4 vdd vss tgate
* c2 of three units, equal to c1 so the cds subtracts like for like
xc2a vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2b vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2c vh vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xa4 vh a4o a4o ibias vbs vdd vss opamp

* signal buffer
xa2 vin a2o a2o ibias vbs vdd vss opamp

* charge transfer
xs1 a2o v1 phi_1 vdd vss tgate
xs2 a4o v2 phi_2 vdd vss tgate
xs3 v1 vl phi_3 vdd vss tgate
* c1 of three units, v2 on the top plate, which keeps cp2 small
xc1a v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1b v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1c v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

* column driver
xa3 v2 out out ibias vbs vdd vss opamp_bus

.ends readout_cell
