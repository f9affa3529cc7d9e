Duty bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=1.6e9 vin=0.2 ratio=4

* Settle time
* The converter's gates hold the divider's static level across their coupling caps after the operating
* point, and the difference decays through the gate bias resistors with a time constant of up to 28 ns
* (ss_cold) at any input frequency. Measuring starts after five of them.
.param tsettle=150n
.csparam tsettle={tsettle} fin={fin} ratio={ratio}
.tran 2p {tsettle + 34*ratio/fin} 0 20p

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Mode select through a kit inverter, as the user's logic drives div8
vmode mode 0 {ratio == 8 ? 0 : vdd}
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

* Kick the dividers
* The input is zero at the operating point, so both stages would otherwise start balanced and may stay so.
.ic v(xdut.ck2p)={vdd-0.35} v(xdut.ck2n)={vdd-0.45} v(xdut.q2p)={vdd-0.15} v(xdut.q2n)={vdd-0.25}

.control
save v(out) v(vdd) i(vsup) v(xdut.xd2s.gn)
run

* Find 33 rising and 32 falling edges
echo "measuring out from $&tsettle s"
let vhalf = 0.5*v(vdd)[0]
let rises = vector(33)*0 - 1
let falls = vector(32)*0 - 1
let k = 0
while k < 33
  let edge = -1
  let count = k + 1
  meas tran edge when v(out)=$&vhalf rise=$&count from=$&tsettle
  let rises[k] = edge
  let k = k + 1
end
let tfirst = rises[0]
let k = 0
while k < 32
  let edge = -1
  let count = k + 1
  meas tran edge when v(out)=$&vhalf fall=$&count from=$&tfirst
  let falls[k] = edge
  let k = k + 1
end

let found = (vecmin(rises) gt 0) & (vecmin(falls) gt 0)
if found
  * Average the duty over two windows of 16 periods
  let high1 = 16*mean(falls[0,15]) - 16*mean(rises[0,15])
  let high2 = 16*mean(falls[16,31]) - 16*mean(rises[16,31])
  let duty1 = 100*high1/(rises[16] - rises[0])
  let duty2 = 100*high2/(rises[32] - rises[16])
  let drift = duty2 - duty1

  * Check that out runs at fin/ratio
  let period1 = (rises[16] - rises[0])/16
  let period2 = (rises[32] - rises[16])/16
  let divided = (abs(period1*fin/ratio - 1) lt 0.01) & (abs(period2*fin/ratio - 1) lt 0.01)

  * Report the later average only when settled
  * At 1.6 GHz the windows start 40 ns apart when dividing by 4 and 80 ns apart when dividing by 8,
  * 1.4 and 2.9 of the gates' longest time constant (28 ns). A change of 0.2 points between them then
  * leaves the later one within 0.07 points of its final value dividing by 4 and within 0.02 points
  * dividing by 8.
  if divided = 0
    echo "out period $&period2 s is not $&ratio/fin"
  else
    if abs(drift) le 0.2
      echo "duty_pct = $&duty2"
    else
      echo "duty not settled: $&duty1 then $&duty2 percent"
    end
  end
  echo "duty_drift_pct = $&drift"

  * Mean converter input level
  let tfrom = rises[0]
  let tmid = rises[16]
  let tto = rises[32]
  let gate = -1
  meas tran gate avg v(xdut.xd2s.gn) from=$&tmid to=$&tto
  if gate gt 0
    let trip = 1000*gate
    echo "trip_mv = $&trip"
  end

  * Mean supply current
  let supply = 1
  meas tran supply avg i(vsup) from=$&tfrom to=$&tto
  if supply lt 0
    let idd = -1000*supply
    echo "idd_ma = $&idd"
  end
else
  echo "fewer than 33 output periods after $&tsettle s"
end
.endc

.end
