* coil_q15: lumped coil or line with Q = 15 at 46.8 GHz

.subckt coil_q15 a b l=100p
* The series R is fixed at its 46.8 GHz value, so Q scales with frequency
* (Q = 15 f / 46.8 GHz) and the coil still damps a little at low frequency.
lcoil a mid {l}
rcoil mid b {6.283185307*46.8e9*l/15}
.ends coil_q15
