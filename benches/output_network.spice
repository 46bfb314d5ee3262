* Off-core series inductor, L-match and 50 ohm load, every L and C with Q = 15 at the LO

.subckt output_network rf_out load vss ls=12.48n cm=0.61p lm=2.91n f0=2.44e9 q=15 share=1
* Cm and Lm are set so that the array sees 100 ohms with the loss of Ls in series. Ls cancels
* 341 fF, the middle of the array's reactance between cap high (408 fF with the 60 fF that the
* extraction gives rf_out) and cap low (293 fF), so the residue is about 32 ohms either way.
* With share = 31 every impedance is 31 times higher, which loads one slice as the array loads each.

* SERIES RESONANCE WITH THE ARRAY
Lser rf_out s1 {share*ls}
Rser s1 match {6.283185307*f0*share*ls/q}

* L-MATCH TO ROPT
Cmat match c1 {cm/share}
Rcm c1 vss {share/(6.283185307*f0*cm*q)}
Lmat match m1 {share*lm}
Rlm m1 load {6.283185307*f0*share*lm/q}

Rload load vss 50 m={1/share}
.ends output_network
