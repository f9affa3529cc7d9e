* Divide-by-n stand-in whose odd periods are 2*shift longer than its even ones
.param shift=1p n=4
.subckt isspra_top vdd vss inp inn iref div8 out
vfirst first vss pulse(0 {vdd} {1.3/fin} 20p 20p {n/2/fin-20p} {2*n/fin})
vsecond second vss pulse(0 {vdd} {(1.3 + n)/fin + shift} 20p 20p {n/2/fin-20p} {2*n/fin})
bout out vss v = v(first, vss) + v(second, vss)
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
