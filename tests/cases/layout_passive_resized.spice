* A minsel whose Miller capacitor is narrower than the sizing file gives
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
XM7 VB IN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
XCC IN1 CX sky130_fd_pr__cap_mim_m3_1 w=20 l=22
XRZ CX VB VSS sky130_fd_pr__res_high_po_0p35 l=50
.ends minsel
