* ----------------------------------------------------------------------
* vco_wireload: estimated wire loads of the core
* ----------------------------------------------------------------------
* vco_wireload: estimated wire and MIM bottom-plate loads of the core
*
* The kit's cap_mim_m3_1 model has no bottom-plate capacitance, and a
* schematic has no wires: until the core is drawn and extracted, these ideal
* capacitors carry an estimate of both on the core's ports. vco_top
* instantiates this cell; it is dropped once the extracted core replaces the
* schematic. Estimates from the kit's Magic extraction rules (met3 to
* substrate 12.4 aF/um2 and 41 aF/um of edge; met4 8.4 aF/um2, 37 aF/um):
.subckt vco_wireload OUTP OUTN VCTRL VSS
* MIM bottom plates (met3) on the tank side, per side: the varactor coupling
* caps, ~3420 um2 and ~550 um of edge (65 fF at the sizes of make size
* CORNER=tt); the band bank and the fixed pair, ~1415 um2 and ~415 um of
* edge (35 fF); the buffer's coupling cap (1 fF); tank routing on met4/met5,
* ~300 um of 3 um line (30 fF); gm-cell drain and gate straps on met1/met2
* (~50 fF, a guess until the layout): 181 fF, taken as 180 fF (the first
* array's coupling caps gave 170 fF, rounded up to the same 180 fF).
CWP OUTP VSS 180f
CWN OUTN VSS 180f
* control line across the array (~100 um of met2): small beside the on-chip
* decoupling, kept for completeness
CWV VCTRL VSS 10f
.ends vco_wireload
