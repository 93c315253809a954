* frame phases, from the deck's tint, tframe and tread
* the sample and transfer phases repeat every tread, a whole number of frames
* tint runs from the fall of phi_4 to the fall of phi_2, and the sample phase
* (phi_1, phi_2) lasts 15 us, so it opens before phi_4 falls when tint is short.
* Below 3 us of tint the sample phase starts 1 us into the frame and is shorter.
.param sample_rise = {max(13u + tint - 15u, 1u)}
.param sample_fall = {13u + tint}
vphi_r phi_r_drive 0 pulse({vdd} 0 12u 5n 5n {tframe - 12u - 5n} {tframe})
vphi_4 phi_4_drive 0 pulse({vdd} 0 13u 5n 5n {tframe - 13u - 5n} {tframe})
vphi_2 phi_2_drive 0 pulse(0 {vdd} {sample_rise} 5n 5n {sample_fall - sample_rise - 5n} {tread})
vphi_1 phi_1_drive 0 pulse(0 {vdd} {sample_rise} 5n 5n {sample_fall - sample_rise + 0.5u - 5n} {tread})
vphi_3 phi_3_drive 0 pulse({vdd} 0 {sample_rise - 0.5u} 5n 5n {sample_fall - sample_rise + 1.5u - 5n} {tread})
rphi_r phi_r_drive phi_r 1k
rphi_4 phi_4_drive phi_4 1k
rphi_2 phi_2_drive phi_2 1k
rphi_1 phi_1_drive phi_1 1k
rphi_3 phi_3_drive phi_3 1k
