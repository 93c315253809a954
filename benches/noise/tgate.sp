switch resistances at the levels where each switch samples or holds
.option sparse

vdd vdd 0 {vdd}
von phi_on 0 {vdd}
voff phi_off 0 0
vref ref 0 dc 1.15 ac 1
vl low 0 dc 0.55 ac 1

* The b side of every switch is driven and the current is read in the source on
* its a side, which gives the channel alone without the junctions on b.
vsr_on sr_on_a 0 1.15
xsr_on sr_on_a ref phi_on vdd 0 tgate
vsr_off sr_off_a 0 1.15
xsr_off sr_off_a ref phi_off vdd 0 tgate
vs1_on s1_on_a 0 1.15
xs1_on s1_on_a ref phi_on vdd 0 tgate
vs1_off s1_off_a 0 1.15
xs1_off s1_off_a ref phi_off vdd 0 tgate
vs2_on s2_on_a 0 1.15
xs2_on s2_on_a ref phi_on vdd 0 tgate
vs2_off s2_off_a 0 1.15
xs2_off s2_off_a ref phi_off vdd 0 tgate
vs4_on s4_on_a 0 1.15
xs4_on s4_on_a ref phi_on vdd 0 tgate
vs4_off s4_off_a 0 1.15
xs4_off s4_off_a ref phi_off vdd 0 tgate
vs3_on s3_on_a 0 0.55
xs3_on s3_on_a low phi_on vdd 0 tgate
vs3_off s3_off_a 0 0.55
xs3_off s3_off_a low phi_off vdd 0 tgate
vrow_on row_on_a 0 0.55
xrow_on row_on_a low phi_on vdd 0 tgate
vrow_off row_off_a 0 0.55
xrow_off row_off_a low phi_off vdd 0 tgate

* s2 open in the hold, a4 at vref on one side and v2 at vl on the other
vs2_a s2_hold_a 0 1.15
vs2_hold s2_hold_b 0 dc 0.55 ac 1
xs2_hold s2_hold_a s2_hold_b phi_off vdd 0 tgate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 100meg
wrdata tgate_ac.txt i(vsr_on) i(vsr_off) i(vs1_on) i(vs1_off) i(vs2_on) i(vs2_off) i(vs3_on) i(vs3_off) i(vs4_on) i(vs4_off) i(vrow_on) i(vrow_off) i(vs2_hold)
.endc
.end
