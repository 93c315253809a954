series resistor before s1, the pixel's four res_high_po segments alone
.option sparse

* the a2 side on a quiet source at the dark level, 1 A of ac into the s1 side
vlevel level 0 1.15
xr1a level r1a 0 sky130_fd_pr__res_high_po W=0.35 L=250
xr1b r1a r1b 0 sky130_fd_pr__res_high_po W=0.35 L=250
xr1c r1b r1c 0 sky130_fd_pr__res_high_po W=0.35 L=250
xr1d r1c s1a 0 sky130_fd_pr__res_high_po W=0.35 L=250
iprobe 0 s1a dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(level) v(s1a) > series_resistor_op.txt

noise v(s1a) iprobe dec 20 1 100meg 1
setplot noise1
wrdata series_resistor_noise.txt all
destroy all

ac dec 20 1 100meg
wrdata series_resistor_ac.txt v(s1a)
.endc
.end
