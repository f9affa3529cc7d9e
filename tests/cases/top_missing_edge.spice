* Divide-by-4 stand-in that drops the 50th output pulse after the settle time at 2 GHz
.subckt isspra_top vdd vss inp inn iref div8 out
vout out gap pulse(0 {vdd} {1.3/fin} 20p 20p {2/fin-20p} {4/fin})
vgap gap vss pulse(0 {-vdd} {240.3/fin} 20p 20p {3.3/fin} 1)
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
