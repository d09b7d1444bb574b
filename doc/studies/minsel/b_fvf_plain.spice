* Candidate B: M2 common-gate in a flipped follower with M7 (the VB loop), cascodes on M2 and M3 only,
* standard-threshold PMOS mirror.
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
XMVB IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
XMVC IBC IBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4
XM2 D2 IBN VB VSS sky130_fd_pr__nfet_01v8 w=10 l=2
XMC2 IN1 IBC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XM7 VB IN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XM3 D3 IBN IN2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2
XMC3 OUT IBC D3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XM1 D1 G1 IN2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2
XM5 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
XM6 G1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
XM4 G1 G1 VB VSS sky130_fd_pr__nfet_01v8 w=10 l=2
XM8 VDD IBC G1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
.ends minsel
