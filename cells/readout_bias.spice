* readout cell bias: tail gate and filtered sink gate

* The ibias pin is the tail gate vb. Noise there is common mode to every input pair,
* so it is left unfiltered. The sink gate vbs is copied from it and filtered, because
* each sink unit copies the whole noise current of the chain.
.subckt readout_bias ibias vb_bus vbs vdd vss
* tail unit as the input diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcopy mirror ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* lvt so the diode fits 1.62 V at -40 C
* 32 um2 each: a 4 sigma threshold step of a 8 um2 pair starved the sinks below
* their tails and set A2 and A4 oscillating in the sample phase
xpdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpcopy sink mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* own tail gate for the column drivers, from the same pmos diode as vbs, so that
* a mismatch of the input copy moves their tail and sink together
xpbus vb_bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbusdiode vb_bus vb_bus vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* sink unit as the diode
xsdiode sink sink vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* filter, about 1 megohm in four straight segments
* A resistor rather than an nfet in triode, whose floating chain failed the
* operating point at ss, -40 C.
xfilter0 sink filter0 vss sky130_fd_pr__res_high_po W=0.35 L=250
xfilter1 filter0 filter1 vss sky130_fd_pr__res_high_po W=0.35 L=250
xfilter2 filter1 filter2 vss sky130_fd_pr__res_high_po W=0.35 L=250
xfilter3 filter2 vbs vss sky130_fd_pr__res_high_po W=0.35 L=250
* 2 pF on vbs, one 0.5 pF unit on each tail gate against phase coupling
xcvbs0 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbs1 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbs2 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbs3 vbs vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvb ibias vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
xcvbbus vb_bus vss sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
.ends readout_bias
