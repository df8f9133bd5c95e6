.subckt coil_pi a b VSS
.param lval=3n rser=3.4 csub=60f rsub=200
* series loss sets q = 11.1 at 2 ghz
l1 a n1 {lval}
r1 n1 b {rser}
* oxide and substrate at each end
c1 a s1 {csub}
r2 s1 VSS {rsub}
c2 b s2 {csub}
r3 s2 VSS {rsub}
.ends coil_pi
