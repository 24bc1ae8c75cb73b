* hierarchy for the nodeset walk: top holds two leaves and a net of its own, leaf a holds one more level
.subckt leaf p q
r1 p n1 1k
r2 n1 q 1k
.ends leaf
.subckt deeper p
xm1 p deep 0 0 sg13_hv_nmos w=1u l=1u ng=1
.ends deeper
.subckt leafc p q
r1 p n1 1k
xr2 n1 q 0 0 sg13_hv_nmos w=1u l=1u ng=1
xc p deeper
.ends leafc
.subckt top in out
xa in mid leafc
xb mid out
+ leaf
.ends top
