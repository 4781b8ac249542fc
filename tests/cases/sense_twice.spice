.subckt top in out vdd vss
Xfirst in vdd vdd vss stage
.ends top
