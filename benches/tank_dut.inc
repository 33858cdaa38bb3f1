* ----------------------------------------------------------------------
* tank_dut: the frequency benches' VCO with buffer-input loads
* ----------------------------------------------------------------------
* Included by tuning, kvco, pushing and drift. The core with its
* inductor; each clock buffer's input as a MIM of its capacitance
* (design review R8: the buffers and flops stay in duty, current and
* start-up). Sources: benches/dut_sources.inc, included after it.
XCORE OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 VDD 0 vco_core
XL    OUTP OUTN vco_inductor
* buffer input: 2.85 um square, 16.2 fF (whole VCO matched, tt and ss_1v62_m20)
XCBP  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
XCBN  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
