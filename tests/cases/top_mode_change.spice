* Mode change stand-in: ideal q2 and q3, the select as three switched samples of div8, an ideal mux
.param dc=100p dff=150p dff_up={dff} dff_down={dff} swap=0 stuck=0
.param glitch1=0 glitch1_at=100n glitch2=0 glitch2_at=300n stop_at=1

.subckt isspra_top vdd vss inp inn iref div8 out

* q2 rises at 1 ns and falls every 4/fin from 1 ns + 2/fin, q3 falls dc after every other q2 fall
vq2 q2 vss pulse(0 1 1n 20p 20p {2/fin - 20p} {4/fin})
vq3 q3 vss pulse(0 1 {1n + 2/fin + dc} 20p 20p {4/fin - 20p} {8/fin})
bq2p q2p vss v = {vdd} - 0.4 + 0.4*v(q2)
bq2n q2n vss v = {vdd} - 0.4*v(q2)

* First latch transparent while q3 is low, master while it is high, slave while it is low
* With swap set, the master and the slave take each other's phase.
bdata data vss v = (1 - {stuck})*v(div8)/{vdd}
bopen_first open_first vss v = 1 - v(q3)
bopen_master open_master vss v = {swap} ? 1 - v(q3) : v(q3)
bopen_slave open_slave vss v = {swap} ? v(q3) : 1 - v(q3)
sfirst data held_first open_first vss sample
cfirst held_first vss 1f
bfirst first vss v = v(held_first)
smaster first held_master open_master vss sample
cmaster held_master vss 1f
bmaster master vss v = v(held_master)
sslave master held_slave open_slave vss sample
cslave held_slave vss 1f
.model sample sw vt=0.5 vh=0 ron=1 roff=1e12

* Delay the select, rising and falling by their own times
bup_source up_source vss v = 2*v(held_slave)
rup_source up_source up_in 50
tup up_in vss up_out vss z0=50 td={dff_up}
rup_out up_out vss 50
bdown_source down_source vss v = 2*v(held_slave)
rdown_source down_source down_in 50
tdown down_in vss down_out vss z0=50 td={dff_down}
rdown_out down_out vss 50
bsel sel vss v = v(held_slave) > 0.5 ? v(up_out) : v(down_out)
bselp selp vss v = {vdd} - 0.4 + 0.4*v(sel)
bseln seln vss v = {vdd} - 0.4*v(sel)

* Mux, optional glitches of out, and a stop
vglitch1 glitch1 vss pulse(0 {glitch1 > 0} {glitch1_at} 1p 1p {glitch1} 1)
vglitch2 glitch2 vss pulse(0 {glitch2 > 0} {glitch2_at} 1p 1p {glitch2} 1)
bmux mux vss v = (time < {stop_at}) * {vdd} * abs((v(sel) > 0.5 ? v(q3) : v(q2)) - (v(glitch1) + v(glitch2) > 0.5 ? 1 : 0))
rout mux out 100
cout out vss 10f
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
