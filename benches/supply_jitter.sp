Supply jitter bench

* Circuit
* The PDK's standard cells of the CMOS reference come from the sign-off configuration's spice include.
* Their SPICE netlist has no junction areas, so the reference is not the characterised cell.
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=0.5e9 vin=0.2 ftone=10e6 vtone=0.02
.param tsettle=200n step_fraction=0.01

* Run length
* The window is a whole number of tone periods and at least 400 ns. The control section refuses a
* tone whose periods the output edges do not sample evenly, or one at or above their Nyquist rate.
.param window={max(ceil(400n*ftone - 1e-6), 1)/ftone}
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
* Check that the edges sample whole tone periods evenly
let period = 4/fin
let count = floor(window/period + 0.5)
let periods_in_window = window*ftone
if abs(count*period - window) gt 1e-6*window
  echo "supply_jitter: error: a window of $&periods_in_window periods of $&ftone Hz is not a whole number of output periods"
  quit 1
end
if ftone ge fin/8
  echo "supply_jitter: error: tone at $&ftone Hz is not below the output edges' Nyquist rate"
  quit 1
end

save v(out) v(outref) v(xdut.qp) v(xdut.qn) v(xdut.vbn) v(xdut.vddq)
echo "supply_jitter: transient to $&tstop s, tone at $&ftone Hz"
tran $&tstep $&tstop

* Refuse a deck without the quiet rail
let rail_points = 0
let rail_points = length(v(xdut.vddq))
if rail_points = 0
  echo "supply_jitter: error: no node xdut.vddq"
  quit 1
end

* Signals whose rising zero crossings are timed
let prescaler = v(out) - vth
let reference = v(outref) - vth
let divider = v(xdut.qp) - v(xdut.qn)

let omega = 2*pi*ftone
let tend = tsettle + window
let valid = 1

* Fit the tone's second and third harmonics beside it
* Over one tone period a harmonic's sine is not orthogonal to the drift term. Without the second the
* reference read 1.4 ps of drift at ss_cold and 1 MHz, and the same one tone period later, so it was
* no slow settling, and without the third it still read 1.2 ps there. The second is fitted at its
* alias where it lies above the edges' Nyquist rate, and a tone whose second harmonic aliases onto
* itself or onto a constant is refused. The third is fitted only below the Nyquist rate, because at
* 50 MHz the edges sample five phases of the tone and it aliases onto the second.
let terms = 6
if 3*ftone lt fin/8
  let terms = 8
end

foreach signal prescaler reference divider
  * Time the rising crossings, one an output period
  * A measure prints its result with seven digits and keeps only those, which is 1 ps at 1 us, so
  * each crossing is measured as a delay from a start on a 0.1 ns grid that prints exactly. A
  * crossing within a time step of the start is misplaced by picoseconds, so a first crossing less
  * than 0.1/fin after tsettle is skipped.
  echo "supply_jitter: timing $signal"
  let times = vector(count)*0 - 1
  let tfrom = tsettle
  let k = 0
  while k < count
    let delay = -1
    meas tran delay trig at=$&tfrom targ $signal val=0 rise=1 td=$&tfrom
    if delay le 0
      break
    end
    let edge = tfrom + delay
    if edge ge tsettle + 0.1/fin
      let times[k] = edge
      let k = k + 1
    end
    let tfrom = 1e-10*ceil(1e10*(edge + 0.1/fin))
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
    let harmonic_$signal = -1
    let pp_$signal = -1
    let drift_$signal = 0
  else
    * Fit offset, drift, the tone and its second harmonic to the error against ideal edges
    let index = vector(count)
    let error = 1e12*(times - times[0] - index*period)
    let basis0 = index*0 + 1
    let basis1 = 2*index/(count - 1) - 1
    let basis2 = sin(omega*times)
    let basis3 = cos(omega*times)
    let basis4 = sin(2*omega*times)
    let basis5 = cos(2*omega*times)
    let basis6 = sin(3*omega*times)
    let basis7 = cos(3*omega*times)
    let gram = vector(terms*terms)*0
    let rhs = vector(terms)*0
    foreach row 0 1 2 3 4 5 6 7
      if $row lt terms
        let rhs[$row] = mean(basis$row*error)*count
        foreach column 0 1 2 3 4 5 6 7
          if $column lt terms
            let gram[terms*$row + $column] = mean(basis$row*basis$column)*count
          end
        end
      end
    end

    * Solve the normal equations by elimination
    let solvable = 1
    let i = 0
    while i < terms
      let pivot = gram[(terms + 1)*i]
      if pivot le 1e-6*count
        let solvable = 0
        break
      end
      let r = i + 1
      while r < terms
        let factor = gram[terms*r + i]/pivot
        let c = i
        while c < terms
          let gram[terms*r + c] = gram[terms*r + c] - factor*gram[terms*i + c]
          let c = c + 1
        end
        let rhs[r] = rhs[r] - factor*rhs[i]
        let r = r + 1
      end
      let i = i + 1
    end
    let coef = vector(terms)*0
    if solvable
      let i = terms - 1
      while i ge 0
        let total = rhs[i]
        let c = i + 1
        while c < terms
          let total = total - gram[terms*i + c]*coef[c]
          let c = c + 1
        end
        let coef[i] = total/gram[(terms + 1)*i]
        let i = i - 1
      end
    else
      echo "supply_jitter: error: the fit of $signal is singular at a tone of $&ftone Hz"
      quit 1
    end

    * Keep the tone amplitude, the drift over the window and the peak-to-peak error
    let tone_$signal = sqrt(coef[2]^2 + coef[3]^2)
    let harmonic_$signal = sqrt(coef[4]^2 + coef[5]^2)
    let drift_$signal = 2*coef[1]
    let residual = error - coef[0] - coef[1]*basis1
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
  echo "ref_drift_ps = $&drift_reference"
  if 2*ftone lt fin/8
    let harmonic_ps = harmonic_prescaler
    let ref_harmonic_ps = harmonic_reference
    echo "harmonic_ps = $&harmonic_ps"
    echo "ref_harmonic_ps = $&ref_harmonic_ps"
  end
  if ref_tone_ps gt 0
    echo "ratio = $&ratio"
  end

  * Ripple of vbn and vddq over the window, whole and at the tone
  foreach rail vbn vddq
    let rail_max = -1
    let rail_min = -1
    meas tran rail_max max v(xdut.$rail) from=$&tsettle to=$&tend
    meas tran rail_min min v(xdut.$rail) from=$&tsettle to=$&tend
    let rail_sine = v(xdut.$rail)*sin(omega*time)
    let rail_cosine = v(xdut.$rail)*cos(omega*time)
    let rail_in = 0
    let rail_quad = 0
    meas tran rail_in integ rail_sine from=$&tsettle to=$&tend
    meas tran rail_quad integ rail_cosine from=$&tsettle to=$&tend
    let pp_mv_$rail = 1000*(rail_max - rail_min)
    let tone_mvpp_$rail = 4000*sqrt(rail_in^2 + rail_quad^2)/window
  end
  let vbn_pp_mv = pp_mv_vbn
  let vbn_tone_mvpp = tone_mvpp_vbn
  let vddq_pp_mv = pp_mv_vddq
  let vddq_tone_mvpp = tone_mvpp_vddq
  echo "vbn_pp_mv = $&vbn_pp_mv"
  echo "vbn_tone_mvpp = $&vbn_tone_mvpp"
  echo "vddq_pp_mv = $&vddq_pp_mv"
  echo "vddq_tone_mvpp = $&vddq_tone_mvpp"
end
.endc

.end
