* Lumped peaking coils

.subckt coil a b l=200p fq=30g
* series loss for Q 10 at fq
l1 a mid {l}
r1 mid b {6.2832*fq*l/10}
.ends coil

* Centre-tapped coil
.subckt coil_ct a ct b l=200p fq=30g k=0.5
* wound so that a differential current sees l(1+k) a side and a common-mode one l(1-k)
l1 a mida {l}
r1 mida ct {6.2832*fq*l/10}
r2 b midb {6.2832*fq*l/10}
l2 ct midb {l}
k1 l1 l2 {k}
.ends coil_ct
