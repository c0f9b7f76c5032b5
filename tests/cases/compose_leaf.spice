.subckt compose_leaf a b
r1 a b 1k
.ends compose_leaf
