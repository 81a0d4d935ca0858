* loop, extracted by Magic
.subckt loop a b vss
X0 a b vss rppd l=14.5u w=0.5u b=0
X1 b a vss rppd l=14.5u w=0.5u b=0
Cw0 body0 a 2e-17
Cw1 body0 b 2e-17
Cw2 body1 a 2e-17
Cw3 body1 b 2e-17
.ends loop
