* one CE and one CB HBT with their bases on the emitter, for the VCE peak generator
.subckt cascode out mid in gnd
xce1 mid in in gnd npn13G2 Nx=1
xcb1 out mid mid gnd npn13G2 Nx=1
.ends cascode
