* ----------------------------------------------------------------------
* vco_core: the drawn core, hierarchy only
* ----------------------------------------------------------------------
* The gm cell, its tail mirror, the enable block (supply header, the tank's
* common-mode hold while disabled, the enable order), the distributed-bias
* varactor array and the 3-bit band bank on the tank nodes OUTP and OUTN.
* The inductor, the clock buffers, the flip-flop load and the estimated wire
* loads stay outside the core (spice/vco_top.spice).
* Ports: OUTP OUTN tank; VCTRL control (0.3-1.5 V, KVCO < 0); VREF 1.2 V
* reference of the varactor offset ladder; IREF 100 uA into the tail mirror;
* EN enable (rail level); B0-B2 band code (static, rail level, code 7 the
* lowest band); VDD 1.62-1.98 V; VSS.
.subckt vco_core OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 VDD VSS
XGM   OUTP OUTN TAIL VP VDD VSS vco_gm
XTAIL TAIL IREF END VDD VSS vco_tail
XEN   OUTP OUTN EN VP END VDD VSS vco_enable
XVAR  OUTP OUTN VCTRL VREF VDD VSS vco_varactor_array
XBANK OUTP OUTN B0 B1 B2 VDD VSS vco_band_bank
.ends vco_core
