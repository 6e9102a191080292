* lumped tank transformer

* 0.922 nH a winding centres the band on the merged extracted core with its three-level tuning slices, with equal margins at ss_hot and ff_cold.
* Q = 12 at 8 GHz in the differential mode, so each winding's R uses L(1 + k).
.subckt transformer a1 b1 a2 b2 params: l=0.922n k=0.6 q=12 f=8e9
rw1 a1 x1 {2*3.14159265*f*l*(1+k)/q}
lw1 x1 b1 {l}
rw2 a2 x2 {2*3.14159265*f*l*(1+k)/q}
lw2 x2 b2 {l}
kw lw1 lw2 {k}
.ends transformer
