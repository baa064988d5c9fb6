* Test input of tests/test_wiring.py: capacitors summed by hand
*
* A: 1.5 + 0.25 + 0.1 + 0.05 = 1.90 fF. The piece-to-piece capacitor Cw2
* counts once, a__x is a piece of A in another case, and AB and A_1 are
* other nets. B: 0.25 + 0.4 = 0.65 fF.
.subckt handcell A B VSS VDD
Cw0 A__label0xt1 VSS 1.5f
Cw1 A__label0xn2 B__label1xt0 2.5e-16
Cw2 A A__label0xn2 0.1f
Cw3 AB VSS 9f
Cw4 B VSS 4e-16
Cw5 A_1 VSS 7f
c6 a__x VDD 0.05f
.ends handcell
