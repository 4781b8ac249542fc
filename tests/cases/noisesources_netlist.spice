.subckt stage a y vdd vss
Np y a vdd vdd pmos_lvt nfin=4
Nn y a mid vss nmos_lvt nfin=4
Nfoot mid a vss vss nmos_lvt nfin=4
Nd y y vss vss nmos_lvt nfin=1 $ diode load
Cw y vss {cwire}
Cm mid vss {cwire}
.ends stage
X1 in out vdd 0 stage
Cl out 0 1f
Vdd vdd 0 0.7
