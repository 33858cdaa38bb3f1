* ----------------------------------------------------------------------
* vco_inductor: lumped tank inductor, 2 nH, Q 10
* ----------------------------------------------------------------------
* Not drawn: a lumped model outside the core.
.subckt vco_inductor OUTP OUTN
* Q = w L / R = 2 pi 2.25G 2n / 2.83 = 10.0
L1 OUTP mid 2n
R1 mid OUTN 2.83
* winding capacitance, estimate: a 200 um 3-turn met5 spiral, ~20,000 um2
* at 6.3 aF/um2 plus edge and turn-to-turn, ~180 fF; the voltage runs
* linearly from +V to -V, so ~60 fF a side, 30 fF across
CP OUTP OUTN 30f
.ends vco_inductor
