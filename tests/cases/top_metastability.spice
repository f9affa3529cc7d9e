* Metastability stand-in: the first latch holds the offset of div8's change from a balance time
* and grows it with a set time constant after q3 rises, and out divides by 4 with an optional short pulse
.param tau=100p balance_offset=20p offset_scale=1p runt=0 runt_at=15n
.param tclose_standin={1.01n + ceil((tsettle + 8/fin - 1.01n)*fin/8)*8/fin}

.subckt isspra_top vdd vss inp inn iref div8 out

* q3 rises at 1 ns and every 8/fin after
vq3 q3 vss pulse(0 1 1n 20p 20p {4/fin - 20p} {8/fin})
bq3p q3p vss v = {vdd} - 0.4 + 0.4*v(q3)
bq3n q3n vss v = {vdd} - 0.4*v(q3)

* First latch: follows div8 until the edge, then grows the held offset
bgrow grow vss v = (time < {tclose_standin}) ? (v(div8) > {vdd/2} ? 20 : -20) : ({tclose_standin + balance_offset} - {tbase} - {toffset})/{offset_scale}*exp(min((time - {tclose_standin})/{tau}, 50))
xselect vdd vss grow standin_first

* Divide-by-4 output with an optional high pulse of set width inside a low half period
vout divided vss pulse(0 {vdd} {1.3/fin} 20p 20p {2/fin-20p} {4/fin})
vrunt runt vss pulse(0 {runt > 0 ? vdd : 0} {runt_at + 2/fin} 1p 1p {runt} 1)
bout out vss v = max(v(divided), v(runt))
rsupply vdd vss 1.8k

* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top

.subckt standin_first vdd vss grow
blp lp vss v = {vdd} - 0.2 + 0.2*tanh(v(grow))
bln ln vss v = {vdd} - 0.2 - 0.2*tanh(v(grow))
.ends standin_first

* Kit inverter that drives div8
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = v(VPWR, VGND)*(v(A, VGND) < 0.5*v(VPWR, VGND) ? 1 : 0)
.ends sky130_fd_sc_hd__inv_1
