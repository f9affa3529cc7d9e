Swing bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
* Drive at 1 Vpp, so the buffer's clock is flat where each latch is read. At 200 mVpp it is still
* rising there, and the charging current of each tail node adds up to 2% to the load drops.
.param vdd=1.8 fin=0.5e9 vin=1.0
.param tramp=0.5u tread=1u halves=32
.csparam fin={fin} halves={halves} tstep={0.01/fin} tmax={0.05/fin}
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
ikickc 0 xdut.q3p pwl(0 0 0.25u 0 0.2501u 10u 0.2502u 0 0.4u 0 0.4001u 10u 0.4002u 0)

.control
set num_threads=1
save v(vdd) v(iref) v(xdut.rep) v(xdut.xdiv2a.top)
save v(xdut.xdiv2a.mp) v(xdut.xdiv2a.mn) v(xdut.ck2p) v(xdut.ck2n)
save v(xdut.xdiv2b.mp) v(xdut.xdiv2b.mn) v(xdut.q2p) v(xdut.q2n)
save v(xdut.xdiv2a.mtail) v(xdut.xdiv2a.stail) v(xdut.xdiv2b.mtail) v(xdut.xdiv2b.stail)
save v(xdut.xdiv2c.mp) v(xdut.xdiv2c.mn) v(xdut.q3p) v(xdut.q3n) v(xdut.xdiv2c.mtail) v(xdut.xdiv2c.stail)
save v(xdut.xselect.lp) v(xdut.xselect.ln) v(xdut.xselect.mp) v(xdut.xselect.mn) v(xdut.selp) v(xdut.seln)
save v(xdut.xselect.ltail) v(xdut.xselect.mtail) v(xdut.xselect.stail)
save v(xdut.qp) v(xdut.qn) v(xdut.xmux.mtail)
save @m.xdut.xbias.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
echo "swing: ramping vdd with vbn discharged, transient to $&tstop s"
tran $&tstep $&tstop 0 $&tmax uic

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

* Find the clock edges of div2b and of the q2-clocked blocks
* Each latch is read at the end of a half period of its own clock, where it has settled. div2a is
* clocked at every input zero crossing, div2b only where div2a's slave flips, and right after such
* a flip div2b's outputs still carry a few percent of their own change. div2c, the mux and the
* select are read where q2 flips.
let edge_after = vector(halves)
let q2_after = vector(halves)
let previous = 0
let previous_q2 = 0
let j = 0
while j le halves
  let t = tread + (j + 0.85)/(2*fin)
  meas tran slave_p find v(xdut.ck2p) at=$&t
  meas tran slave_n find v(xdut.ck2n) at=$&t
  meas tran second_p find v(xdut.q2p) at=$&t
  meas tran second_n find v(xdut.q2n) at=$&t
  let now = slave_p gt slave_n
  let now_q2 = second_p gt second_n
  if j gt 0
    let edge_after[j - 1] = now ne previous
    let q2_after[j - 1] = now_q2 ne previous_q2
  end
  let previous = now
  let previous_q2 = now_q2
  let j = j + 1
end

* Read each latch just before its clock edges
* The drops from the top of the loads are summed, which gives I R whatever the off side carries.
* The latches are div2a's, div2b's and div2c's masters and slaves, the select's three and the mux.
let latches = 10
let swings = vector(latches)
let tails = vector(latches)
let passed = vector(latches)
let i = 0
while i < latches
  * Reads a flip apart: two in a divider, one in the mux, none in the select while div8 stays low
  let spacing = 2
  let clocked_by = 0
  if i ge 2
    let clocked_by = 1
  end
  if i ge 4
    let clocked_by = 2
  end
  if i ge 6
    let spacing = 0
  end
  if i = 9
    let spacing = 1
  end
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
  if i = 4
    let dropp = v(vdd) - v(xdut.xdiv2c.mp)
    let dropn = v(vdd) - v(xdut.xdiv2c.mn)
    let tail = v(xdut.xdiv2c.mtail)
  end
  if i = 5
    let dropp = v(vdd) - v(xdut.q3p)
    let dropn = v(vdd) - v(xdut.q3n)
    let tail = v(xdut.xdiv2c.stail)
  end
  if i = 6
    let dropp = v(vdd) - v(xdut.xselect.lp)
    let dropn = v(vdd) - v(xdut.xselect.ln)
    let tail = v(xdut.xselect.ltail)
  end
  if i = 7
    let dropp = v(vdd) - v(xdut.xselect.mp)
    let dropn = v(vdd) - v(xdut.xselect.mn)
    let tail = v(xdut.xselect.mtail)
  end
  if i = 8
    let dropp = v(vdd) - v(xdut.selp)
    let dropn = v(vdd) - v(xdut.seln)
    let tail = v(xdut.xselect.stail)
  end
  if i = 9
    let dropp = v(vdd) - v(xdut.qp)
    let dropn = v(vdd) - v(xdut.qn)
    let tail = v(xdut.xmux.mtail)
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
    if clocked_by = 1
      let read = edge_after[j]
    end
    if clocked_by = 2
      let read = q2_after[j]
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

      * Each latch flips once every spacing reads
      let now = 1
      if dp gt dn
        let now = -1
      end
      if count gt 0
        if now ne side
          if last_flip ge 0
            if count - last_flip ne spacing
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
  if spacing = 0
    let regular = regular & (flips = 0)
  else
    if flips lt floor((count - 1)/spacing) - 1
      let regular = 0
    end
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

* Print every latch only when all of them run and the loop has settled
let every = loop_settled & (vecmin(passed) = 1)
if every
  let i = 0
  while i < latches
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
