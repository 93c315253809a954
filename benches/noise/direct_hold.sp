direct estimate: s3 on, c1 holding v2, a3 through the row switch on the column bus
.include ../../cells/readout_bias.spice
.include a3_pixel.spice
.option sparse

vdd vdd 0 {vdd}
von phi_on 0 {vdd}
voff phi_off 0 0

ibias vdd vbn 100n
xbias vbn vb_bus vbs vdd 0 readout_bias

vl vl 0 dc 0.55 ac 1
xs3 vl v1 phi_on vdd 0 tgate
xc1a v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1b v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1c v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
* holds v2 at the dark level, open and silent in ac and noise
rhold v2 vl 1meg ac=1e15 noisy=0
xa3 v2 a3o vb_bus vbs phi_on phi_off vdd 0 a3_pixel
xrow a3o col phi_on vdd 0 tgate
cbus col 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(v2) v(col) > direct_hold_op.txt
noise v(col) vl dec 20 1 100meg 1
setplot noise1
wrdata direct_hold_noise.txt all
.endc
.end
