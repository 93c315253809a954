tgate on-resistance and off-leakage

x1 a b phi vdd vss tgate

vsupply vdd 0 {vdd}
vground vss 0 0
vphase drive 0 {vdd}
rphase drive phi 1k

* b mirrors a about the common level
vlevel level 0 0.85
va a level 5m
eb b level level a 1

.control
set num_threads=1
save i(va) i(eb)

* on-resistance, 10 mV across the switch
dc vlevel 0.5 1.2 0.01
let ron_kohm = 0.01 / (0.5 * (i(eb) - i(va))) / 1k
let ron_min_kohm = -1
let ron_max_kohm = -1
let ron_at_055_kohm = -1
let ron_at_115_kohm = -1
meas dc ron_min_kohm min ron_kohm
meas dc ron_max_kohm max ron_kohm
meas dc ron_at_055_kohm find ron_kohm at=0.55
meas dc ron_at_115_kohm find ron_kohm at=1.15
if ron_min_kohm > 0 & ron_max_kohm > 0 & ron_at_055_kohm > 0 & ron_at_115_kohm > 0
  print ron_min_kohm ron_max_kohm ron_at_055_kohm ron_at_115_kohm
else
  echo "ron measure missing"
end

* off-leakage, a at 0.55 V and 1.15 V with b opposite
* gmin is lowered here because the default 1e-12 S across every junction adds about as much current as the junctions leak.
option gmin=1e-15 abstol=1e-16
alter vphase dc=0
alter vlevel dc=0.85
dc va -0.3 0.3 0.6
let leak_a_pa = 1e12 * abs(i(va))
let leak_b_pa = 1e12 * abs(i(eb))
let leak_a_max_pa = -1
let leak_b_max_pa = -1
meas dc leak_a_max_pa max leak_a_pa
meas dc leak_b_max_pa max leak_b_pa
if leak_a_max_pa >= 0 & leak_b_max_pa >= 0
  let leak_off_pa = leak_a_max_pa
  if leak_b_max_pa > leak_off_pa
    let leak_off_pa = leak_b_max_pa
  end
  print leak_off_pa
else
  echo "leakage measure missing"
end
.endc

.end
