* Divide-by-4 stand-in with a 60% duty cycle at the half-supply crossing
.subckt isspra_top vdd vss inp inn iref div8 out
vout out vss pulse(0 {vdd} {1.3/fin} 20p 20p {2.4/fin-20p} {4/fin})
rsupply vdd vss 900
* Divider nets that the duty bench kicks
rck2p ck2p vss 1k
rck2n ck2n vss 1k
rq2p q2p vss 1k
rq2n q2n vss 1k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top

* Kit inverter that drives div8
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = v(VPWR, VGND)*(v(A, VGND) < 0.5*v(VPWR, VGND) ? 1 : 0)
.ends sky130_fd_sc_hd__inv_1
