.subckt inner a y vdd vss
Nn y a vss vss nmos_lvt nfin=1
.ends inner
.subckt outer a y vdd vss
Xin a y vdd vss inner
.ends outer
X1 in out vdd 0 outer
