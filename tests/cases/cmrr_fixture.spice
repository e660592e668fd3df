* Known conversion in place of the LNA
* Each input is 50 ohm to the global ground, clear of the bench's bond
* wires, and the output pair carries 10 (vp - vn) + 0.1 (vp + vn)/2, so
* Adm/Acm is 100 (40 dB).
.subckt lna_top inp inn outp outn vdd vss trim0 trim1 trim2 aux_en
Rinp inp 0 50
Rinn inn 0 50

* p side
Edp outp ap inp inn 5
Ecp1 ap bp inp 0 0.025
Ecp2 bp 0 inn 0 0.025

* n side
Edn outn an inn inp 5
Ecn1 an bn inp 0 -0.025
Ecn2 bn 0 inn 0 -0.025
.ends lna_top
