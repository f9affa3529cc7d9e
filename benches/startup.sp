Replica bias start-up from a supply ramp

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=0.5e9 vin=0.2 ratio=4
.csparam period_in={1/fin} ratio={ratio}

* Sources
vsup vdd 0 pwl(0 0 1u {vdd})
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Mode select through a kit inverter on the ramping supply, as the user's logic drives div8
vmode mode 0 pwl(0 0 1u {ratio == 8 ? 0 : vdd})
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

* Start with vbn discharged
.ic v(xdut.vbn)=0

* Kick each divider during the ramp
* A simulated start is exactly symmetric and has no noise to leave the balanced state,
* so three 1 fC pulses on one output of each stage stand in for it.
ikicka 0 xdut.ck2p pwl(0 0 0.5u 0 0.5001u 10u 0.5002u 0 0.75u 0 0.7501u 10u 0.7502u 0 1u 0 1.0001u 10u 1.0002u 0)
ikickb 0 xdut.q2p pwl(0 0 0.5u 0 0.5001u 10u 0.5002u 0 0.75u 0 0.7501u 10u 0.7502u 0 1u 0 1.0001u 10u 1.0002u 0)

* Measures
.control
set num_threads=1
save v(vdd) v(out) v(xdut.rep) v(xdut.vbn)

* Ramp the supply
* Run to 3 us so that a settle time up to the 2000 ns limit still has its 10 output periods.
let tstop = 3u
echo "startup: ramping vdd, transient to 3 us"
tran 50p $&tstop 0 50p uic
echo "startup: measuring the replica swing and the output edges"

* Find the supply at 90%
let vfinal = v(vdd)[length(v(vdd)) - 1]
let half = vfinal/2
let level90 = 0.9*vfinal
let t90 = -1
meas tran t90 when v(vdd)=$&level90 rise=1

* Take the final replica swing as the mean of the last 40 ns
let swing = v(vdd) - v(xdut.rep)
let swing_final = 0
let t_final = tstop - 40n
meas tran swing_final avg swing from=$&t_final to=$&tstop
let band = abs(swing - swing_final) - 0.02*swing_final

* Find the last exit from the 2% band, which must end inside it
let t_exit = -1
meas tran t_exit when band=0 cross=last
if band[length(band) - 1] > 0
  let t_exit = -1
end

* Check 8 output cycles after the first rising edge past the exit
let ok = 0
let t0 = -1
if t_exit > 0
  meas tran t0 when v(out)=$&half rise=1 td=$&t_exit
end
if t0 > 0
  if t_exit + 10*ratio*period_in <= tstop
    let ok = 1
  end
end
let k = 1
while k <= 8
  if ok > 0
    let edge = -1
    let count = k + 1
    meas tran edge when v(out)=$&half rise=$&count td=$&t_exit
    if abs(edge - t0 - ratio*k*period_in) >= period_in/2
      let ok = 0
    end
  end
  let k = k + 1
end

* Print the settle time only for a dividing output
let vbn_final = v(xdut.vbn)[length(v(xdut.vbn)) - 1]
let swing_mv = 1000*swing_final
echo "startup: final vbn $&vbn_final V, replica swing $&swing_mv mV"
if ok > 0
  let settle_ns = 1e9*(t_exit - t90)
  if settle_ns < 0
    let settle_ns = 0
  end
  echo "settle_ns = $&settle_ns"
else
  echo "output not dividing after the swing settled, no settle time"
end
.endc

.end
