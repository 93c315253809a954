a2 and a4 as unloaded followers at vref, with their output impedances
.include ../../cells/readout_bias.spice
.option sparse

vdd vdd 0 {vdd}

ibias vdd vbn 100n
xbias vbn vb_bus vbs vdd 0 readout_bias

* bias pins of each op-amp through sources, for its bias gains
vbn_a2 vbn_a2 vbn dc 0 ac 0
vbs_a2 vbs_a2 vbs dc 0 ac 0
vbn_a4 vbn_a4 vbn dc 0 ac 0
vbs_a4 vbs_a4 vbs dc 0 ac 0

* A4's cascode gates at vref on a source of their own, quiet in ac and noise
vquiet quiet 0 1.15

* S1, S2 and C1 load the outputs in the budget's equations, not here
va2 a2in 0 dc 1.15 ac 1
xa2 a2in a2o a2o vbn_a2 vbs_a2 vdd 0 opamp
iz_a2 0 a2o dc 0 ac 0

va4 a4in 0 dc 1.15 ac 0
xa4 a4in a4o a4o vbn_a4 vbs_a4 vdd 0 quiet opamp_cascode
iz_a4 0 a4o dc 0 ac 0

* c1's units on their own, read for their capacitance
xc1a c1 0 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1b c1 0 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xc1c c1 0 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
rc1 c1 0 1meg noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(a2o) v(a4o) @c.xc1a.c1[capacitance] @c.xc1b.c1[capacitance] @c.xc1c.c1[capacitance] > sample_op.txt

noise v(a2o) va2 dec 20 1 100meg 1
setplot noise1
wrdata sample_a2_noise.txt all
destroy all
noise v(a4o) va4 dec 20 1 100meg 1
setplot noise1
wrdata sample_a4_noise.txt all
destroy all

* closed and open loop of each follower
ac dec 20 1 100meg
wrdata sample_a2_ac.txt v(a2in) v(a2o)
alter va2 ac=0
alter va4 ac=1
ac dec 20 1 100meg
wrdata sample_a4_ac.txt v(a4in) v(a4o)
alter va4 ac=0

* output impedances, 1 A into each output with every input at ac 0
alter iz_a2 ac=1
ac dec 20 1 100meg
wrdata sample_a2_zout.txt v(a2o)
alter iz_a2 ac=0
alter iz_a4 ac=1
ac dec 20 1 100meg
wrdata sample_a4_zout.txt v(a4o)
alter iz_a4 ac=0

* bias gains, one pin at a time
alter vbn_a2 ac=1
ac dec 20 1 100meg
wrdata sample_a2_vbn.txt v(a2o) v(vbn_a2) v(vbn)
alter vbn_a2 ac=0
alter vbs_a2 ac=1
ac dec 20 1 100meg
wrdata sample_a2_vbs.txt v(a2o) v(vbs_a2) v(vbs)
alter vbs_a2 ac=0
alter vbn_a4 ac=1
ac dec 20 1 100meg
wrdata sample_a4_vbn.txt v(a4o) v(vbn_a4) v(vbn)
alter vbn_a4 ac=0
alter vbs_a4 ac=1
ac dec 20 1 100meg
wrdata sample_a4_vbs.txt v(a4o) v(vbs_a4) v(vbs)
.endc
.end
