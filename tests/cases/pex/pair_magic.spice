* pair, extracted by Magic
.subckt pair 
Cw0 a b 1.27711e-14
Cw1 a untied_substrate 1.31556e-14
Cw2 b untied_substrate 1.31556e-14
Rfloat0 a 0 1e15
Rfloat1 b 0 1e15
Rfloat2 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair
