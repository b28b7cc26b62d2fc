.subckt divider in div vdd vss
* RIPPLE CHAIN
x0 in q0 qb0 vdd vss tspc_tff
x1 q0 q1 qb1 vdd vss tspc_tff
x2 q1 q2 qb2 vdd vss tspc_tff
x3 q2 div qb3 vdd vss tspc_tff
.ends
