* One operating point between table grid points
VD d 0 0.925
VG g 0 0.7125
VB b 0 -0.1
XDUT d g 0 b nfet_point
.control
op
let id_ua = -i(vd) * 1e6
print id_ua
let gm_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
print gm_us
let gds_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds] * 1e6
print gds_us
.endc
.end
