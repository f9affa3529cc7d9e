Swing bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
* Drive at 1 Vpp, so the buffer's clock is flat where each latch is read. At 200 mVpp it is still
* rising there, and the charging current of each tail node adds up to 2% to the load drops.
.param vdd=1.8 fin=0.5e9 vin=1.0
.param tramp=0.5u tread=1u halves=20
.csparam fin={fin} halves={halves} tstep={0.01/fin}
.csparam tread={ceil(tread*2*fin)/(2*fin)} tstop={ceil(tread*2*fin)/(2*fin) + (halves + 1.5)/(2*fin)}

* Sources
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Device under test
xdut vdd 0 inp inn iref 0 out isspra_top
cload out 0 50f

* Start with vbn discharged
* A loop of the wrong sign sits at its balance point forever when started from an operating
* point, so the supply is ramped from zero and the loop must find its state on its own.
.ic v(xdut.vbn)=0

* Kick each divider during the ramp
* A simulated start has no noise to leave the balanced state, so 1 fC pulses on one output of
* each stage stand in for it.
ikicka 0 xdut.ck2p pwl(0 0 0.25u 0 0.2501u 10u 0.2502u 0 0.4u 0 0.4001u 10u 0.4002u 0)
ikickb 0 xdut.q2p pwl(0 0 0.25u 0 0.2501u 10u 0.2502u 0 0.4u 0 0.4001u 10u 0.4002u 0)

.control
set num_threads=1
save v(vdd) v(iref) v(xdut.rep) v(xdut.xdiv2a.top)
save v(xdut.xdiv2a.mp) v(xdut.xdiv2a.mn) v(xdut.ck2p) v(xdut.ck2n)
save v(xdut.xdiv2b.mp) v(xdut.xdiv2b.mn) v(xdut.q2p) v(xdut.q2n)
save v(xdut.xdiv2a.mtail) v(xdut.xdiv2a.stail) v(xdut.xdiv2b.mtail) v(xdut.xdiv2b.stail)
save @m.xdut.xbias.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
echo "swing: ramping vdd with vbn discharged, transient to $&tstop s"
tran $&tstep $&tstop 0 $&tstep uic

* Check that the replica loop has settled
let replica = v(vdd) - v(xdut.rep)
let tend = tstop - 0.25/fin
let tearly = tread - 200n
meas tran replica_end find replica at=$&tend
meas tran replica_early find replica at=$&tearly
let loop_settled = abs(replica_end - replica_early) lt 0.01*replica_end
if loop_settled = 0
  echo "swing: replica drop moved from $&replica_early V to $&replica_end V in the last 200 ns, loop not settled"
end

* Saturation voltage of the replica tail, which every latch tail copies at the same density
let saturation = @m.xdut.xbias.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat = saturation[length(saturation) - 1]

* Find the div2b clock edges
* Each latch is read at the end of a half period of its own clock, where it has settled. div2a is
* clocked at every input zero crossing, div2b only where div2a's slave flips, and right after such
* a flip div2b's outputs still carry a few percent of their own change.
let edge_after = vector(halves)
let previous = 0
let j = 0
while j le halves
  let t = tread + (j + 0.85)/(2*fin)
  meas tran slave_p find v(xdut.ck2p) at=$&t
  meas tran slave_n find v(xdut.ck2n) at=$&t
  let now = slave_p gt slave_n
  if j gt 0
    let edge_after[j - 1] = now ne previous
  end
  let previous = now
  let j = j + 1
end

* Read each latch just before its clock edges
* The drops from the top of the loads are summed, which gives I R whatever the off side carries.
let swings = vector(4)
let tails = vector(4)
let passed = vector(4)
let i = 0
while i < 4
  if i = 0
    let dropp = v(xdut.xdiv2a.top) - v(xdut.xdiv2a.mp)
    let dropn = v(xdut.xdiv2a.top) - v(xdut.xdiv2a.mn)
    let tail = v(xdut.xdiv2a.mtail)
  end
  if i = 1
    let dropp = v(xdut.xdiv2a.top) - v(xdut.ck2p)
    let dropn = v(xdut.xdiv2a.top) - v(xdut.ck2n)
    let tail = v(xdut.xdiv2a.stail)
  end
  if i = 2
    let dropp = v(vdd) - v(xdut.xdiv2b.mp)
    let dropn = v(vdd) - v(xdut.xdiv2b.mn)
    let tail = v(xdut.xdiv2b.mtail)
  end
  if i = 3
    let dropp = v(vdd) - v(xdut.q2p)
    let dropn = v(vdd) - v(xdut.q2n)
    let tail = v(xdut.xdiv2b.stail)
  end

  * Sample the drops and the tail, and count the output flips
  let total = 0
  let count = 0
  let tail_low = 10
  let decided = 1
  let settled = 1
  let regular = 1
  let flips = 0
  let last_flip = -1
  let side = 0
  let j = 0
  while j < halves
    let read = 1
    if i ge 2
      let read = edge_after[j]
    end
    if read
      let t = tread + (j + 0.85)/(2*fin)
      let tbefore = t - 0.05/fin
      meas tran dp find dropp at=$&t
      meas tran dn find dropn at=$&t
      meas tran dp_before find dropp at=$&tbefore
      meas tran dn_before find dropn at=$&tbefore
      meas tran vtail find tail at=$&t
      let sum = dp + dn
      let total = total + sum
      if vtail lt tail_low
        let tail_low = vtail
      end

      * A decided latch carries under 5% of its tail on the high side
      let low_drop = dp
      let high_drop = dn
      if dn lt dp
        let low_drop = dn
        let high_drop = dp
      end
      if low_drop ge 0.05*high_drop
        let decided = 0
      end
      if abs(sum - dp_before - dn_before) ge 0.02*sum
        let settled = 0
      end

      * Each latch flips once every two of its clock half periods
      let now = 1
      if dp gt dn
        let now = -1
      end
      if count gt 0
        if now ne side
          if last_flip ge 0
            if count - last_flip ne 2
              let regular = 0
            end
          end
          let last_flip = count
          let flips = flips + 1
        end
      end
      let side = now
      let count = count + 1
    end
    let j = j + 1
  end
  if flips lt floor((count - 1)/2) - 1
    let regular = 0
  end
  if count lt 4
    let regular = 0
  end

  let swings[i] = 0
  if count gt 0
    let swings[i] = 1e3*total/count
  end
  let tails[i] = tail_low
  let passed[i] = decided & settled & regular
  let swing_now = swings[i]
  if passed[i] = 0
    echo "swing: latch $&i not running cleanly: decided $&decided, settled $&settled, $&flips flips in $&count reads, regular $&regular, mean drop $&swing_now mV"
  end
  let i = i + 1
end

* Print every latch only when all four run and the loop has settled
let every = loop_settled & passed[0] & passed[1] & passed[2] & passed[3]
if every
  let i = 0
  while i < 4
    let swing_mv = swings[i]
    let tail_mv = 1e3*tails[i]
    let headroom_mv = 1e3*(tails[i] - vdsat)
    echo "swing_mv = $&swing_mv"
    echo "tail_mv = $&tail_mv"
    echo "headroom_mv = $&headroom_mv"
    let i = i + 1
  end
  let vdsat_mv = 1e3*vdsat
  let replica_mv = 1e3*replica_end
  echo "vdsat_mv = $&vdsat_mv"
  echo "replica_mv = $&replica_mv"
end

* Reference drop beside it
meas tran target find v(vdd) at=$&tend
meas tran bottom find v(iref) at=$&tend
let target_mv = 1e3*(target - bottom)
echo "target_mv = $&target_mv"
.endc
.end
