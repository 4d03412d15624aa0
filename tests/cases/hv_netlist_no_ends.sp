* a subcircuit that never ends
.subckt leaf a y vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xdut in out 0 leaf
