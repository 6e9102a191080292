* transformer case, 1.5 nH, k 0.5, Q 10 at 10 GHz

.subckt transformer a1 b1 a2 b2 params: l=1.5n k=0.5 q=10 f=10g
rw1 a1 x1 {2*3.14159265*f*l*(1+k)/q}
lw1 x1 b1 {l}
rw2 a2 x2 {2*3.14159265*f*l*(1+k)/q}
lw2 x2 b2 {l}
kw lw1 lw2 {k}
.ends transformer
