* two levels, the lower with its own port names and one inner net
.subckt bias out ground
xfilter out inner ground sky130_fd_pr__res_high_po W=0.35 L=250
xcout out ground sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcinner inner ground sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
.ends bias

.subckt cell det vin v1 v2 vss
xcint0 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9
xcint1 vin det sky130_fd_pr__cap_mim_m3_1
+ W=14.9 L=14.9
xc1a v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xbias vbs vss bias
.ends cell
