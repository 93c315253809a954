model transfer: 0, 2.5 and 5 nA frames back to back at tint 100 us
.param tint=100u tframe=129u tread=129u
.include ../../cells/readout_cell.spice
.include ../fixture.spice
.include ../phases.spice

idet 0 det pwl(0 0 129u 0 129.01u 2.5n 258u 2.5n 258.01u 5n)

.control
set num_threads=1
save out vl vref vdd phi_r phi_1 phi_2 phi_3 phi_4 @idet[current]
tran 50n 393u 0 50n
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(out) v(vl) v(vref) v(vdd) v(phi_r) v(phi_1) v(phi_2) v(phi_3) v(phi_4) @idet[current]
.endc
.end
