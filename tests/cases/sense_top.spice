.subckt top in out vdd vss
Xfirst in mid vdd vss stage
Xsecond mid
+ out vdd vss stage
Rload out vss 1k
.ends top
