a3 (opamp_bus) as an unloaded follower at vl, selected, with its output impedance
.include ../../cells/readout_bias.spice
.include a3_pixel.spice
.option sparse

vdd vdd 0 {vdd}
vsel sel 0 {vdd}
vphi_2 phi_2 0 0

ibias vdd vbn 100n
xbias vbn vb_bus vbs vdd 0 readout_bias

* bias pins of a3 through sources, for its bias gains
vb_bus_a3 vb_bus_a3 vb_bus dc 0 ac 0
vbs_a3 vbs_a3 vbs dc 0 ac 0

* the row switch and the 1 pF column bus load out in the budget's equations, not here
va3 a3in 0 dc 0.55 ac 1
xa3 a3in out vb_bus_a3 vbs_a3 sel phi_2 vdd 0 a3_pixel
iz_a3 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(a3in) v(out) > a3_bus_op.txt

noise v(out) va3 dec 20 1 100meg 1
setplot noise1
wrdata a3_bus_noise.txt all
destroy all

* closed and open loop, and the input current for a3's share of cp2
ac dec 20 1 100meg
wrdata a3_bus_ac.txt v(a3in) v(out) i(va3)

* output impedance, 1 A into out with every input at ac 0
alter va3 ac=0
alter iz_a3 ac=1
ac dec 20 1 100meg
wrdata a3_bus_zout.txt v(out)
alter iz_a3 ac=0

* bias gains, one pin at a time
alter vb_bus_a3 ac=1
ac dec 20 1 100meg
wrdata a3_bus_vb_bus.txt v(out) v(vb_bus_a3) v(vb_bus)
alter vb_bus_a3 ac=0
alter vbs_a3 ac=1
ac dec 20 1 100meg
wrdata a3_bus_vbs.txt v(out) v(vbs_a3) v(vbs)
.endc
.end
