* an instance of a subcircuit that nobody defines, with a wrong node count
.subckt pair d1 d2 g1 g2 gnd
Xinner d2 g2 leaf
.ends pair
.subckt leaf d g s
Xm2 d g s s sg13_lv_nmos w=1u l=0.13u
.ends leaf
