* Off-core series inductor, L-match and 50 ohm load, every L and C with Q = 15 at the LO

.subckt output_network rf_out load vss ls=14.7n cm=0.65p lm=3.3n f0=2.44e9 q=15
* series resonance with the array
Lser rf_out s1 {ls}
Rser s1 match {6.283185307*f0*ls/q}

* L-match, 50 ohms up to Ropt = 100 ohms
Cmat match c1 {cm}
Rcm c1 vss {1/(6.283185307*f0*cm*q)}
Lmat match m1 {lm}
Rlm m1 load {6.283185307*f0*lm/q}

Rload load vss 50
.ends output_network
