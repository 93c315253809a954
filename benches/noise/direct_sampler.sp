direct estimate: a2 and a4 sampling onto c1 through s1 and s2, a2 through the series resistor
.include ../../cells/readout_bias.spice
.option sparse

vdd vdd 0 {vdd}
von phi_on 0 {vdd}

ibias vdd vbn 100n
xbias vbn vb_bus vbs vdd 0 readout_bias

vlevel level 0 dc 1.15 ac 1
* A4's cascode gates at vref, quiet in ac and noise
vquiet quiet 0 1.15
xa2 level a2o a2o vbn vbs vdd 0 opamp
xr1a a2o r1a 0 sky130_fd_pr__res_high_po W=0.35 L=250
xr1b r1a r1b 0 sky130_fd_pr__res_high_po W=0.35 L=250
xr1c r1b r1c 0 sky130_fd_pr__res_high_po W=0.35 L=250
xr1d r1c s1a 0 sky130_fd_pr__res_high_po W=0.35 L=250
xs1 s1a v1 phi_on vdd 0 tgate
xa4 level a4o a4o vbn vbs vdd 0 quiet opamp_cascode
xs2 a4o v2 phi_on vdd 0 tgate
xc1a v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1b v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1c v2 v1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(v1) v(v2) @c.xc1a.c1[capacitance] @c.xc1b.c1[capacitance] @c.xc1c.c1[capacitance] > direct_sampler_op.txt
noise v(v2,v1) vlevel dec 20 1 100meg 1
setplot noise1
wrdata direct_sampler_noise.txt all
.endc
.end
