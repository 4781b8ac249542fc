.subckt eislock_pll ref band1 band0 spare
+ vdd vss
R1 ref vss 1k
.ends eislock_pll
