* A minsel whose nulling resistor lost its body terminal
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
XRZ CX VB sky130_fd_pr__res_high_po_0p35 l=50
.ends minsel
