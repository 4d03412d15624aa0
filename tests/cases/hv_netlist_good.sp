* two-level netlist for the device-voltage tests
.subckt leaf a y vss vhi
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vhi vhi sg13_hv_pmos w=1u
+ l=0.5u
r1 y vss 1k
.ends leaf
.subckt top a y vss vhi
xl1 a mid vss vhi leaf
xl2 mid y vss vhi leaf $ second stage
.ends top
xdut in out 0 rail top
xload out 0 other_cell
