* latch, extracted by Magic
.subckt latch a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
X1 b a vss vss sg13_lv_nmos w=1u l=0.13u
X2 f_top f_bottom vss rhigh l=10u w=0.5u
Cw0 a b 2e-14
Cw1 a vss 5e-15
Cw2 b untied_substrate 5e-15
Cw3 body a 7e-15
Cw4 body vss 3e-15
Rfloat0 body 0 1e15
Rfloat1 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends latch
