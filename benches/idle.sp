Idle bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 tsettle=200n window=100n
.csparam vth={vdd/2} tsettle={tsettle} tstop={tsettle + window}

* Sources, inputs held at 0 V behind 50 ohm
vsup vdd 0 {vdd}
rsp inp 0 50
rsn inn 0 50
iiref iref 0 50u

* Device under test
xdut vdd 0 inp inn iref 0 out isspra_top
cload out 0 50f

* Kick the dividers
* With no clock the latches would otherwise rest balanced, which hides a divider that free-runs.
.ic v(xdut.ck2p)={vdd-0.35} v(xdut.ck2n)={vdd-0.45} v(xdut.q2p)={vdd-0.15} v(xdut.q2n)={vdd-0.25}

.control
save v(out) v(xdut.q2p) v(xdut.q2n) i(vsup)
echo "idle: transient to $&tstop s with the inputs at 0 V"
tran 10p $&tstop

* Count output edges and the divider's toggles after the settle time
let swing = v(out) - vth
let divider = v(xdut.q2p) - v(xdut.q2n)
let out_edges = 0
let divider_edges = 0
let tfrom = tsettle
while out_edges < 1000
  let edge = -1
  meas tran edge when swing=0 rise=1 from=$&tfrom
  if edge lt 0
    break
  end
  let out_edges = out_edges + 1
  let tfrom = edge + 10p
end
let tfrom = tsettle
while divider_edges < 1000
  let edge = -1
  meas tran edge when divider=0 rise=1 from=$&tfrom
  if edge lt 0
    break
  end
  let divider_edges = divider_edges + 1
  let tfrom = edge + 10p
end
echo "out_edges = $&out_edges"
echo "divider_edges = $&divider_edges"

* Levels of out and the mean supply current
let out_low = -1
let out_high = -1
let supply = 1
meas tran out_low min v(out) from=$&tsettle to=$&tstop
meas tran out_high max v(out) from=$&tsettle to=$&tstop
meas tran supply avg i(vsup) from=$&tsettle to=$&tstop
if supply lt 0
  let out_low_v = out_low
  let out_high_v = out_high
  let idd_ma = -1000*supply
  echo "out_low_v = $&out_low_v"
  echo "out_high_v = $&out_high_v"
  echo "idd_ma = $&idd_ma"
end
.endc

.end
