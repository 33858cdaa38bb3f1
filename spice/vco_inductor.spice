* ----------------------------------------------------------------------
* vco_inductor: lumped tank inductor, 2 nH, Q 10
* ----------------------------------------------------------------------
* vco_inductor: the tank inductor, a lumped model outside the drawn core.
* 2 nH with 2.83 Ohm in series: Q = w L / R = 2 pi 2.25G 2n / 2.83 = 10.0 at 2.25 GHz.
.subckt vco_inductor OUTP OUTN
L1 OUTP mid 2n
R1 mid OUTN 2.83
.ends vco_inductor
