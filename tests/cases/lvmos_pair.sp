* two lv NMOS under different stress, for the lv MOS stress generator
.subckt pair d1 d2 g1 g2 gnd
Xm1 d1 g1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.5p ad=0.5p ps=3u pd=3u
Xinner d2 g2 gnd leaf
.ends pair
.subckt leaf d g s
Xm2 d g s s sg13_lv_nmos w=1u l=0.13u as=0.5p ad=0.5p ps=3u pd=3u
.ends leaf
