.subckt coil tankp tankn vss
* drawn inductor, no kit model, so plain elements
* 1.0 nH differential, series r for q 11 at 6.4 ghz
l1 tankp mid1 0.5n
r1 mid1 center 1.828
r2 center mid2 1.828
l2 mid2 tankn 0.5n

* oxide to substrate
c1 tankp vss 30f
c2 tankn vss 30f
.ends coil
