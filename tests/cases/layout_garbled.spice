* A minsel with an instance line that lost its bulk and model
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
XM7 VB IN1 VSS w=2 l=2
.ends minsel
