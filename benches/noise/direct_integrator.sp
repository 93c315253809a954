direct estimate: a1 integrating, its output sampled on c2
.include ../../cells/readout_bias.spice
.option sparse

vdd vdd 0 {vdd}
von phi_on 0 {vdd}
voff phi_off 0 0

ibias vdd vbn 100n
xbias vbn vb_bus vbs vdd 0 readout_bias

vref vref 0 dc 1.15 ac 1
* detector common, C2's bottom plate and A1's cascode gates at vref, quiet in ac and noise
vquiet quiet 0 1.15
cdet det quiet 0.5p
xa1 vref det vin vbn vbs vdd 0 quiet opamp_cascode
xcint0 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9
xcint1 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9
xsr det vin phi_off vdd 0 tgate
* holds the dark level, open and silent in ac and noise
rhold vin det 1meg ac=1e15 noisy=0
xs4 vin vh phi_on vdd 0 tgate
xc2a vh quiet sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2b vh quiet sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2c vh quiet sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vin) v(vh) @c.xcint0.c1[capacitance] @c.xcint1.c1[capacitance] @c.xc2a.c1[capacitance] @c.xc2b.c1[capacitance] @c.xc2c.c1[capacitance] > direct_integrator_op.txt
noise v(vh) vref dec 20 1 100meg 1
setplot noise1
wrdata direct_integrator_noise.txt all
destroy all
ac dec 20 1 100meg
wrdata direct_integrator_loop.txt v(vref) v(det)
.endc
.end
