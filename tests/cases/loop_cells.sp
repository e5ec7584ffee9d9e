* two-pole loop of controlled sources, one inversion, for the loop-gain tests

* a global parameter, which the copy must carry
.param r_load=1k

.subckt loop_cell n1 n3 gnd
g1 n2 gnd n1 gnd 10m
r2 n2 gnd 1k
c2 n2 gnd 1.59p
r3 n2 n3 1k
.ends loop_cell

.subckt loop_top n1 gnd
xcell n1 n3 gnd loop_cell
r4 n3 gnd {r_load}
c4 n3 gnd 0.159p
g5 gnd n1 n3 gnd 10m
r1 n1 gnd 1k
c1 n1 gnd 159p
.ends loop_top
