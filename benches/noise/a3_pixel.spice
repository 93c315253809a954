* a3 with the tgates in its tail and sink drains, as the pixel places them
.subckt a3_pixel inp out vb vbs sel phi_2 vdd vss
xa3 inp out out vb vbs vdd vss tail tail_drain sink_drain opamp_bus
xtail_sel tail tail_drain sel vdd vss tgate
xtail_phi2 tail tail_drain phi_2 vdd vss tgate
xsink_sel out sink_drain sel vdd vss tgate
xsink_phi2 out sink_drain phi_2 vdd vss tgate
.ends a3_pixel
