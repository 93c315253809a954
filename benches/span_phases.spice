* reset, sample and both plate switches closed, so vref reaches every buffer input
vphi_r phi_r 0 {vdd}
vphi_4 phi_4 0 {vdd}
vphi_1 phi_1 0 {vdd}
vphi_2 phi_2 0 {vdd}
vphi_3 phi_3 0 0
idet 0 det 0
