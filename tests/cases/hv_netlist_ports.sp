* an instance with one node too few for its subcircuit
.subckt leaf a y vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends leaf
xdut in out leaf
