* ----------------------------------------------------------------------
* vco_top: the whole VCO as a PLL sees it
* ----------------------------------------------------------------------
* vco_top: arete-vco as a PLL sees it (hierarchy only)
*
* The core (drawn: sign-off simulates its extraction), the 2 nH tank
* inductor (a lumped model: it is not drawn), the clock buffer on OUTP
* driving an
* estimated clock wire and the clock pin of one sky130_fd_sc_hd__dfxtp_1
* (D tied low: at 2.4 GHz a toggling flop can't meet its own clock-to-Q, so
* it is a load, not a divider), and a replica buffer on OUTN with an equal
* wire and flop load, which keeps the tank's two sides loaded alike.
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
