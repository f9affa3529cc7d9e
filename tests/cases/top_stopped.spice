* Stopped stand-in, its output parked at mid-rail
.subckt isspra_top vdd vss inp inn iref div8 out
rhigh vdd out 20k
rlow out vss 10k
* vddq, which the start-up bench reads
rvddqhigh vdd vddq 1k
rvddqlow vddq vss 4k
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
