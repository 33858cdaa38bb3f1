* ----------------------------------------------------------------------
* vco_wireload: floorplan estimate of the core's wire loads
* ----------------------------------------------------------------------
* Ideal capacitors on the core's ports until the drawn core's extraction
* replaces them (the cap_mim_m3_1 model has no bottom plate; a schematic
* has no wires). Magic's sky130A rules: met3 12.4 aF/um2, met4 8.4, met5
* 6.3; ~40 aF/um of edge. Floorplan: the drawn core's (layout/vco_core.tcl).
.subckt vco_wireload OUTP OUTN VCTRL VSS
* per side, fF:
*   Cc bottom plates, 2941 um2 + 507 um edge       56
*   band-bank and fixed-pair bottom plates         33
*   tank straps, met5 2 x 6 x 150 um + met4 300 um 45
*   gm drain straps and gate bars, ~400 um met1/2  40
*   side-to-side coupling, ~10 fF, counted twice   20
*   total                                          194
CWP OUTP VSS 195f
CWN OUTN VSS 195f
* control line to 12 varactors and the decoupling MIM, ~200 um met2
CWV VCTRL VSS 20f
.ends vco_wireload
