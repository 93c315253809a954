headroom: vds less vdsat of every op-amp's pair, mirror and tail over the span, schematic only
.include ../cells/readout_bias.spice
.include ../cells/pixel.spice
.include ../cells/readout_cell.spice
.include fixture.spice
.include span_phases.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* headroom of input pair, cascode, mirror and tail in every op-amp, and the pair's gm/id
save @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa1.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa1.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa1.xm14.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm15.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm15.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa1.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa2.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa3.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa4.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa4.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa4.xm14.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm15.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm15.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa4.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[id]

dc vvref 0.53 1.2 0.01
wrdata headroom_xa1.dat @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa1.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa1.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa1.xm14.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm15.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm15.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa1.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa1.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xcell.xpixel.xa1.xm1.msky130_fd_pr__nfet_01v8[id]
wrdata headroom_xa2.dat @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa2.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa2.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcell.xpixel.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata headroom_xa3.dat @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa3.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa3.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa3.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcell.xpixel.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata headroom_xa4.dat @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa4.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa4.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa4.xm14.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm15.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm15.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcell.xpixel.xa4.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell.xpixel.xa4.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xpixel.xa4.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xcell.xpixel.xa4.xm1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
