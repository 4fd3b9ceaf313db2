* stack, two lv nmos in series with an inner net mid
.subckt stack d g1 g2 vss
Xm1 mid g1 vss vss sg13_lv_nmos w=1 l=0.13
Xm2 d g2 mid vss sg13_lv_nmos w=1 l=0.13
.ends stack
