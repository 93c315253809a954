* readout cell: one pixel with its bias, always selected, out on the column bus

.subckt readout_cell vdd vss det vref vl ibias phi_r phi_1 phi_2 phi_3 phi_4 out
xbias ibias vb_bus vbs vdd vss readout_bias
xpixel vdd vss det vref vl ibias vbs vb_bus phi_r phi_1 phi_2 phi_3 phi_4 vdd out pixel
.ends readout_cell
