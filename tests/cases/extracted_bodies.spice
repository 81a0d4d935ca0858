* chain, extracted by Magic
.subckt chain a b out vss
X0 a mid vss rppd l=14.5u w=0.5u b=0
X1 mid b vss rppd l=14.5u w=0.5u b=0
Cw0 body0 a 2e-17
Cw1 body0 mid 2e-17
Cw2 body0 out 2e-15
Cw3 body0 body1 4e-15
Cw4 body0 vss 1e-15
Cw5 body1 mid 2e-17
Cw6 body1 b 2e-17
Cw7 body1 a 5e-18
Cw8 a out 3e-16
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
.ends chain
