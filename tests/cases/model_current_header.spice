* Stand-in header: an ideal inverter in place of the PDK's cell, and no device models

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
bout Y VGND v = v(A, VGND) > 0.5 * v(VPWR, VGND) ? 0 : v(VPWR, VGND)
.ends sky130_fd_sc_hd__inv_1
