readout_bias under the gate loads of the cell's op-amps
.include ../../cells/readout_bias.spice
.include a3_pixel.spice
.option sparse

vdd vdd 0 {vdd}
vsel sel 0 {vdd}
vphi_2 phi_2 0 0

ibias vdd vbn dc 100n ac 1
xbias vbn vb_bus vbs vdd 0 readout_bias

* A1 and A4 (opamp_cascode, cascode gates on vref), A2 (opamp) and one selected
* opamp_bus as followers at their dark levels
vref vref 0 dc 1.15
vl vl 0 dc 0.55
xa1 vref a1o a1o vbn vbs vdd 0 vref opamp_cascode
xa2 vref a2o a2o vbn vbs vdd 0 opamp
xa4 vref a4o a4o vbn vbs vdd 0 vref opamp_cascode
xa3 vl out vb_bus vbs sel phi_2 vdd 0 a3_pixel
cbus out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vbn) v(vbs) v(vb_bus) v(a1o) v(a2o) v(a4o) v(out) > bias_op.txt

noise v(vbn) ibias dec 20 1 100meg 1
setplot noise1
wrdata bias_vbn_noise.txt all
destroy all
noise v(vbs) ibias dec 20 1 100meg 1
setplot noise1
wrdata bias_vbs_noise.txt all
destroy all
noise v(vb_bus) ibias dec 20 1 100meg 1
setplot noise1
wrdata bias_vb_bus_noise.txt all
.endc
.end
