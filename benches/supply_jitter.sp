Supply jitter bench

* Circuit
* The PDK's standard cells of the CMOS reference come from the sign-off configuration's spice include.
* Their SPICE netlist has no junction areas, so the reference is not the characterised cell.
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=0.5e9 vin=0.2 ftone=10e6 vtone=0.02
.param tsettle=200n step_fraction=0.01

* Run length
* The fit spans at least one tone period and at least 400 ns, and its edges sample a whole number
* of tone periods evenly, so that the tone's sine and cosine are orthogonal over them. vbn's tone is read by projection, which
* needs a whole number of tone periods, as at 1 and 10 MHz.
.param window={max(1/ftone, 400n)}
.csparam fin={fin} ftone={ftone} vth={vdd/2} tsettle={tsettle} window={window}
.csparam tstep={step_fraction/fin} tstop={tsettle + window + 8/fin}

* Prescaler supply and input
vsup vdd 0 sin({vdd} {vtone/2} {ftone})
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Prescaler
xdut vdd 0 inp inn iref 0 out isspra_top
cload out 0 50f

* Reference clock, squared on a clean supply
* A sine squared by two inverters gives the flip-flops a real edge. An ideal pulse of 30 ps into a
* clock pin stops ngspice with a time step too small at the slow corners.
vclean vddclock 0 {vdd}
vclock clocksine 0 sin({vdd/2} {vdd/2} {fin})
rclock clocksine clockin 50
xsquare1 clockin 0 0 vddclock vddclock clockbar sky130_fd_sc_hd__inv_1
xsquare2 clockbar 0 0 vddclock vddclock clockref sky130_fd_sc_hd__inv_2

* CMOS divide-by-4 reference on its own supply with the same tone
vref vddref 0 sin({vdd} {vtone/2} {ftone})
xflop1 clockref q1n 0 0 vddref vddref q1 q1n sky130_fd_sc_hd__dfxbp_1
xflop2 q1 q2n 0 0 vddref vddref q2 q2n sky130_fd_sc_hd__dfxbp_1
xdriver q2 0 0 vddref vddref outref sky130_fd_sc_hd__inv_4
cloadref outref 0 50f

* Kick the dividers
* The input is zero at the operating point, so both stages would otherwise start balanced and may stay so.
.ic v(xdut.ck2p)={vdd-0.35} v(xdut.ck2n)={vdd-0.45} v(xdut.q2p)={vdd-0.15} v(xdut.q2n)={vdd-0.25}

.control
save v(out) v(outref) v(xdut.qp) v(xdut.qn) v(xdut.vbn)
echo "supply_jitter: transient to $&tstop s, tone at $&ftone Hz"
tran $&tstep $&tstop

* Signals whose rising zero crossings are timed
let prescaler = v(out) - vth
let reference = v(outref) - vth
let divider = v(xdut.qp) - v(xdut.qn)

let period = 4/fin
let count = floor(window/period + 0.5)
let omega = 2*pi*ftone
let tend = tsettle + window
let valid = 1

