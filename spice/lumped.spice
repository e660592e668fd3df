* Lumped passives with stated Q
* Loss is a series resistance set from Q at 2.1 GHz and held over frequency.

.subckt inductor_q a b l=1n q=10
L1 a mid {l}
R1 mid b {2*3.14159265*2.1e9*l/q}
.ends inductor_q

.subckt capacitor_q a b c=1p q=50
C1 a mid {c}
R1 mid b {1/(2*3.14159265*2.1e9*c*q)}
.ends capacitor_q

* Centre-tapped differential inductor
* l is the differential inductance of one side, L(1 + k), and q is its Q in
* that mode at 2.1 GHz. The common mode sees only L(1 - k) with the same loss,
* so its Q is (1 - k)/(1 + k) of q.
.subckt inductor_ct a b tap l=30n k=0.7 q=10
* The halves are wound in series, so a differential current aids in both.
L1 a ma {l/(1+k)}
R1 ma tap {2*3.14159265*2.1e9*l/q}
R2 tap mb {2*3.14159265*2.1e9*l/q}
L2 mb b {l/(1+k)}
K12 L1 L2 {k}
.ends inductor_ct
