* top, two stacks in parallel, and a stack inside a pair
.subckt stack d g1 g2 vss
Xm1 mid g1 vss vss sg13_lv_nmos w=1 l=0.13
Xm2 d g2 mid vss sg13_lv_nmos w=1 l=0.13
.ends stack

.subckt pair d g1 g2 vss
Xinner d g1 g2 vss stack
.ends pair

.subckt top d g1 g2 vss
Xa d g1 g2 vss stack
XB d g1 g2 vss pair
.ends top
