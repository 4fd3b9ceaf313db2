* Every kind of card that the conversion meets
.subckt unit a b vss
Xr1 a b vss rhigh w=0.5 l=10 b=0
.ends unit

.subckt mixed d g s vdd vss
Xm1 d g s vss sg13_lv_nmos w=6 l=20
* a comment between a card and its continuation
Xm2 d g vdd vdd sg13_hv_pmos
+ w = 2u l=0.45u ng=2
Xc1 d vss cap_cmim w=7 l=7
Xu1 d s vss unit
.ends mixed
