a1 integrating with sr and s4 open, and its output impedance
.include ../../cells/readout_bias.spice
.option sparse

vdd vdd 0 {vdd}
voff phi_off 0 0
ephi4 phi_4 0 vdd 0 0

ibias vdd vbn 100n
xbias vbn vb_bus vbs vdd 0 readout_bias

* bias pins of a1 through sources, for its bias gains
vbn_a1 vbn_a1 vbn dc 0 ac 0
vbs_a1 vbs_a1 vbs dc 0 ac 0

vref vref 0 dc 1.15 ac 1
* The detector common, C2's bottom plate and A1's cascode gates sit at vref on a
* quiet source, so that the ac input on vref reaches A1 through its input alone.
vquiet quiet 0 1.15
cdet det quiet 0.5p
xa1 vref det vin vbn_a1 vbs_a1 vdd 0 quiet opamp_cascode
xcint0 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9
xcint1 det vin sky130_fd_pr__cap_mim_m3_1 W=14.9 L=14.9
xsr det vin phi_off vdd 0 tgate
iz_a1 0 vin dc 0 ac 0

* Without rhold the open Sr leaks vin away from the dark level by hundreds of mV.
* It is open and silent in ac and noise, and rhold_c2 does the same for vh.
rhold vin det 1meg ac=1e15 noisy=0
rhold_c2 vh vin 1meg ac=1e15 noisy=0

* S4 and C2 load vin in the budget's equations, and close here only for the loop run
xs4 vin vh phi_4 vdd 0 tgate
xc2a vh quiet sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2b vh quiet sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc2c vh quiet sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(det) v(vin) v(vh) @c.xcint0.c1[capacitance] @c.xcint1.c1[capacitance] @c.xc2a.c1[capacitance] @c.xc2b.c1[capacitance] @c.xc2c.c1[capacitance] > a1_integrate_op.txt

noise v(vin) vref dec 20 1 100meg 1
setplot noise1
wrdata a1_integrate_noise.txt all
destroy all

* closed loop and open loop
ac dec 20 1 100meg
wrdata a1_integrate_ac.txt v(vref) v(det) v(vin)

* output impedance, 1 A into vin with every input at ac 0
alter vref ac=0
alter iz_a1 ac=1
ac dec 20 1 100meg
wrdata a1_integrate_zout.txt v(vin)
alter iz_a1 ac=0

* bias gains, one pin at a time
alter vbn_a1 ac=1
ac dec 20 1 100meg
wrdata a1_integrate_vbn.txt v(vin) v(vbn_a1) v(vbn)
alter vbn_a1 ac=0
alter vbs_a1 ac=1
ac dec 20 1 100meg
wrdata a1_integrate_vbs.txt v(vin) v(vbs_a1) v(vbs)
alter vbs_a1 ac=0

* integrating loop with S4 closed onto C2, as between the falls of phi_r and phi_4
alter vref ac=1
alter ephi4 gain=1
ac dec 20 1 100meg
wrdata a1_integrate_loop.txt v(vref) v(det)
.endc
.end
