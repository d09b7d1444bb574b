* Candidate A: the plan's starting sketch. M2 and M4 are diodes on an ideal VB of 0.3 V, W/L 4/2.
* An ideal source stays in this study candidate only; no signed-off cell holds one.
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
VVB VB VSS 0.3
XM2 IN1 IN1 VB VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM4 G1 G1 VB VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM1 D1 G1 IN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM3 OUT IN1 IN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM5 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM6 G1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2
RIBN IBN VSS 500k
RIBC IBC VSS 500k
.ends minsel
