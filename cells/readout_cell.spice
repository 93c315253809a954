* readout cell: ctia integrator and charge-transfer cds

* bias
* The ibias pin is the tail gate vb. Noise there is common mode to every input pair,
* so it is left unfiltered. The sink gate vbs is copied from it and filtered, because
* each sink unit copies the whole noise current of the chain.
.subckt readout_bias ibias vbs vdd vss
* tail unit as the input diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcopy mirror ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* lvt so the diode fits 1.62 V at -40 C, long for matching
xpdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpcopy sink mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* sink unit as the diode
xsdiode sink sink vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* filter, about 1 megohm in four straight segments
* A resistor rather than an nfet in triode, whose floating chain failed the
* operating point at ss, -40 C.
xfilter0 sink filter0 vss sky130_fd_pr__res_high_po W=0.35 L=250
xfilter1 filter0 filter1 vss sky130_fd_pr__res_high_po W=0.35 L=250
xfilter2 filter1 filter2 vss sky130_fd_pr__res_high_po W=0.35 L=250
xfilter3 filter2 vbs vss sky130_fd_pr__res_high_po W=0.35 L=250
* 2 pF on vbs, one 0.5 pF unit on vb against phase coupling
xcvbs0 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbs1 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbs2 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbs3 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvb ibias vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
.ends readout_bias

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
