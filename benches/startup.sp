Replica bias start-up from a supply ramp

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
* toff = 0 starts from every node discharged. toff > 0 is a power cycle: vdd ramps up in 1 us,
* stays on for 2 us, falls to 0 V in 10 ns, stays off for toff and comes back with the same 1 us
* ramp, from whose start (tstart) every figure is timed.
.param vdd=1.8 fin=0.5e9 vin=0.2 ratio=4 toff=0
.param tdown={toff > 0 ? 3u : 1} tback={tdown + 10n + max(toff, 1n)}
.csparam period_in={1/fin} ratio={ratio} toff={toff} tstart={toff > 0 ? tback : 0}

* Sources
* Without a power cycle, every corner of the pwl after the first ramp lies past the end of the run.
vsup vdd 0 pwl(0 0 1u {vdd} {tdown} {vdd} {tdown + 10n} 0 {tback} 0 {tback + 1u} {vdd})
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Mode select through a kit inverter on the ramping supply, as the user's logic drives div8
emode mode 0 vdd 0 {ratio == 8 ? 0 : 1}
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

* Start with vbn discharged
.ic v(xdut.vbn)=0

* Kick each divider during each ramp
* A simulated start is exactly symmetric and has no noise to leave the balanced state,
* so three 1 fC pulses on one output of each stage stand in for it, in the return ramp too.
* vkick carries the pulses in volts, and each kick source turns them into amperes.
.param tkick={toff > 0 ? tback : 1}
vkick kick 0 pwl(0 0 0.5u 0 0.5001u 10u 0.5002u 0 0.75u 0 0.7501u 10u 0.7502u 0 1u 0 1.0001u 10u 1.0002u 0
+ {tkick + 0.5u} 0 {tkick + 0.5001u} 10u {tkick + 0.5002u} 0 {tkick + 0.75u} 0 {tkick + 0.7501u} 10u
+ {tkick + 0.7502u} 0 {tkick + 1u} 0 {tkick + 1.0001u} 10u {tkick + 1.0002u} 0)
gkicka 0 xdut.ck2p kick 0 1
gkickb 0 xdut.q2p kick 0 1

* Measures
.control
set num_threads=1
save v(vdd) v(out) v(xdut.rep) v(xdut.vbn) v(xdut.vddq)

* Refuse a negative off time
if toff < 0
  echo "startup: toff = $&toff s is negative, no settle time"
  quit 1
end

* Ramp the supply
* The run pauses 3 us after the timed ramp starts, which leaves a settle time up to the 2000 ns
* limit its 10 output periods. Where the later of the two settles has not been seen out by then,
* it goes on in steps of 2 us up to 9 us after that start, so that a late settle still gives a figure.
let tcheck = tstart + 3u
let tlast = tstart + 9u
let tguard = 1u
if toff > 0
  echo "startup: power cycle, vdd off for $&toff s, timed ramp from $&tstart s"
end
echo "startup: ramping vdd, transient to $&tcheck s"
stop when time > $&tcheck
tran 50p $&tlast 0 50p uic
echo "startup: measuring the replica swing, vddq and the output edges"

* Find the supply at 90% in the timed ramp
let vfinal = v(vdd)[length(v(vdd)) - 1]
let half = vfinal/2
let level90 = 0.9*vfinal
let t90 = -1
meas tran t90 when v(vdd)=$&level90 rise=1 td=$&tstart
if t90 < tstart
  echo "startup: the supply never reached 90% in the timed ramp, no settle time"
  quit 1
end

let measuring = 1
while measuring
  let tstop = time[length(time) - 1]
  let swing = v(vdd) - v(xdut.rep)
  let rail = v(xdut.vddq)
  let t_final = tstop - 40n
  let t_before = tstop - tguard
  let t_before_end = t_before + 40n

  * Take each final value as the mean of the last 40 ns, and find the last exit from its 2% band,
  * which must end inside it
  foreach signal swing rail
    let final_$signal = 0
    let before_$signal = 0
    meas tran final_$signal avg $signal from=$&t_final to=$&tstop
    meas tran before_$signal avg $signal from=$&t_before to=$&t_before_end
    let band = abs($signal - final_$signal) - 0.02*final_$signal
    let exit_$signal = -1
    meas tran exit_$signal when band=0 cross=last
    if band[length(band) - 1] > 0
      let exit_$signal = -1
    end

    * Seen out: the exit lies a microsecond and 10 output periods before the end, over which the
    * signal moved by under a fifth of its band
    let moved = abs(final_$signal - before_$signal)
    let seen_$signal = 1
    if (exit_$signal lt 0) | (exit_$signal gt tstop - tguard - 10*ratio*period_in)
      let seen_$signal = 0
    end
    if moved gt 0.2*0.02*final_$signal
      let seen_$signal = 0
    end
  end
  let seen_out = seen_swing & seen_rail
  let t_exit = exit_swing
  if exit_rail gt t_exit
    let t_exit = exit_rail
  end
  if (exit_swing lt 0) | (exit_rail lt 0)
    let t_exit = -1
  end

  * Go on while a settle is not seen out
  if seen_out | (tstop ge tlast - 1n)
    let measuring = 0
  else
    let tcheck = tstop + 2u
    echo "startup: settle not seen out by $&tstop s, transient on to $&tcheck s"
    delete all
    stop when time > $&tcheck
    resume
  end
end

* Check 8 output cycles after the first rising edge past the later exit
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

* Print the settle times only for a dividing output
* Each is counted from the supply's 90% point, and is zero where it came before it. Where the
* run ended before a settle was seen out, the figure is the time to the end of the run, a
* lower bound.
let vbn_final = v(xdut.vbn)[length(v(xdut.vbn)) - 1]
let swing_mv = 1000*final_swing
echo "startup: final vbn $&vbn_final V, replica swing $&swing_mv mV, vddq $&final_rail V"
if ok > 0
  if seen_out = 0
    echo "startup: settle not seen out by the end of the run at $&tstop s, figures are lower bounds"
  end
  let settle_swing_ns = 1e9*(exit_swing - t90)
  let settle_rail_ns = 1e9*(exit_rail - t90)
  if seen_swing = 0
    let settle_swing_ns = 1e9*(tstop - t90)
  end
  if seen_rail = 0
    let settle_rail_ns = 1e9*(tstop - t90)
  end
  if settle_swing_ns < 0
    let settle_swing_ns = 0
  end
  if settle_rail_ns < 0
    let settle_rail_ns = 0
  end
  let settle_ns = settle_swing_ns
  if settle_rail_ns > settle_ns
    let settle_ns = settle_rail_ns
  end
  echo "settle_ns = $&settle_ns"
  echo "settle_swing_ns = $&settle_swing_ns"
  echo "settle_rail_ns = $&settle_rail_ns"
else
  echo "output not dividing after the swing and vddq settled, no settle time"
end
.endc

.end
