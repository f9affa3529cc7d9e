Select metastability bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2
.param tsettle=10n steps=22 window=0.3n
.param tbase=1 toffset=0 tchange={tbase + toffset}
.csparam fin={fin} vth={vdd/2} tsettle={tsettle} steps={steps} window={window} tstep={0.01/fin}

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* div8 raised once through a kit inverter
vmode mode 0 pwl(0 {vdd} {tchange} {vdd} {tchange + 50p} 0)
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

.control
set num_threads=1
save v(out) v(div8) v(xdut.q3p) v(xdut.q3n) v(xdut.xselect.lp) v(xdut.xselect.ln)

* Keep the search state outside the runs
* Vectors made before the first transient outlive every later run.
let tclose = -1
let tbase = 0
let tstop = 0
let tread = 0
let early = 0
let late = 0
let longest = 0
let shortest = 1
let step = 0
let middle = 0

* Find a rising edge of q3 with div8 held low
* The first latch closes there. Later runs stop three q3 periods after it, which covers a change
* taken at this edge or at the next one.
let tprobe = tsettle + 24/fin
echo "metastability: finding q3's rising edge, transient to $&tprobe s"
tran $&tstep $&tprobe
let q3 = v(xdut.q3p) - v(xdut.q3n)
let tfrom = tsettle + 8/fin
let rising = -1
meas tran rising when q3=0 rise=1 from=$&tfrom
if rising le 0
  echo "metastability: q3 does not toggle"
  quit
end
let tclose = rising
let tstop = tclose + 24/fin
let tread = tclose + 3.5/fin
echo "metastability: q3 rises at $&tclose s"

* Place div8's change as an offset from the edge
* Parameters pass through six digits, so the edge is set once and only the offset is bisected.
alterparam tbase = $&tclose
let digit = 10^(floor(log10(tclose)) - 5)
let tbase = digit*floor(tclose/digit + 0.5)

* Bisect div8's change against that edge
* A change that reaches the first latch before it closes is taken at this edge, a later one at the
* next. Each run records how long the latch takes after closing to reach half its swing.
let early = tclose - tbase - window
let late = tclose - tbase + window
while step lt steps
  let middle = (early + late)/2
  alterparam toffset = $&middle
  reset
  tran $&tstep $&tstop
  let held = v(xdut.xselect.lp) - v(xdut.xselect.ln)
  let split = abs(held)

  * Read the decision and the resolution time
  meas tran decision find held at=$&tread
  let resolved = -1
  meas tran resolved when split=0.2 rise=1 from=$&tclose
  let resolve = 0
  if resolved gt tclose and resolved lt tread
    let resolve = resolved - tclose
  end
  if resolve gt longest
    let longest = resolve
  end

  * Shortest pulse of out from one q3 period before the edge
  let tfrom = tclose - 8/fin
  let tlast = -1
  let pulses = 0
  while tfrom lt tstop
    let edge = -1
    meas tran edge when v(out)=$&vth cross=1 from=$&tfrom
    if edge le tfrom
      break
    end
    if tlast gt 0
      let width = edge - tlast
      if width lt shortest
        let shortest = width
      end
      let pulses = pulses + 1
    end
    let tlast = edge
    let tfrom = edge + 1p
  end

  let offset_ps = 1e12*(tbase + middle - tclose)
  let resolve_ps = 1e12*resolve
  echo "metastability: step $&step, div8 at $&offset_ps ps from q3's edge, latch at $&decision V, resolved after $&resolve_ps ps, $&pulses pulses"
  if pulses lt 4
    echo "metastability: out stopped"
    quit
  end
  if decision gt 0
    let early = middle
  else
    let late = middle
  end
  let step = step + 1
end

* Report the slowest resolution and the shortest pulse
let resolve_ps = 1e12*longest
let bracket_fs = 1e15*(late - early)
let min_pulse_ratio = shortest/(2/fin)
echo "resolve_ps = $&resolve_ps"
echo "bracket_fs = $&bracket_fs"
echo "min_pulse_ratio = $&min_pulse_ratio"
.endc
.end
