* vicorner test deck: a subcircuit that is never closed
.subckt stage a y vdd vss
r1 a y 1k
c1 y vss 1f
x1 a y vdd vss stage
vdd vdd 0 1.8
