# Wang, Shi and Xu, "modularized noise analysis method" for a ROIC readout cell, Table 2
cdet = 0.5e-12
cp2 = 10e-15

[opamp]
thermal = 4e-17
flicker = 4e-12
gbw = 1.58e6
gain_db = 75

[switch]
on_resistance = 2.2e3
off_resistance = 1e9

# the cell's series resistor before S1, which the reference does not have
[resistor]
r1 = "1meg"
