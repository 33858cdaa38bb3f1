* ----------------------------------------------------------------------
* vco_inductor: lumped tank inductor, 2 nH, Q 10
* ----------------------------------------------------------------------
* The specification's lumped model (2 nH, Q 10), outside the drawn core.
.subckt vco_inductor OUTP OUTN
* Q = w L / R = 2 pi 2.25G 2n / 2.83 = 10.0
L1 OUTP mid 2n
R1 mid OUTN 2.83
.ends vco_inductor
