* ----------------------------------------------------------------------
* vco_top: the whole VCO as a PLL sees it
* ----------------------------------------------------------------------
* Hierarchy only: the core (drawn; sign-off simulates its extraction), the
* 2 nH tank inductor (a lumped model, not drawn), the clock buffer on OUTP
* driving an estimated clock wire and the clock pin of one
* sky130_fd_sc_hd__dfxtp_1 (D tied low: a load, not a divider, since a
* toggling flop can't meet its clock-to-Q at 2.4 GHz), and a replica
* buffer on OUTN with equal loads: both tank sides loaded alike.
* Ports: as vco_core, plus CLK, the buffered clock at the flop's pin.
.subckt vco_top OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD VSS
XCORE OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 VDD VSS vco_core
XL    OUTP OUTN vco_inductor
XBUFP OUTP CLK EN VDD VSS vco_buffer
XBUFN OUTN CLKR EN VDD VSS vco_buffer
XFF   CLK VSS VSS VSS VDD VDD QP sky130_fd_sc_hd__dfxtp_1
XFFR  CLKR VSS VSS VSS VDD VDD QR sky130_fd_sc_hd__dfxtp_1
* clock wire to the PLL's divider: 100 um of met2, 0.14 um wide, unshielded;
* 0.078 fF/um to substrate (Magic, the kit's rules): 7.8 fF, taken as 8 fF
CWC   CLK VSS 8f
* the replica's clock wire: equal load
CWCR  CLKR VSS 8f
.ends vco_top
