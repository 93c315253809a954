* readout cell on its column bus

xcell vdd 0 det vref vl ibias phi_r phi_1 phi_2 phi_3 phi_4 out readout_cell

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 100n
.param ac_vref=0
vvref vref_drive 0 dc 1.15 ac {ac_vref}
rvref vref_drive vref 1k
vvl vl_drive 0 0.55
rvl vl_drive vl 1k

* detector shunt on the detector common, which sits at the reference level
cdet det detcom 0.5p
vdetcom detcom 0 1.15

* column bus
cbus out 0 1p
