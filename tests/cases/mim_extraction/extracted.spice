* cell, extracted by Magic
.subckt cell det vin v1 v2 vss
X0 det vin sky130_fd_pr__cap_mim_m3_1 l=14.9 w=14.9
X1 v2 v1 sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 vin det 6e-14
Cw1 v1 v2 72.5f
Cw2 det vss 1.2e-16
.ends cell
