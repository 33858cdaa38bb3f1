* ----------------------------------------------------------------------
* top_dut: vco_top's parts, the core at the top level
* ----------------------------------------------------------------------
* Included by core and stress: the core, inductor, both clock buffers,
* flop loads and clock wires, as spice/vco_top.spice places them, with
* the core instanced here so that its inner nets, probed as
* xcore.<block>.<net>, map onto the extraction (sign-off maps them under
* a top-level instance only). Ground node VSS.
XCORE OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 VDD VSS vco_core
XL    OUTP OUTN vco_inductor
XBUFP OUTP CLK EN VDD VSS vco_buffer
XBUFN OUTN CLKR EN VDD VSS vco_buffer
XFF   CLK VSS VSS VSS VDD VDD QP sky130_fd_sc_hd__dfxtp_1
XFFR  CLKR VSS VSS VSS VDD VDD QR sky130_fd_sc_hd__dfxtp_1
* clock wires, as in vco_top
CWC   CLK VSS 8f
CWCR  CLKR VSS 8f
