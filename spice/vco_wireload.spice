* vco_wireload: estimated wire and MIM bottom-plate loads of the core
*
* The kit's cap_mim_m3_1 model has no bottom-plate capacitance, and a
* schematic has no wires: until the core is drawn and extracted, these ideal
* capacitors carry an estimate of both on the core's ports. vco_top
* instantiates this cell; it is dropped once the extracted core replaces the
* schematic. Estimates from the kit's Magic extraction rules (met3 to
* substrate 12.4 aF/um2 and 41 aF/um of edge; met4 8.4 aF/um2, 37 aF/um):
.subckt vco_wireload OUTP OUTN VCTRL VSS
* MIM bottom plates (met3) on the tank side, per side: varactor coupling caps
* ~2200 um2 and ~900 um of edge (64 fF), band bank and fixed pair ~1430 um2
* and ~480 um of edge (38 fF); tank routing on met4/met5, ~300 um of 3 um
* line (30 fF); gm-cell drain and gate straps on met1/met2 (~50 fF).
CWP OUTP VSS 180f
CWN OUTN VSS 180f
* control line across the array (~100 um of met2): small beside the on-chip
* decoupling, kept for completeness
CWV VCTRL VSS 10f
.ends vco_wireload
