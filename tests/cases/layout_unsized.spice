* A minsel whose first device has no entry in the sizing file
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
XM99 OUT IN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM7 VB IN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends minsel
