.subckt stage a y vdd vss
Nn y a vss vss nmos_lvt nfin=1
X1 in out vdd 0 stage
