* Bias stand-in

.subckt bias bias_en ibias vlo vmid vhi vdd vss
Iref vdd ibias 20u
Vlo vlo vss 0.283
Vmid vmid vss 0.333
Vhi vhi vss 0.383
.ends
