Mode change bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2
.param tsettle=20n spacing=5 changes=16 step_fraction=0.05

* Change times
* Successive changes lie spacing q3 periods and half an input period apart. Each direction then
* steps by an eighth of a q3 period from one change to the next, and lands at eight phases.
.param gap={(8*spacing + 0.5)/fin} tfirst={tsettle + 16/fin}
.csparam fin={fin} vth={vdd/2} tsettle={tsettle} changes={changes} gap={gap} tfirst={tfirst}
.csparam tstep={0.01/fin} tmax={step_fraction/fin} tstop={tfirst + changes*gap}

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* div8 toggled through a kit inverter, low first
vmode mode 0 pulse({vdd} 0 {tfirst} 50p 50p {gap - 50p} {2*gap})
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

.control
set num_threads=1
save v(out) v(div8) v(xdut.q2p) v(xdut.q2n) v(xdut.selp) v(xdut.seln)
echo "mode_change: transient to $&tstop s, $&changes changes of div8"
tran $&tstep $&tstop 0 $&tmax

let q2 = v(xdut.q2p) - v(xdut.q2n)
let sel = v(xdut.selp) - v(xdut.seln)
let valid = 1

* Time the changes of div8
let tchange = vector(changes)*0 - 1
let k = 0
while k < changes
  let tc = -1
  let count = k + 1
  meas tran tc when v(div8)=$&vth cross=$&count
  let tchange[k] = tc
  let k = k + 1
end
if vecmin(tchange) le 0
  echo "mode_change: div8 changed fewer than $&changes times"
  let valid = 0
end

* Time every crossing of out
* A correct output crosses at most once an input period, so more crossings than that mean chatter.
* meas interpolates a crossing inside the step that spans it, which may start before from=, so each
* search starts one step cap after the last edge to pass it.
let most = floor((tstop - tsettle)*fin) + 2
let edges = vector(most)*0
let found = 0
let tfrom = tsettle
let chatter = 0
while valid
  let edge = -1
  meas tran edge when v(out)=$&vth cross=1 from=$&tfrom
  if edge le tfrom
    break
  end
  if found ge most
    let chatter = 1
    break
  end
  let edges[found] = edge
  let found = found + 1
  let tfrom = edge + tmax
end
if chatter
  echo "mode_change: out crosses more than once an input period"
  let valid = 0
end
if found lt 4
  echo "mode_change: out has $&found crossings"
  let valid = 0
end

* Check that out runs to the end
if valid
  let tlast_edge = edges[found - 1]
  if tlast_edge lt tstop - 8/fin
    echo "mode_change: out stopped at $&tlast_edge s"
    let valid = 0
  end
end

* Shortest high or low pulse
let shortest = 1
if valid
  let i = 0
  while i lt found - 1
    let width = edges[i + 1] - edges[i]
    if width lt shortest
      let shortest = width
    end
    let i = i + 1
  end
  let min_pulse_ratio = shortest/(2/fin)
  echo "min_pulse_ratio = $&min_pulse_ratio"
end

* Settle time of each change
* The settle edge is the earliest rising edge after the change from which every rising edge up to the
* next change lies the new ratio's period after the one before. At least two such periods must follow.
let worst_settle = -1
let settled = valid
let j = 0
while valid and j lt changes
  let tc = tchange[j]
  let tnext = tstop
  if j lt changes - 1
    let tnext = tchange[j + 1]
  end
  let tafter = tc + 0.2n
  meas tran level find v(div8) at=$&tafter
  let ratio = 4
  if level gt vth
    let ratio = 8
  end

  * Collect the rising edges between the changes
  let rises = vector(found)*0
  let count = 0
  let tfrom = tc
  while count lt found
    let rise = -1
    meas tran rise when v(out)=$&vth rise=1 from=$&tfrom
    if rise le tfrom or rise gt tnext
      break
    end
    let rises[count] = rise
    let count = count + 1
    let tfrom = rise + tmax
  end

  * Walk back from the last period while each keeps the new ratio
  let start = count - 1
  while start gt 0
    let period = rises[start] - rises[start - 1]
    if abs(period - ratio/fin) ge 0.5/fin
      break
    end
    let start = start - 1
  end
  let ok = (count - 1 - start ge 2)
  if ok
    let ok = rises[count - 1] ge tnext - (ratio + 0.5)/fin
  end
  if ok
    let periods = (rises[start] - tc)/(8/fin)
    echo "mode_change: change $&j to divide-by-$&ratio settled after $&periods periods"
    if periods gt worst_settle
      let worst_settle = periods
    end
  else
    echo "mode_change: change $&j to divide-by-$&ratio never settled"
    let settled = 0
  end
  let j = j + 1
end
if settled
  let settle_periods = worst_settle
  echo "settle_periods = $&settle_periods"
end

* Delay from q2's falling crossing to the select's crossing
let worst_delay = -1
let crossed = valid
let j = 0
while valid and j lt changes
  let tc = tchange[j]
  let tsel = -1
  meas tran tsel when sel=0 cross=1 from=$&tc
  let tq2 = -1
  if tsel gt tc
    let tlook = tsel - 4/fin
    meas tran tq2 when q2=0 fall=1 from=$&tlook
  end
  if tq2 gt 0 and tq2 lt tsel
    let delay = tsel - tq2
    if delay gt worst_delay
      let worst_delay = delay
    end
  else
    echo "mode_change: no select crossing after change $&j"
    let crossed = 0
  end
  let j = j + 1
end
if crossed
  let changeover_ps = 1e12*worst_delay
  echo "changeover_ps = $&changeover_ps"
end

* Write div8 and out around the first two changes for the datasheet
if valid
  let twrite = tchange[0] - 16/fin
  let rows = floor((tchange[1] + 32/fin - twrite)/20p)
  let spacing_write = 20p
  set run = $curplot
  setplot new
  let time = vector({$run}.rows)*{$run}.spacing_write + {$run}.twrite
  setscale time
  let div8 = interpolate({$run}.v(div8))
  let out = interpolate({$run}.v(out))
  set wr_singlescale
  set wr_vecnames
  wrdata mode_change.txt div8 out
  setplot $run
end
.endc
.end
