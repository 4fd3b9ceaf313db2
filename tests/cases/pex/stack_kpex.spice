*********************************************************
*** Hand-written in the form of a klayout-pex 2.5D RC netlist
*********************************************************

.SUBCKT stack g1 g2 d vss
X$1 d.P0.nSD g2 \$3 vss sg13_lv_nmos w=1e-06 l=1.3e-07 as=5.35e-13
+ ad=5.35e-13 ps=3.07e-06 pd=3.07e-06
X$2 \$3.P1.nSD g1 vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 pre_layout=1
Cext_1 \$3 vss 0.35f
Cext_2 \$3.$0.Metal1 g1 0.0091f
Cext_3 d.P0.nSD g2 0.0015f
Rext_1 \$3 \$3.$0.Metal1 4.29
Rext_2 \$3.$0.Metal1 \$3.P1.nSD 17
Rext_3 d d.P0.nSD 17
.ENDS stack
