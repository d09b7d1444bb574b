* One nfet_01v8 at the table's width and L = 1 um
.subckt nfet_point D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=5 l=1
.ends nfet_point
