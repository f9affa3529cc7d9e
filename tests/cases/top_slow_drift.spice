* Stand-in whose output period is 1% long, so its edges drift out of the window
.subckt isspra_top vdd vss inp inn iref div8 out
vout out vss pulse(0 {vdd} {1.3/fin} 20p 20p {2/fin-20p} {4.04/fin})
rsupply vdd vss 1.8k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top

* Kit inverter that drives div8
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = v(VPWR, VGND)*(v(A, VGND) < 0.5*v(VPWR, VGND) ? 1 : 0)
.ends sky130_fd_sc_hd__inv_1