foreach signal prescaler reference divider
  * Time the rising crossings, one an output period
  echo "supply_jitter: timing $signal"
  let times = vector(count)*0 - 1
  let tfrom = tsettle
  let k = 0
  while k < count
    let edge = -1
    meas tran edge when $signal=0 rise=1 from=$&tfrom
    if edge lt 0
      break
    end
    let times[k] = edge
    let tfrom = edge + 0.1/fin
    let k = k + 1
  end

  * Check one crossing an output period
  let dividing = 0
  if k = count
    let intervals = times[1,count-1] - times[0,count-2]
    if (vecmin(intervals) gt period - 0.5/fin) & (vecmax(intervals) lt period + 0.5/fin)
      let dividing = 1
    end
  end
  if dividing = 0
    echo "$signal does not cross once every 4/fin after $&tsettle s"
    let valid = 0
    let tone_$signal = -1
    let pp_$signal = -1
    let drift_$signal = 0
  else
    * Fit offset, drift and the tone's sine and cosine to the error against ideal edges
    let index = vector(count)
    let error = 1e12*(times - times[0] - index*period)
    let ramp = 2*index/(count - 1) - 1
    let sine = sin(omega*times)
    let cosine = cos(omega*times)
    let gram = vector(16)*0
    let gram[0] = count
    let gram[1] = mean(ramp)*count
    let gram[2] = mean(sine)*count
    let gram[3] = mean(cosine)*count
    let gram[5] = mean(ramp*ramp)*count
    let gram[6] = mean(ramp*sine)*count
    let gram[7] = mean(ramp*cosine)*count
    let gram[10] = mean(sine*sine)*count
    let gram[11] = mean(sine*cosine)*count
    let gram[15] = mean(cosine*cosine)*count
    let gram[4] = gram[1]
    let gram[8] = gram[2]
    let gram[9] = gram[6]
    let gram[12] = gram[3]
    let gram[13] = gram[7]
    let gram[14] = gram[11]
    let rhs = vector(4)*0
    let rhs[0] = mean(error)*count
    let rhs[1] = mean(ramp*error)*count
    let rhs[2] = mean(sine*error)*count
    let rhs[3] = mean(cosine*error)*count

    * Solve the normal equations by elimination
    let i = 0
    while i < 4
      let pivot = gram[5*i]
      let r = i + 1
      while r < 4
        let factor = gram[4*r + i]/pivot
        let c = i
        while c < 4
          let gram[4*r + c] = gram[4*r + c] - factor*gram[4*i + c]
          let c = c + 1
        end
        let rhs[r] = rhs[r] - factor*rhs[i]
        let r = r + 1
      end
      let i = i + 1
    end
    let coef = vector(4)*0
    let i = 3
    while i ge 0
      let total = rhs[i]
      let c = i + 1
      while c < 4
        let total = total - gram[4*i + c]*coef[c]
        let c = c + 1
      end
      let coef[i] = total/gram[5*i]
      let i = i - 1
    end

    * Keep the tone amplitude, the drift over the window and the peak-to-peak error
    let tone_$signal = sqrt(coef[2]^2 + coef[3]^2)
    let drift_$signal = 2*coef[1]
    let residual = error - coef[0] - coef[1]*ramp
    let pp_$signal = vecmax(residual) - vecmin(residual)

    * Refuse a signal that still drifts
    * The converter's gates settle with a time constant of up to 28 ns, so 200 ns leaves well under
    * 1 ps of drift. More means that the run started too early.
    let drift_now = drift_$signal
    if abs(drift_now) gt 1
      echo "$signal drifts by $&drift_now ps over the window, not settled"
      let valid = 0
    end
  end
end

* Report the figures only when both dividers were timed
if valid
  let ratio = tone_prescaler/tone_reference
  let tie_pp_ps = pp_prescaler
  let tone_ps = tone_prescaler
  let ref_tie_pp_ps = pp_reference
  let ref_tone_ps = tone_reference
  let cml_tone_ps = tone_divider
  let drift_ps = drift_prescaler
  echo "tie_pp_ps = $&tie_pp_ps"
  echo "tone_ps = $&tone_ps"
  echo "ref_tie_pp_ps = $&ref_tie_pp_ps"
  echo "ref_tone_ps = $&ref_tone_ps"
  echo "cml_tone_ps = $&cml_tone_ps"
  echo "drift_ps = $&drift_ps"
  if ref_tone_ps gt 0
    echo "ratio = $&ratio"
  end

  * Ripple of vbn over the window, whole and at the tone
  let vbn_max = -1
  let vbn_min = -1
  meas tran vbn_max max v(xdut.vbn) from=$&tsettle to=$&tend
  meas tran vbn_min min v(xdut.vbn) from=$&tsettle to=$&tend
  let vbn_sine = v(xdut.vbn)*sin(omega*time)
  let vbn_cosine = v(xdut.vbn)*cos(omega*time)
  let vbn_in = 0
  let vbn_quad = 0
  meas tran vbn_in integ vbn_sine from=$&tsettle to=$&tend
  meas tran vbn_quad integ vbn_cosine from=$&tsettle to=$&tend
  let vbn_pp_mv = 1000*(vbn_max - vbn_min)
  let vbn_tone_mvpp = 4000*sqrt(vbn_in^2 + vbn_quad^2)/window
  echo "vbn_pp_mv = $&vbn_pp_mv"
  echo "vbn_tone_mvpp = $&vbn_tone_mvpp"
end
.endc

.end
