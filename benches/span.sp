span: dc transfer of a2, a4 and a3 in place from 0.53 V to 1.2 V, and the sink margin of each op-amp
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include span_phases.spice

* sink margin replicas
* A copy of the bias and of each op-amp, with the output held 0.3 V above the input, so
* the second stage is off and the output pin carries the sink alone. The ground pin
* then carries sink and tail, which gives the margin without probing inside.
ibias_copy vdd bias_copy 100n
xbias_copy bias_copy vb_bus_copy vbs_copy vdd 0 readout_bias
vin_copy in_copy 0 1.0
vforce_a1 out_a1 0 1.3
vforce_a2 out_a2 0 1.3
vforce_a4 out_a4 0 1.3
vforce_a3 out_a3 0 1.3
vground_a1 ground_a1 0 0
vground_a2 ground_a2 0 0
vground_a4 ground_a4 0 0
vground_a3 ground_a3 0 0
xcopy_a1 in_copy out_a1 out_a1 bias_copy vbs_copy vdd ground_a1 in_copy opamp_cascode
xcopy_a2 in_copy out_a2 out_a2 bias_copy vbs_copy vdd ground_a2 opamp
xcopy_a4 in_copy out_a4 out_a4 bias_copy vbs_copy vdd ground_a4 in_copy opamp_cascode
xcopy_a3 in_copy out_a3 out_a3 vb_bus_copy vbs_copy vdd ground_a3 tail_a3 tail_a3 out_a3 opamp_bus

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref xcell.xpixel.vin xcell.xpixel.a2o xcell.xpixel.vh xcell.xpixel.a4o xcell.xpixel.v2 out
dc vvref 0.53 1.2 0.01
wrdata span.dat v(vref) v(xcell.xpixel.vin) v(xcell.xpixel.a2o) v(xcell.xpixel.vh) v(xcell.xpixel.a4o) v(xcell.xpixel.v2) v(out)

save all
op
wrdata sink.dat i(vforce_a1) i(vground_a1) i(vforce_a2) i(vground_a2) i(vforce_a4) i(vground_a4) i(vforce_a3) i(vground_a3)
.endc
.end
