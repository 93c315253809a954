* cell, extracted by Magic
.subckt cell det vin v1 v2 vss
Cw0 vin det 6e-14
Cw1 v1 v2 72.5x
.ends cell
