* frame phases, from the deck's tint, tframe and tread
* The sample and transfer phases repeat every tread, a whole number of frames.
* Tint runs from the fall of phi_4 to the fall of phi_2. phi_3 falls, then phi_2
* rises, then phi_1 rises, 0.5 us apart, 16 us before the end of tint, or 1 us into
* the frame when tint is short.
.param tint_end = {26u + tint}
.param phi_3_fall = {max(tint_end - 16u, 1u)}
vphi_r phi_r_drive 0 pulse({vdd} 0 17u 5n 5n {tframe - 17u - 5n} {tframe})
vphi_4 phi_4_drive 0 pulse({vdd} 0 26u 5n 5n {tframe - 26u - 5n} {tframe})
vphi_3 phi_3_drive 0 pulse({vdd} 0 {phi_3_fall} 5n 5n {tint_end + 1u - phi_3_fall - 5n} {tread})
vphi_2 phi_2_drive 0 pulse(0 {vdd} {phi_3_fall + 0.5u} 5n 5n {tint_end - phi_3_fall - 0.5u - 5n} {tread})
vphi_1 phi_1_drive 0 pulse(0 {vdd} {phi_3_fall + 1u} 5n 5n {tint_end + 0.5u - phi_3_fall - 1u - 5n} {tread})
rphi_r phi_r_drive phi_r 1k
rphi_4 phi_4_drive phi_4 1k
rphi_2 phi_2_drive phi_2 1k
rphi_1 phi_1_drive phi_1 1k
rphi_3 phi_3_drive phi_3 1k
