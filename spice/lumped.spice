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
